import importlib.util
from pathlib import Path

import pytest

from raslo import bench

spec = importlib.util.spec_from_file_location("regulation", Path(bench.ROOT) / "benches" / "regulation.py")
regulation = importlib.util.module_from_spec(spec)
spec.loader.exec_module(regulation)


def test_values_are_read_from_ngspice_lines():
    text = "Circuit: x\nvout_read = 1.2003000000e+00\nvtap_read            =  6.001e-01\nNo. of Data Rows : 1\n"
    assert bench.values(text) == {"vout_read": pytest.approx(1.2003), "vtap_read": pytest.approx(0.6001)}


def test_garbled_value_fails():
    with pytest.raises(bench.BenchError):
        bench.values("vout_read = 1.2.3\n")


def test_not_finite_value_fails():
    with pytest.raises(bench.BenchError):
        bench.values("vout_read = nan\n")


def test_missing_value_fails():
    with pytest.raises(bench.BenchError, match="vout_read"):
        bench.wanted({"vtap_read": 0.6}, "vout_read")


def test_missing_environment_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(bench.BenchError):
        bench.environment()


def test_frame_sets_each_code_bit():
    setting = {"header": "h", "netlist": "n"}
    lines = "\n".join(bench.frame(setting, 2.5, "1m", 10))
    assert "code0=0 code1=1 code2=0 code3=1 mode=0" in lines


def test_frame_sets_the_low_mode():
    lines = "\n".join(bench.frame({"header": "h", "netlist": "n"}, 2.5, "1m", 8, mode=bench.LOW))
    assert "mode=1" in lines


@pytest.mark.parametrize("text, mode", [(None, bench.HIGH), ("0", bench.HIGH), ("0.0", bench.HIGH), ("1", bench.LOW), ("1.0", bench.LOW)])
def test_output_mode_from_the_sign_off(monkeypatch, text, mode):
    if text is None:
        monkeypatch.delenv("SIGNOFF_MODE", raising=False)
    else:
        monkeypatch.setenv("SIGNOFF_MODE", text)
    assert bench.output_mode() == mode


@pytest.mark.parametrize("text", ["", "high", "0.5", "2"])
def test_garbled_output_mode_fails(monkeypatch, text):
    monkeypatch.setenv("SIGNOFF_MODE", text)
    with pytest.raises(bench.BenchError):
        bench.output_mode()


def test_running_state_takes_the_mode_target():
    assert "v(vout)=1 " in bench.running(bench.LOW) + " " and "v(vout)=1.2" in bench.running(bench.HIGH)

def test_command_exits_non_zero_on_a_failed_simulation(capsys):
    def failing():
        raise bench.BenchError("ngspice failed on x.sp: timestep too small")

    with pytest.raises(SystemExit) as stop:
        bench.command(failing, "trim")
    assert stop.value.code == 1
    assert "trim bench: ngspice failed" in capsys.readouterr().err


def fake_runs(monkeypatch, *logs):
    decks = []

    def run(lines, folder, name):
        decks.append((name, lines))
        return logs[len(decks) - 1]

    monkeypatch.setattr(bench, "run", run)
    return decks


SETTING = {"header": "h", "netlist": "n", "dir": "."}
RUNNING_LOG = "latch_amps = 4.3e-14\ndelay_amps = 7.7e-14\nread0 = 1.2121\n"
OFF_LOG = "latch_amps = 1.53e-04\ndelay_amps = 2.1e-12\nread0 = 0.008\n"
EMPTY_DELAY_LOG = "latch_amps = 3.1e-12\ndelay_amps = 1.31e-04\nread0 = 0.4259\n"
# ngspice's notes as they stand at the end of a log whose operating point is the end of its transient fallback
SNAPSHOT_LOG = RUNNING_LOG.replace("1.2121", "0.4257") + "Note: Transient op started\nNote: Transient op finished successfully\n"


def test_operating_point_solved_first_time_has_no_nodeset(monkeypatch):
    decks = fake_runs(monkeypatch, RUNNING_LOG)
    point = bench.operating_point(SETTING, "centre", 2.5, "1m", 8, ("v(vout)",))
    assert point == {"v(vout)": pytest.approx(1.2121)}
    assert len(decks) == 1
    assert bench.RUNNING not in decks[0][1]


def test_operating_point_holds_the_latch_and_its_delay(monkeypatch):
    decks = fake_runs(monkeypatch, RUNNING_LOG)
    bench.operating_point(SETTING, "centre", 2.5, "1m", 8, ("v(vout)",))
    lines = decks[0][1]
    assert "Vlatch xdut.xen.q vin 0" in lines and "Vdelay xdut.xen.dly vin 0" in lines
    assert lines.index("Vdelay xdut.xen.dly vin 0") < lines.index(".control")


def test_empty_delay_fails_even_with_the_latch_free(monkeypatch):
    fake_runs(monkeypatch, EMPTY_DELAY_LOG, EMPTY_DELAY_LOG)
    with pytest.raises(bench.BenchError, match="delay source carries 0.000131 A at centre, .*at centre_nodeset"):
        bench.operating_point(SETTING, "centre", 2.5, "1m", 8, ("v(vout)",))


def test_transient_fallback_is_solved_again(monkeypatch):
    decks = fake_runs(monkeypatch, SNAPSHOT_LOG, RUNNING_LOG)
    assert bench.operating_point(SETTING, "centre", 2.5, "1m", 8, ("v(vout)",))["v(vout)"] == pytest.approx(1.2121)
    assert [name for name, _ in decks] == ["centre", "centre_nodeset"]


def test_transient_fallback_twice_fails(monkeypatch):
    fake_runs(monkeypatch, SNAPSHOT_LOG, SNAPSHOT_LOG)
    with pytest.raises(bench.BenchError, match="fell back to a transient at centre_nodeset"):
        bench.operating_point(SETTING, "centre", 2.5, "1m", 8, ("v(vout)",))


def test_off_state_is_solved_again_from_the_running_state(monkeypatch):
    decks = fake_runs(monkeypatch, OFF_LOG, RUNNING_LOG)
    point = bench.operating_point(SETTING, "centre", 2.5, "1m", 8, ("v(vout)",))
    assert point == {"v(vout)": pytest.approx(1.2121)}
    assert [name for name, _ in decks] == ["centre", "centre_nodeset"]
    assert bench.RUNNING in decks[1][1]


def test_failed_ngspice_is_solved_again(monkeypatch):
    decks = []

    def run(lines, folder, name):
        decks.append(name)
        if len(decks) == 1:
            raise bench.BenchError("ngspice failed on centre.sp: timestep too small")
        return RUNNING_LOG

    monkeypatch.setattr(bench, "run", run)
    assert bench.operating_point(SETTING, "centre", 2.5, "1m", 8, ("v(vout)",))["v(vout)"] == pytest.approx(1.2121)
    assert decks == ["centre", "centre_nodeset"]


def test_off_state_twice_fails(monkeypatch):
    fake_runs(monkeypatch, OFF_LOG, OFF_LOG)
    with pytest.raises(bench.BenchError, match="latch source carries 0.000153 A at centre_nodeset"):
        bench.operating_point(SETTING, "centre", 2.5, "1m", 8, ("v(vout)",))


def test_stepped_trim_path_holds_each_code_then_ramps():
    lines = bench.trim_steps(20e-6, 20e-9, path=(8, 0, 1))
    assert lines[0] == "Vpath xpath 0 pwl(0 0 1.998e-05 0 2e-05 1 3.998e-05 1 4e-05 2)"
    # Pin 3 is high at code 8 only, the first point of the path
    assert "Btrim3 pin3 0 V={vddd}*pwl(v(xpath), 0, 1, 1, 0, 2, 0)" in lines
    assert lines[1:] == bench.trim_sweep(path=(8, 0, 1))[1:]


def test_path_cuts_each_leg_into_small_steps():
    marks, supply, scale = bench.path([(2.25, 1e-4), (2.5, 1e-4), (2.75, 1e-4), (2.75, 1e-2), (2.5, 1e-2), (2.25, 1e-2)])
    assert marks == [0, 5, 10, 30, 35, 40]
    assert supply == "0, 2.25, 5, 2.5, 10, 2.75, 30, 2.75, 35, 2.5, 40, 2.25"
    assert scale == "0, 0.0001, 5, 0.0001, 10, 0.0001, 30, 0.01, 35, 0.01, 40, 0.01"


def test_path_gives_a_repeated_point_its_own_step():
    assert bench.path([(2.5, 1e-3), (2.5, 1e-3)])[0] == [0, 1]


def test_path_of_one_point_has_no_steps():
    assert bench.path([(2.5, 1e-3)]) == ([0], "0, 2.5", "0, 0.001")


def test_path_of_no_points_fails():
    with pytest.raises(bench.BenchError):
        bench.path([])


POINTS = [(2.25, 1e-4), (2.5, 1e-4), (2.5, 1e-2)]


def path_log(vout=(1.2015, 1.2016, 1.2011), latch=(5e-14, 6e-14, 7e-14), delay=(8e-14, 9e-14, 1e-13), points=26):
    lines = [f"points = {points}"]
    for point in range(3):
        lines += [f"latch_amps_{point} = {latch[point]}", f"delay_amps_{point} = {delay[point]}", f"read0_{point} = {vout[point]}"]
    return "\n".join(lines) + "\n"


def test_operating_points_read_each_point_of_one_sweep(monkeypatch):
    decks = fake_runs(monkeypatch, path_log())
    readings = bench.operating_points(SETTING, "held", POINTS, 6, ("v(vout)",))
    assert [point["v(vout)"] for point in readings] == [pytest.approx(1.2015), pytest.approx(1.2016), pytest.approx(1.2011)]
    [(name, lines)] = decks
    assert name == "held"
    assert "dc Vpath 0 25 1" in lines
    assert "let read0_2 = v(vout)[25]" in lines and "let delay_amps_1 = abs(i(vdelay)[5])" in lines
    assert "Bsup vsup 0 V=pwl(v(xpath), 0, 2.25, 5, 2.5, 25, 2.5)" in lines
    assert not any(line.startswith("Vsup") for line in lines)
    assert ".param iload=0 code0=0 code1=1 code2=1 code3=0 mode=0" in lines


def test_operating_points_load_is_the_vco_model_scaled(monkeypatch):
    decks = fake_runs(monkeypatch, path_log())
    bench.operating_points(SETTING, "held", POINTS, 6, ("v(vout)",), mode=bench.LOW)
    lines = decks[0][1]
    assert "Xload loadunit 0 vco_model iload=1 mode={mode}" in lines
    assert "Bload vout 0 I=i(vload)*pwl(v(xpath), 0, 0.0001, 5, 0.0001, 25, 0.01)" in lines
    assert any("mode=1" in line for line in lines if line.startswith(".param"))


def test_held_point_is_named_when_its_source_carries_current(monkeypatch):
    fake_runs(monkeypatch, path_log(latch=(5e-14, 2e-8, 7e-14)), path_log(delay=(8e-14, 9e-14, 3e-6)))
    with pytest.raises(bench.BenchError, match="latch source carries 2e-08 A at held, point 1, .*"
                                               "delay source carries 3e-06 A at held_nodeset, point 2"):
        bench.operating_points(SETTING, "held", POINTS, 6, ("v(vout)",))


def test_short_sweep_is_solved_again(monkeypatch):
    decks = fake_runs(monkeypatch, path_log(points=12), path_log())
    assert len(bench.operating_points(SETTING, "held", POINTS, 6, ("v(vout)",))) == 3
    assert [name for name, _ in decks] == ["held", "held_nodeset"]
    assert bench.RUNNING in decks[1][1]


def test_short_sweep_twice_fails(monkeypatch):
    fake_runs(monkeypatch, path_log(points=12), path_log(points=12))
    with pytest.raises(bench.BenchError, match="stopped after 12 of 26 steps"):
        bench.operating_points(SETTING, "held", POINTS, 6, ("v(vout)",))


def test_sweep_with_a_transient_fallback_fails(monkeypatch):
    fallback = path_log() + "Note: Transient op started\n"
    fake_runs(monkeypatch, fallback, fallback)
    with pytest.raises(bench.BenchError, match="fell back to a transient at held, .*at held_nodeset"):
        bench.operating_points(SETTING, "held", POINTS, 6, ("v(vout)",))


def test_regulation_path_changes_one_condition_at_a_time():
    points = regulation.points()
    assert sorted(points) == sorted((supply, load) for supply in regulation.SUPPLIES for load in regulation.LOADS)
    for (supply, load), (next_supply, next_load) in zip(points, points[1:]):
        assert (supply == next_supply) != (load == next_load)
