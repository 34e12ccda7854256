import pytest

from raslo import bench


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
RUNNING_LOG = "latch_amps = 4.3e-14\nread0 = 1.2121\n"
OFF_LOG = "latch_amps = 1.53e-04\nread0 = 0.008\n"


def test_operating_point_solved_first_time_has_no_nodeset(monkeypatch):
    decks = fake_runs(monkeypatch, RUNNING_LOG)
    point = bench.operating_point(SETTING, "centre", 2.5, "1m", 8, ("v(vout)",))
    assert point == {"v(vout)": pytest.approx(1.2121)}
    assert len(decks) == 1
    assert bench.RUNNING not in decks[0][1]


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
