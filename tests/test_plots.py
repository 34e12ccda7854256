import importlib.util
from pathlib import Path

import pytest

from raslo.runs import RunError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
LOOP = ["frequency", "loop_db", "loop_phase"]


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
    assert plots.main([str(tmp_path / "runs"), str(tmp_path / "doc")]) == 1
    assert "noise_density.txt" in capsys.readouterr().err
    assert not (tmp_path / "doc").exists()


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
