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
    assert "code0=0 code1=1 code2=0 code3=1" in lines



def test_command_exits_non_zero_on_a_failed_simulation(capsys):
    def failing():
        raise bench.BenchError("ngspice failed on x.sp: timestep too small")

    with pytest.raises(SystemExit) as stop:
        bench.command(failing, "trim")
    assert stop.value.code == 1
    assert "trim bench: ngspice failed" in capsys.readouterr().err
