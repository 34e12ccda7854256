import importlib.util
import math
from pathlib import Path

import pytest

from raslo.runs import RunError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
CONFIG = CASES / "plots_config.toml"
LOOP = ["frequency", "loop_db", "loop_phase"]
TRIM = ["vout_centre_v", "code", "vout_predicted_v", "vout_trimmed_v"]


def load(name):
    spec = importlib.util.spec_from_file_location(name, ROOT / "scripts" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


plots = load("plots")
records = load("records_edges")


# wrdata curves

def test_curve_is_read_by_column():
    curve = plots.read_curve(CASES / "plots_loop_gain.txt", LOOP)
    assert curve["frequency"] == [1.0, 1e3, 1e6]
    assert curve["loop_db"] == [78.0, 60.0, -2.0]
    assert curve["loop_phase"] == pytest.approx([-0.1, -85.0, -83.0])


def test_missing_curve_fails(tmp_path):
    with pytest.raises(plots.CurveError, match="No such file"):
        plots.read_curve(tmp_path / "loop_gain.txt", LOOP)


def test_garbled_curve_fails():
    with pytest.raises(plots.CurveError, match=":3: not a number"):
        plots.read_curve(CASES / "plots_loop_gain_garbled.txt", LOOP)


def test_curve_with_other_columns_fails():
    with pytest.raises(plots.CurveError, match="columns"):
        plots.read_curve(CASES / "plots_loop_gain.txt", ["frequency", "loop_db"])


@pytest.mark.parametrize("text, message", [
    ("", "empty"),
    (" frequency loop_db loop_phase\n 1 2\n", "2 values"),
    (" frequency loop_db loop_phase\n 1 2 3\n", "fewer than two"),
    (" frequency loop_db loop_phase\n 1 2 3\n 2 nan 3\n", "not finite"),
    (" frequency loop_db loop_phase\n 2 2 3\n 1 2 3\n", "does not rise"),
])
def test_broken_curve_fails(tmp_path, text, message):
    path = tmp_path / "loop_gain.txt"
    path.write_text(text)
    with pytest.raises(plots.CurveError, match=message):
        plots.read_curve(path, LOOP)


def test_window_keeps_the_points_inside():
    curve = {"time": [0.0, 1.0, 2.0, 3.0], "v(vout)": [0.0, 1.1, 1.2, 1.3]}
    assert plots.window(curve, ["time", "v(vout)"], 1.0, 2.0) == ([1.0, 2.0], [1.1, 1.2])
    with pytest.raises(plots.CurveError):
        plots.window(curve, ["time", "v(vout)"], 5.0, 6.0)


def test_figure_is_read_at_its_place():
    assert plots.read_value(CASES / "plots_values.csv", "phase_margin", "tt iload=0.01") == 98.0067
    assert plots.read_value(CASES / "plots_values.csv", "phase_margin", "tt iload=0.0001") == 96.8593


def test_missing_or_repeated_figure_fails(tmp_path):
    with pytest.raises(plots.CurveError, match="no value of phase_margin at tt iload=0.001"):
        plots.read_value(CASES / "plots_values.csv", "phase_margin", "tt iload=0.001")
    with pytest.raises(RunError, match="second value of startup_time at tt"):
        plots.read_value(CASES / "plots_values.csv", "startup_time", "tt")
    with pytest.raises(RunError, match="No such file"):
        plots.read_value(tmp_path / "values.csv", "noise_rms", "tt")


def test_plot_script_without_runs_exits_non_zero(tmp_path, capsys):
    assert plots.main([str(tmp_path / "runs"), str(tmp_path / "doc"), f"--config={CONFIG}"]) == 1
    assert "noise_density.txt" in capsys.readouterr().err
    assert not (tmp_path / "doc").exists()


# run folders of both modes

def test_runs_are_named_as_signoff_names_them():
    case = (("iload", "0.01"), ("mode", "1"))
    assert plots.case_folder(case) == "tt_iload_0.01_mode_1"
    assert plots.case_where(case) == "tt iload=0.01 mode=1"
    assert plots.case_folder(()) == "tt"
    assert plots.run_file("runs", "noise", (("mode", "1"),), "noise_density.txt") == \
        Path("runs/noise/spec/noise/tt_mode_1/noise_density.txt")


def test_limits_come_from_the_configuration_and_its_include():
    limits = plots.read_limits(CONFIG, plots.LIMIT_ROWS)
    assert limits["startup_fast"] == (None, 0.5)
    assert limits["mode_change_low"] == (0.95, None)
    assert limits["trimmed_output"] == (1.194, 1.206)
    assert limits["trimmed_output_1v0"] == (0.995, 1.005)
    assert limits["load_step_high_1v0"] == (None, 1.05)


def test_missing_limit_fails(tmp_path):
    with pytest.raises(RunError, match="no \\[\\[spec\\]\\] row psrr_100k"):
        plots.read_limits(CONFIG, ["startup_fast", "psrr_100k"])
    with pytest.raises(RunError, match="No such file"):
        plots.read_limits(tmp_path / "raslo.toml", ["startup_fast"])


def test_startup_keeps_the_first_enable(tmp_path):
    for load in ("10ma", "100ua"):
        place(tmp_path, "startup", (("mode", "1"),), f"startup_{load}.txt", CASES / "plots_startup.txt")
    curves = plots.read_startup(tmp_path, (("mode", "1"),))
    first = curves["100ua"]
    assert first["time"][0] == pytest.approx(10e-6)
    assert first["time"][-1] == pytest.approx(410e-6)
    assert first["vout"][-1] == 1.204
    assert first["vreff"][2] == 0.599
    assert first["final"] == pytest.approx(1.202)


def test_startup_without_vreff_fails(tmp_path):
    path = place(tmp_path, "startup", (), "startup_10ma.txt")
    path.write_text(" time v(vout)\n 0 0\n 1e-3 1.2\n")
    with pytest.raises(plots.CurveError, match="columns time v\\(vout\\), expected"):
        plots.read_startup(tmp_path, ())


def test_trim_figures_are_read_from_the_command_log():
    found = plots.read_printed(CASES / "plots_trim_command.txt", TRIM)
    assert found == {"vout_centre_v": 1.2018, "code": 7.0, "vout_predicted_v": 0.99891, "vout_trimmed_v": 0.998912}


def test_trim_figure_missing_or_printed_twice_fails(tmp_path):
    path = tmp_path / "command.log"
    path.write_text("vout_centre_v = 1.2\ncode = 7\n")
    with pytest.raises(plots.CurveError, match="no vout_predicted_v, vout_trimmed_v"):
        plots.read_printed(path, TRIM)
    path.write_text("code = 7\ncode = 8\n")
    with pytest.raises(plots.CurveError, match="code printed twice"):
        plots.read_printed(path, ["code"])
    path.write_text("code = seven\n")
    with pytest.raises(plots.CurveError, match="code is not a number: seven"):
        plots.read_printed(path, ["code"])


def test_every_sample_of_a_mode_is_found(tmp_path):
    for sample in range(1, 31):
        for case in [(), (("mode", "1"),)]:
            place(tmp_path, "trim", case, "command.log", CASES / "plots_trim_command.txt", sample)
    found = plots.sample_runs(tmp_path, "trim", ())
    assert list(found) == list(range(1, 31))
    assert found[12].name == "tt_sample_12"
    assert plots.sample_runs(tmp_path, "trim", (("mode", "1"),))[3].name == "tt_mode_1_sample_3"


def test_missing_sample_fails(tmp_path):
    for sample in range(1, 30):
        place(tmp_path, "trim", (), "command.log", CASES / "plots_trim_command.txt", sample)
    with pytest.raises(plots.CurveError, match="29 runs of tt with mismatch samples, expected 30"):
        plots.sample_runs(tmp_path, "trim", ())


def test_every_picture_is_drawn_small(tmp_path):
    # matplotlib is installed by CI, so a missing one fails here
    runs = fake_runs(tmp_path / "runs")
    assert plots.main([str(runs), str(tmp_path / "doc"), f"--config={CONFIG}"]) == 0
    from PIL import Image
    for name in plots.PICTURES:
        size = (tmp_path / "doc" / name).stat().st_size
        assert 10_000 < size < 150_000, name
        assert Image.open(tmp_path / "doc" / name).info["Source"] == "generated by scripts/plots.py (make plots)"


def test_picture_without_a_mode_fails(tmp_path, capsys):
    runs = fake_runs(tmp_path / "runs")
    (runs / "psrr" / "spec" / "psrr" / "tt_mode_1" / "psrr_vin.txt").unlink()
    assert plots.main([str(runs), str(tmp_path / "doc"), f"--config={CONFIG}"]) == 1
    assert "tt_mode_1/psrr_vin.txt" in capsys.readouterr().err


def place(runs, bench, case, name, source=None, sample=None):
    folder = plots.case_folder(case) + (f"_sample_{sample}" if sample else "")
    path = Path(runs) / bench / "spec" / bench / folder / name
    path.parent.mkdir(parents=True, exist_ok=True)
    if source:
        path.write_text(Path(source).read_text())
    return path


def curve(path, names, points):
    path.write_text(" ".join(names) + "\n" + "".join(" ".join(f"{value:.6e}" for value in point) + "\n"
                                                    for point in points))


def fake_runs(runs):
    """A run folder for each bench with small curves, in the layout that make plots leaves."""
    values = {}
    modes = [((), ""), ((("mode", "1"),), "_1v0")]
    decade = [10.0 ** (step / 4) for step in range(12, 28)]
    for case, own in modes:
        where = plots.case_where(case)
        curve(place(runs, "noise", case, "noise_density.txt"), ["frequency", "onoise_spectrum"],
              [(frequency, 40e-9 / (1 + frequency / 1e6)) for frequency in decade])
        curve(place(runs, "psrr", case, "psrr_vin.txt"), ["frequency", "psrr_db"],
              [(frequency, 80 - 10 * math.log10(frequency / 1e3)) for frequency in decade])
        values.setdefault("noise", []).append(("noise_rms" + own, where, 25.0))
        values.setdefault("psrr", []).append(("psrr_100k" + own, where, 60.0))
        for load in ("0.01", "0.0001", "0"):
            load_case = (("iload", load),) + case
            place(runs, "loopgain", load_case, "loop_gain.txt", CASES / "plots_loop_gain.txt")
            row = "phase_margin" + own if own or load != "0" else "phase_margin_no_load"
            values.setdefault("loopgain", []).append((row, plots.case_where(load_case), 95.0))
        for load in ("10ma", "100ua"):
            place(runs, "startup", case, f"startup_{load}.txt", CASES / "plots_startup.txt")
        values.setdefault("startup", []).extend([("startup_fast" + own, where, 0.15),
                                                 ("startup_fast_light" + own, where, 0.16)])
        for sample in range(1, 31):
            target = 1.2 - 0.2 * bool(own)
            place(runs, "trim", case, "command.log", sample=sample).write_text(
                f"vout_centre_v = {1.2 + (sample - 15) * 1e-3}\ncode = {8 + (sample - 15) // 4}\n"
                f"vout_predicted_v = {target}\nvout_trimmed_v = {target + sample * 1e-5}\n")
    for load in ("0", "0.01"):
        case = (("iload", load),)
        curve(place(runs, "modechange", case, "modechange.txt"), ["time", "v(vout)"],
              [(step * 0.5e-6, 1.2 - 0.2 * (40 < step <= 440)) for step in range(841)])
        values.setdefault("modechange", []).append(("mode_change_settle", plots.case_where(case), 1.2))
    for case, own in modes:
        for name in ("loadstep_100ua.txt", "loadstep_0ua.txt"):
            curve(place(runs, "loadstep", case, name), ["time", "v(vout)"],
                  [(step * 1e-6, 1.2 - 0.2 * bool(own)) for step in range(30)])
    curve(place(runs, "model", (), "trim_codes.txt"), ["code", "vout_model", "vout_transistor"],
          [(code, 1.17 + code * 4e-3, 1.17 + code * 4e-3 + 1e-5) for code in range(16)])
    values["model"] = [("model_agreement", "tt", 0.02)]
    for bench, rows in values.items():
        lines = [f"{row},{where},{value},x,schematic\n" for row, where, value in rows]
        text = "row,where,value,unit,netlist\n" + "".join(lines)
        (runs / bench / "spec" / "values.csv").write_text(text)
    return runs


# load-step edge record

@pytest.mark.parametrize("text, value", [("1n", 1e-9), ("30n", 30e-9), ("1u", 1e-6), ("0.0", 0.0),
                                         ("1e-9", 1e-9), ("2Meg", 2e6), ("-5u", -5e-6)])
def test_spice_numbers(text, value):
    assert records.spice_number(text) == pytest.approx(value, rel=1e-12)


@pytest.mark.parametrize("text", ["", "1x", "n", "1..2n"])
def test_garbled_spice_number_fails(text):
    with pytest.raises(records.RecordError):
        records.spice_number(text)


def test_record_values_are_read_by_corner_and_edge():
    values = records.read_values(CASES / "records_values.csv")
    assert values[("edge_step_low", "tt", 1e-9)] == 0.89832
    assert values[("edge_step_high", "ss_hot", 1e-6)] == 1.2516
    assert len(values) == 6


def test_garbled_or_missing_record_values_fail(tmp_path):
    with pytest.raises(RunError, match=":3: edge_step_low at tt edge=1u is not a number: 1.16.422"):
        records.read_values(CASES / "records_values_garbled.csv")
    with pytest.raises(RunError, match="No such file"):
        records.read_values(tmp_path / "values.csv")
    path = tmp_path / "values.csv"
    path.write_text("row,where,value\nedge_step_low,tt edge=1u,1.2\nedge_step_low,tt edge=1000n,1.1\n")
    with pytest.raises(records.RecordError, match="second value"):
        records.read_values(path)
    path.write_text("row,where,value\nedge_step_low,tt edge=1x,1.2\n")
    with pytest.raises(records.RecordError, match="edge in 'tt edge=1x' is not a number"):
        records.read_values(path)
    path.write_text("edge_step_low,tt edge=1u,1.2\n")
    with pytest.raises(RunError, match="header"):
        records.read_values(path)


def values_of(table):
    values = {}
    for corner, edge, dip, peak in table:
        values[("edge_step_low", corner, records.key(records.spice_number(edge)))] = dip
        values[("edge_step_high", corner, records.key(records.spice_number(edge)))] = peak
    return values


def test_runs_are_judged_against_both_limits(tmp_path):
    values = values_of([("tt", "1u", 1.16, 1.24), ("ss_hot", "1u", 1.13, 1.24), ("ff_hot", "1u", 1.16, 1.27)])
    judged = records.judge(values, ["tt", "ss_hot", "ff_hot", "ff_cold"], ["1u"], tmp_path)
    assert [record["status"] for record in judged] == ["pass", "dip low", "peak high", "failed"]
    assert judged[3]["note"] == "no run log"





@pytest.mark.parametrize("first, second", [(1.15, 1.17), (1.17, 1.15)])
def test_worst_dip_and_peak_in_either_order(tmp_path, first, second):
    peaks = {1.15: 1.25, 1.17: 1.23}
    values = values_of([("tt", "1u", first, peaks[first]), ("ss_hot", "1u", second, peaks[second])])
    judged = records.judge(values, ["tt", "ss_hot"], ["1u"], tmp_path)
    corner = "tt" if first < second else "ss_hot"
    dip, peak = records.worst(judged, 1e-6)
    assert dip == (1.15, corner)
    assert peak == (1.25, corner)


def test_shortest_edge_holds_at_every_corner(tmp_path):
    values = values_of([
        ("tt", "1n", 0.9, 2.0), ("ss_hot", "1n", 0.9, 2.1),
        ("tt", "30n", 1.15, 1.25), ("ss_hot", "30n", 1.13, 1.25),
        ("tt", "100n", 1.15, 1.25), ("ss_hot", "100n", 1.15, 1.25),
        ("tt", "1u", 1.16, 1.24), ("ss_hot", "1u", 1.16, 1.24),
    ])
    judged = records.judge(values, ["tt", "ss_hot"], ["1n", "30n", "100n", "1u"], tmp_path)
    assert records.shortest_edge(judged) == pytest.approx(100e-9)


def test_shortest_edge_needs_every_longer_edge_to_hold(tmp_path):
    values = values_of([("tt", "10n", 1.15, 1.25), ("tt", "100n", 1.13, 1.25), ("tt", "1u", 1.16, 1.24)])
    judged = records.judge(values, ["tt"], ["10n", "100n", "1u"], tmp_path)
    assert records.shortest_edge(judged) == pytest.approx(1e-6)


def test_failed_run_keeps_its_edge_from_passing(tmp_path):
    values = values_of([("tt", "1u", 1.16, 1.24)])
    judged = records.judge(values, ["tt", "ss_hot"], ["1u"], tmp_path)
    assert records.shortest_edge(judged) is None


def test_record_is_written_with_failures_and_exits_non_zero(tmp_path, capsys):
    runs = tmp_path / "runs"
    (runs / "spec").mkdir(parents=True)
    (runs / "spec" / "values.csv").write_text((CASES / "records_values.csv").read_text())
    out = tmp_path / "edges.csv"
    status = records.main([str(runs), "--corners=tt,ss_hot", "--edges=1n,1u", "--command=signoff sim x",
                           f"--csv={out}"])
    assert status == 1
    lines = out.read_text().splitlines()
    assert lines[0] == "# generated by scripts/records_edges.py from the run of: signoff sim x"
    assert lines[1] == "corner,edge,dip_v,peak_v,status,note"
    assert lines[2] == "tt,1n,0.8983,2.0773,dip low and peak high,"
    assert lines[3] == "ss_hot,1n,,,failed,no run log"
    assert lines[5] == "ss_hot,1u,1.1601,1.2516,pass,"
    assert "shortest_passing_edge = 1u" in capsys.readouterr().out


def test_record_of_a_clean_run_exits_zero(tmp_path, capsys):
    runs = tmp_path / "runs"
    (runs / "spec").mkdir(parents=True)
    (runs / "spec" / "values.csv").write_text((CASES / "records_values.csv").read_text())
    status = records.main([str(runs), "--corners=tt", "--edges=1n,1u", "--command=x", f"--csv={tmp_path / 'e.csv'}"])
    assert status == 0
    assert "shortest_passing_edge = 1u" in capsys.readouterr().out


def test_record_without_values_exits_non_zero(tmp_path):
    out = tmp_path / "edges.csv"
    assert records.main([str(tmp_path), "--corners=tt", "--edges=1u", "--command=x", f"--csv={out}"]) == 1
    assert not out.exists()
