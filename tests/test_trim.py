
import re
from pathlib import Path

import pytest

from raslo import trim

LADDER = Path(__file__).resolve().parent.parent / "ip" / "feedback_ladder.sp"
# rppd at tt: sheet, width offset (um) and the contact heads of both ends (Ohm um), as the kit's model gives them
RPPD_SHEET = 260.0
RPPD_WIDTH = 0.012
RPPD_HEADS = 70.0


def ladder_output(vreff, code, ron=trim.R_ON):
    # the closed switch across the code + 1 steps beneath it, and the open switches' leakage at 27 C
    return vreff * (1 + trim.R_TOP / trim.below(code, ron, leak=trim.LEAK_27C))


def test_ladder_output_without_leakage_is_the_series_formula():
    beneath = 9 * trim.R_STEP
    series = trim.R_FIX + 7 * trim.R_STEP + trim.R_ON * beneath / (trim.R_ON + beneath)
    assert trim.below(8) == pytest.approx(series, abs=1e-9)
    assert trim.below(8, leak=(0.0, 0.4, 0.0258)) == pytest.approx(series, abs=1e-8)


def test_centre_code_gives_twice_vreff():
    assert trim.gain(8, ron=0.0, leak=None) == pytest.approx(2.0, abs=1e-12)


def test_ladder_ends_match_the_plan():
    assert 0.6 * trim.gain(0, ron=0.0, leak=None) == pytest.approx(1.16391, abs=2e-5)
    assert 0.6 * trim.gain(15, ron=0.0, leak=None) == pytest.approx(1.23559, abs=2e-5)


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
    assert "code_1v2 = 10" in out and "code_1v0 = 10" in out


def test_command_line_reports_a_miss(capsys):
    # 1.15 V is 4.2% low: code 15 leaves -1.33% in 1.2 V mode and -1.83% in 1.0 V mode
    assert trim.main(["1.15"]) == 1
    captured = capsys.readouterr()
    assert "code_1v2 = 15" in captured.out
    assert "miss in 1.2 V mode" in captured.err and "miss in 1.0 V mode" in captured.err


def test_command_line_miss_in_one_mode_only(capsys):
    # 2.4% low: the 1.2 V mode reaches it with code 14 or 15, the 1.0 V mode's smaller steps do not
    reading = 1.2 * (1 - 0.030)
    choices = trim.choose_both(reading)
    assert not choices[0].miss and choices[1].miss
    assert trim.main([str(reading)]) == 1
    assert "miss in 1.0 V mode" in capsys.readouterr().err


def test_command_line_garbled(capsys):
    assert trim.main(["1,19"]) == 2
    assert "not a number" in capsys.readouterr().err


def test_hand_computed_ladder_with_switch_resistance():
    # code 8 with 3 Ohm across the 9 steps beneath it: 11328 + 7 * 96 + 3 * 864 / 867 = 12002.98962 Ohm
    assert trim.below(8, ron=3.0) == pytest.approx(12002.98962, abs=1e-5)
    # 1.2 V mode: 0.6 * (1 + 12000 / 12002.98962) = 1.199850556
    assert 0.6 * trim.gain(8, ron=3.0, leak=None) == pytest.approx(1.199850556, abs=1e-9)
    # 1.0 V mode with 12 Ohm across the 4 kOhm segment: 8000 + 4000 * 12 / 4012 = 8011.96411 Ohm,
    # so 0.6 * (1 + 8011.96411 / 12002.98962) = 1.000498427
    assert trim.top(trim.LOW, ron_mode=12.0) == pytest.approx(8011.96411, abs=1e-5)
    assert 0.6 * trim.gain(8, ron=3.0, mode=trim.LOW, ron_mode=12.0, leak=None) == pytest.approx(1.000498427, abs=1e-9)
    # code 0 with 3 Ohm across one step: 11328 + 15 * 96 + 3 * 96 / 99 = 12770.90909 Ohm
    assert trim.below(0, ron=3.0) == pytest.approx(12770.90909, abs=1e-5)


def test_mode_switch_resistance_moves_only_the_low_mode():
    assert trim.gain(8, mode=trim.HIGH, ron_mode=0.0) == trim.gain(8, mode=trim.HIGH, ron_mode=50.0)
    assert trim.gain(8, mode=trim.LOW, ron_mode=50.0) > trim.gain(8, mode=trim.LOW, ron_mode=0.0)


def test_low_mode_steps_and_range():
    # about 0.32% a step and -2.4% to +2.4% around code 8
    ratio = [trim.gain(code, mode=trim.LOW) / trim.gain(8, mode=trim.LOW) for code in trim.CODES]
    assert 100 * (ratio[0] - 1) == pytest.approx(-2.4, abs=0.15)
    assert 100 * (ratio[15] - 1) == pytest.approx(2.4, abs=0.15)
    steps = [100 * (ratio[code + 1] - ratio[code]) for code in range(15)]
    assert 0.28 < min(steps) and max(steps) < 0.36


@pytest.mark.parametrize("code", list(trim.CODES))
def test_every_low_mode_code_is_found_from_its_own_reference(code):
    vreff = trim.LOW / trim.gain(code, mode=trim.LOW)
    choice = trim.choose(vreff * trim.gain(trim.CENTRE), mode=trim.LOW)
    assert choice.code == code and abs(choice.residual) < 1e-9 and choice.target == trim.LOW


def test_one_reading_gives_a_code_for_each_mode():
    high, low = trim.choose_both(1.188)
    assert (high.target, low.target) == (trim.HIGH, trim.LOW)
    assert high.code in (10, 11) and low.code > high.code
    assert low.predicted == pytest.approx(1.188 * trim.gain(low.code, mode=trim.LOW) / trim.gain(8), rel=1e-12)


@pytest.mark.parametrize("mode", trim.MODES)
@pytest.mark.parametrize("code", [0, 7, 14])
def test_two_codes_equally_near_take_the_lower(code, mode):
    low, high = trim.gain(code, mode=mode), trim.gain(code + 1, mode=mode)
    centre = mode * 2 / (low + high) * trim.gain(trim.CENTRE)
    choice = trim.choose(centre, mode=mode)
    assert choice.code == code
    assert abs(choice.residual) == pytest.approx(abs(centre * high / trim.gain(trim.CENTRE) - mode), abs=1e-12)


@pytest.mark.parametrize("reading, missed", [(1.2, False), (1.194, False), (1.16, False), (1.155, True), (1.25, True)])
def test_miss_beyond_half_a_percent(reading, missed):
    assert trim.choose(reading).miss is missed


def test_unknown_mode_fails():
    with pytest.raises(trim.TrimError):
        trim.choose(1.2, mode=1.1)


def test_hand_computed_constant_leakage():
    # 100 nA out of each of nodes 1 to 15 at code 0, with 3 Ohm across the bottom step (2.909091 Ohm):
    # VFB = I (11328 + 15 * 96 + 2.909091) - 100 nA (120 * 96 + 15 * 2.909091), so I = 47.07232 uA
    # and R_below = 0.6 V / I = 12746.3434 Ohm
    constant = (1e-7, 1e12, 1e-12)
    assert trim.below(0, ron=3.0, leak=constant) == pytest.approx(12746.3434, abs=1e-3)


def test_leakage_raises_the_output_most_on_code_0():
    hot = (160.7e-9, 0.471, 0.030860)  # ff_hot, 85 C
    shifts = [0.6 * (trim.gain(code, leak=hot) - trim.gain(code, leak=None)) for code in (0, 8, 15)]
    # about 1.3 mV on code 0, 0.2 mV on code 8 and nothing on code 15 (working deck of the ladder at ff_hot)
    assert shifts[0] == pytest.approx(1.3e-3, abs=0.2e-3)
    assert shifts[1] == pytest.approx(0.22e-3, abs=0.05e-3)
    assert abs(shifts[2]) < 1e-6
    # at 27 C it is some 25 uV on code 0
    assert 0.6 * (trim.gain(0) - trim.gain(0, leak=None)) == pytest.approx(25e-6, abs=5e-6)


def drawn():
    """{instance: (w, l)} in um of the ladder's rppd resistors, as in its netlist."""
    sizes = {}
    for line in LADDER.read_text().splitlines():
        match = re.match(r"(XR\w+)\s.*\brppd\s+w=([\d.]+)u\s+l=([\d.]+)u", line)
        if match:
            sizes[match[1]] = (float(match[2]), float(match[3]))
    return sizes


def rppd(width, length):
    return RPPD_SHEET * length / (width + RPPD_WIDTH) + RPPD_HEADS / width


def test_formula_constants_are_the_drawn_ladder():
    sizes = drawn()
    top = [sizes[f"XRtop{index}"] for index in (1, 2, 3)]
    # the formula takes R_top as three equal segments, one of which is shorted
    assert top[0] == top[1] == top[2]
    assert 3 * trim.R_SHORTED == trim.R_TOP
    assert rppd(*top[0]) == pytest.approx(trim.R_SHORTED, abs=0.1)
    assert rppd(*sizes["XRfix"]) == pytest.approx(trim.R_FIX, abs=0.1)
    steps = [sizes[f"XRstep{index}"] for index in range(16)]
    assert len(set(steps)) == 1 and rppd(*steps[0]) == pytest.approx(trim.R_STEP, abs=0.01)


def test_top_leg_and_fixed_leg_share_one_width():
    # Equal widths give equal contact shares, so the 1.2 and 1.0 V ratios hold over the sheet corners.
    sizes = drawn()
    assert sizes["XRtop3"][0] == sizes["XRfix"][0]
