
import pytest

from raslo import trim


def ladder_output(vreff, code, ron=trim.R_ON):
    # the closed switch across the code + 1 steps beneath it
    beneath = (code + 1) * trim.R_STEP
    return vreff * (1 + trim.R_TOP / (trim.R_FIX + (15 - code) * trim.R_STEP + ron * beneath / (ron + beneath)))


def test_centre_code_gives_twice_vreff():
    assert trim.gain(8, ron=0.0) == pytest.approx(2.0, abs=1e-12)


def test_ladder_ends_match_the_plan():
    assert 0.6 * trim.gain(0, ron=0.0) == pytest.approx(1.16391, abs=2e-5)
    assert 0.6 * trim.gain(15, ron=0.0) == pytest.approx(1.23559, abs=2e-5)


def test_higher_code_gives_higher_output():
    outputs = [trim.gain(code) for code in trim.CODES]
    assert outputs == sorted(outputs) and len(set(outputs)) == 16


@pytest.mark.parametrize("code", list(trim.CODES))
def test_every_code_is_found_from_its_own_reference(code):
    # A reference that needs exactly this code, read back at the centre code.
    vreff = trim.TARGET / trim.gain(code)
    choice = trim.choose(ladder_output(vreff, trim.CENTRE))
    assert choice.code == code
    assert abs(choice.residual) < 1e-9


def test_low_reading_raises_the_code():
    # 1.0% low needs about 2.5 steps up, so code 10 or 11, never a code below 8
    choice = trim.choose(1.188)
    assert choice.code in (10, 11)
    assert choice.predicted == pytest.approx(1.188 * trim.gain(choice.code) / trim.gain(8), rel=1e-12)


def test_high_reading_lowers_the_code():
    choice = trim.choose(1.212)
    assert choice.code in (5, 6)


def test_residual_sign_and_size():
    choice = trim.choose(1.19)
    assert choice.code == 10
    expected = 1.19 * trim.gain(10) / trim.gain(8) - 1.2
    assert choice.residual == pytest.approx(expected, abs=1e-12)
    assert choice.residual_pct == pytest.approx(100 * expected / 1.2, abs=1e-9)


def between(code):
    """Reading at the centre code that lies halfway between `code` and `code + 1`."""
    low, high = trim.gain(code), trim.gain(code + 1)
    middle = trim.TARGET * 2 / (low + high)  # VREFF that puts the target halfway
    return middle * trim.gain(trim.CENTRE)


@pytest.mark.parametrize("code", [0, 7, 8, 14])
def test_unequal_errors_in_both_orders(code):
    # Just past halfway on either side, the nearer code must win.
    edge = between(code)
    assert trim.choose(edge * (1 + 1e-5)).code == code
    assert trim.choose(edge * (1 - 1e-5)).code == code + 1


def test_out_of_range_reading_takes_the_end_code_and_reports_the_miss():
    low = trim.choose(1.14)
    assert low.code == 15 and low.residual < -0.01
    high = trim.choose(1.26)
    assert high.code == 0 and high.residual > 0.01


def test_switch_resistance_moves_the_prediction():
    plain = trim.predict(1.2, 0, ron=0.0)
    loaded = trim.predict(1.2, 0, ron=50.0)
    assert loaded != plain


@pytest.mark.parametrize("bad", [None, "", "abc", "1.2V", "nan", float("nan"), float("inf"), -1.2, 0.0, 12.0, True, [1.2]])
def test_missing_or_garbled_readings_fail(bad):
    with pytest.raises(trim.TrimError):
        trim.choose(bad)


def test_reading_from_text():
    assert trim.choose(" 1.2000 ").code == 8


def test_code_outside_range_fails():
    with pytest.raises(trim.TrimError):
        trim.below(16)


def test_command_line(capsys):
    assert trim.main(["1.19"]) == 0
    out = capsys.readouterr().out
    assert "code = 10" in out


def test_command_line_garbled(capsys):
    assert trim.main(["1,19"]) == 2
    assert "not a number" in capsys.readouterr().err
