"""The reader of what signoff sim leaves in its --out folder: figures, run logs and our own rows' limits."""

from pathlib import Path

import pytest

from raslo import runs
from raslo.runs import RunError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


def test_values_are_read_by_row_and_place():
    found = runs.values(CASES / "plots_values.csv", ("phase_margin", "noise_rms"))
    assert found == {("noise_rms", "tt"): 28.896807842, ("phase_margin", "tt iload=0.0001"): 96.8593,
                     ("phase_margin", "tt iload=0.01"): 98.0067}


def test_a_row_given_twice_at_one_place_fails():
    with pytest.raises(RunError, match=":7: second value of startup_time at tt"):
        runs.values(CASES / "plots_values.csv", ("startup_time",))


@pytest.mark.parametrize("text, message", [
    ("", "no header"),
    ("row,where\n", "no header"),
    ("row,where,value\nnoise_rms,tt\n", ":2: 2 fields"),
    ("row,where,value\nnoise_rms,tt,inf\n", "noise_rms at tt is not finite"),
    ("row,where,value\nnoise_rms,tt,2..1\n", "noise_rms at tt is not a number: 2..1"),
])
def test_broken_values_fail(tmp_path, text, message):
    path = tmp_path / "values.csv"
    path.write_text(text)
    with pytest.raises(RunError, match=message):
        runs.values(path, ("noise_rms",))


def test_missing_values_fail(tmp_path):
    with pytest.raises(RunError, match="No such file"):
        runs.values(tmp_path / "values.csv", ("noise_rms",))


def test_failure_is_the_first_line_that_says_why(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("vout = 1.2\nPanic: breakpoint in the past - HELP!\ndoAnalyses: Too many iterations\n")
    assert runs.failure(log) == "Panic: breakpoint in the past - HELP!"
    log.write_text("vout = 1.2\n")
    assert runs.failure(log) == "no value printed"
    assert runs.failure(tmp_path / "none.log") == "no run log"


def test_limits_are_read_from_the_configuration():
    assert runs.limits(CASES / "runs_limits.toml", ("dip", "peak")) == {"dip": (1.14, None), "peak": (None, 1.26)}


def test_a_row_missing_from_the_configuration_fails(tmp_path):
    with pytest.raises(RunError, match="no \\[\\[spec\\]\\] row trough"):
        runs.limits(CASES / "runs_limits.toml", ("dip", "trough"))
    garbled = tmp_path / "garbled.toml"
    garbled.write_text("[[spec]\nname = 'dip'\n")
    with pytest.raises(RunError, match="garbled.toml"):
        runs.limits(garbled, ("dip",))
    with pytest.raises(RunError, match="No such file"):
        runs.limits(tmp_path / "none.toml", ("dip",))


@pytest.mark.parametrize("value, bounds, missed", [
    (1.15, (1.14, None), False), (1.13, (1.14, None), True), (1.14, (1.14, None), False),
    (1.27, (None, 1.26), True), (0.4, (0.3, 0.5), False), (0.2, (0.3, 0.5), True), (0.6, (0.3, 0.5), True),
])
def test_misses_on_either_side(value, bounds, missed):
    assert runs.misses(value, bounds) is missed
