import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

spec = importlib.util.spec_from_file_location("logic", ROOT / "benches" / "logic.py")
logic = importlib.util.module_from_spec(spec)
spec.loader.exec_module(logic)

BENCH = ("failures",)
RESET = ("failures", "unknown_outputs")


def case(name):
    return (CASES / name).read_text()


def test_clean_run_reads_zero_failures():
    assert logic.read_log(case("logic_bench_clean.out"), BENCH, 8192) == {"failures": 0}


def test_failures_are_counted():
    assert logic.read_log(case("logic_bench_failing.out"), BENCH, 8192) == {"failures": 3}


def test_reset_test_counts_unknown_outputs_apart_from_failures():
    assert logic.read_log(case("logic_reset_unknown.out"), RESET, 29) == {"failures": 2, "unknown_outputs": 6}


def test_count_that_disagrees_with_its_lines_fails():
    text = case("logic_bench_failing.out").replace("failures = 3", "failures = 2")
    with pytest.raises(logic.LogicError, match="3 were printed"):
        logic.read_log(text, BENCH, 8192)


def test_unknown_count_that_disagrees_with_its_lines_fails():
    text = case("logic_reset_unknown.out").replace("unknown_outputs = 6", "unknown_outputs = 0")
    with pytest.raises(logic.LogicError, match="unknown_outputs"):
        logic.read_log(text, RESET, 29)


def test_run_cut_short_fails():
    text = case("logic_bench_failing.out").split("checks =")[0]
    with pytest.raises(logic.LogicError, match="did not finish"):
        logic.read_log(text, BENCH, 8192)


def test_fewer_checks_than_planned_fail():
    text = case("logic_bench_clean.out").replace("checks = 8192", "checks = 4096")
    with pytest.raises(logic.LogicError, match="4096 checks"):
        logic.read_log(text, BENCH, 8192)


def test_missing_figure_fails():
    text = case("logic_reset_unknown.out").replace("unknown_outputs = 6\n", "")
    with pytest.raises(logic.LogicError, match="unknown_outputs"):
        logic.read_log(text, RESET, 29)


@pytest.mark.parametrize("value", ["", "-1", "0x3", "3.0", "x"])
def test_garbled_figure_fails(value):
    text = case("logic_bench_clean.out").replace("failures = 0", f"failures = {value}")
    with pytest.raises(logic.LogicError):
        logic.read_log(text, BENCH, 8192)


def test_repeated_figure_fails():
    text = case("logic_bench_clean.out") + "failures = 0\n"
    with pytest.raises(logic.LogicError, match="twice"):
        logic.read_log(text, BENCH, 8192)


def test_fatal_stop_fails():
    text = "FATAL: benches/trim_decoder_tb.sv:73: trim decoder testbench did not finish\n" + case("logic_bench_clean.out")
    with pytest.raises(logic.LogicError, match="stopped"):
        logic.read_log(text, BENCH, 8192)


def test_empty_output_fails():
    with pytest.raises(logic.LogicError):
        logic.read_log("", BENCH, 8192)


def test_missing_kit_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(logic.LogicError, match="PDK_ROOT"):
        logic.sources()


def test_kit_without_cell_models_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(logic.LogicError, match="missing"):
        logic.sources()


def test_missing_simulator_fails(monkeypatch):
    monkeypatch.setattr(logic.shutil, "which", lambda name: None)
    with pytest.raises(logic.LogicError, match="iverilog"):
        logic.tool("iverilog")
