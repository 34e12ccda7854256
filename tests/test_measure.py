"""Readings of the model testbench: known answers, both orders of a worst, and missing or garbled inputs."""

import math

import numpy as np
import pytest

from raslo import measure
from raslo.bench import BenchError

FREQ = np.logspace(0, 8, 801)


def one_pole_loop(dc_gain=1000.0, pole=1e3, zero=None, second=None):
    s = 1j * FREQ
    loop = dc_gain / (1 + s / pole)
    if zero:
        loop = loop * (1 + s / zero)
    if second:
        loop = loop / (1 + s / second)
    return loop


# tables written by wrdata

def test_table_reads_columns_by_name(tmp_path):
    path = tmp_path / "codes.txt"
    path.write_text(" v-sweep vout_v latch_a\n 0 1.2 0\n 1 1.19 1e-12\n")
    found = measure.table(path, ["vout_v", "v-sweep"])
    assert list(found["vout_v"]) == [1.2, 1.19]
    assert list(found["v-sweep"]) == [0, 1]


def test_missing_table_fails(tmp_path):
    with pytest.raises(BenchError, match="cannot read"):
        measure.table(tmp_path / "codes.txt", ["vout_v"])


@pytest.mark.parametrize("text, reason", [
    (" v-sweep vout_v\n 0 1.2\n 1 nan\n", "not finite"),
    (" v-sweep vout_v\n 0 1.2\n 1 x\n", "not a number"),
    (" v-sweep vout_v\n 0 1.2\n 1\n", "unequal length"),
    (" v-sweep vout_v\n 0 1.2\n", "fewer than two rows"),
    (" v-sweep volts\n 0 1.2\n 1 1.19\n", "no column vout_v"),
])
def test_garbled_table_fails(tmp_path, text, reason):
    path = tmp_path / "codes.txt"
    path.write_text(text)
    with pytest.raises(BenchError, match=reason):
        measure.table(path, ["vout_v"])


# loop gain

def test_one_pole_loop_reads_its_figures():
    figures = measure.loop_figures(FREQ, one_pole_loop())
    assert figures["dc_gain"] == pytest.approx(1000, rel=1e-4)
    assert figures["pole_hz"] == pytest.approx(1e3, rel=0.01)
    # a single pole crosses unity at dc_gain * pole with 90 degrees of margin
    assert figures["ugf_hz"] == pytest.approx(1e6, rel=0.01)
    assert figures["pm_deg"] == pytest.approx(90, abs=0.5)


def test_second_pole_moves_the_crossing_and_the_margin():
    # With the second pole at the one-pole crossing, x = f/1 MHz solves x^2 (1 + x^2) = 1 at the new crossing.
    x = math.sqrt((math.sqrt(5) - 1) / 2)
    figures = measure.loop_figures(FREQ, one_pole_loop(second=1e6))
    assert figures["ugf_hz"] == pytest.approx(x * 1e6, rel=0.01)
    assert figures["pm_deg"] == pytest.approx(90 - math.degrees(math.atan(x)), abs=0.3)


def test_inverted_loop_fails():
    with pytest.raises(BenchError, match="not a positive DC gain"):
        measure.loop_figures(FREQ, -one_pole_loop())


def test_loop_with_falling_frequencies_fails():
    with pytest.raises(BenchError, match="positive and rising"):
        measure.loop_figures(FREQ[::-1], one_pole_loop()[::-1])


def test_zero_and_pole_recovers_a_known_loop():
    loop = one_pole_loop(dc_gain=3000, pole=200, zero=2e6, second=1.5e6)
    figures = measure.loop_figures(FREQ, loop)
    zero, second = measure.zero_and_pole(figures["dc_gain"], figures["pole_hz"], figures["ugf_hz"],
                                         figures["phase_ugf_deg"])
    assert zero == pytest.approx(2e6, rel=0.05)
    assert second == pytest.approx(1.5e6, rel=0.05)


def test_zero_and_pole_refuses_a_missing_gain():
    with pytest.raises(BenchError, match="DC gain"):
        measure.zero_and_pole(float("nan"), 200, 6e5, -85)


# supply rejection and noise

def test_psrr_reads_the_gain_at_100k():
    gain = 1e-3 * FREQ / 1e5
    assert measure.psrr_db(FREQ, gain, 1e5) == pytest.approx(60, abs=0.01)
    # a supply gain ten times larger is 20 dB less rejection, not 10
    assert measure.psrr_db(FREQ, 10 * gain, 1e5) == pytest.approx(40, abs=0.01)


def test_psrr_outside_the_sweep_fails():
    with pytest.raises(BenchError, match="outside the sweep"):
        measure.psrr_db(FREQ[:100], np.ones(100), 1e5)


def test_white_noise_integrates_to_density_times_root_band():
    density = np.full_like(FREQ, 10e-9)
    assert measure.rms(FREQ, density, 1e4, 1e6) == pytest.approx(10e-9 * math.sqrt(1e6 - 1e4), rel=1e-3)


def test_flicker_noise_integrates_to_log_of_band():
    density = 1e-6 / np.sqrt(FREQ)
    assert measure.rms(FREQ, density, 1e4, 1e6) == pytest.approx(1e-6 * math.sqrt(math.log(100)), rel=1e-3)


def test_noise_sweep_short_of_the_band_fails():
    with pytest.raises(BenchError, match="does not cover"):
        measure.rms(FREQ[:500], np.ones(500), 1e4, 1e6)


def test_noise_fit_splits_white_and_flicker():
    density = np.sqrt((20e-9) ** 2 + (2e-6) ** 2 / FREQ)
    white, flicker = measure.noise_fit(FREQ, density)
    assert white == pytest.approx(20e-9, rel=1e-3)
    assert flicker == pytest.approx(2e-6, rel=1e-3)


def test_unfiltered_density_undoes_the_filter():
    assert measure.unfiltered(1e-9, 1e4, 1e2) == pytest.approx(1e-9 * math.sqrt(1 + 1e4), rel=1e-9)


# ladder

def ladder_readings(rtop=12000.0, rfix=11328.0, rstep=96.0, ron=4.0, code=8, vout=1.2):
    """Node voltages of the ladder at `code`, worked by hand from the resistors."""
    beneath = (code + 1) * rstep
    parallel = ron * beneath / (ron + beneath)
    total = rtop + rfix + (15 - code) * rstep + parallel
    current = vout / total
    vfb = vout - current * rtop
    top = vfb - current * rfix
    switch = current * parallel
    return vout, vfb, top, switch, current


def test_ladder_recovers_its_resistors():
    found = measure.ladder(*ladder_readings())
    assert found["rtop"] == pytest.approx(12000, rel=1e-9)
    assert found["rfix"] == pytest.approx(11328, rel=1e-9)
    assert found["rstep"] == pytest.approx(96, rel=1e-9)
    assert found["ron"] == pytest.approx(4, rel=1e-6)


def test_ladder_with_swapped_nodes_fails():
    vout, vfb, top, switch, current = ladder_readings()
    with pytest.raises(BenchError, match="do not fall"):
        measure.ladder(vout, vfb, switch, top, current)


def test_feedback_follows_the_code():
    # a higher code takes steps out of the lower leg, so VFB/VOUT falls and VOUT rises
    assert measure.feedback(0, 12000, 11328, 96, 4) > measure.feedback(15, 12000, 11328, 96, 4)
    with pytest.raises(BenchError, match="outside 0 to 15"):
        measure.feedback(16, 12000, 11328, 96, 4)


def test_offset_inverts_output():
    arguments = dict(vref=0.6, beta=0.5, gain_dc=2e4, supply_gain=1e-3, vin=2.5, current=1e-3, rout=0.05)
    vout = measure.output(offset=1.5e-3, **arguments)
    assert measure.offset(vout=vout, **arguments) == pytest.approx(1.5e-3, abs=1e-12)


# the model against the transistors

def outputs(step=0.0048, centre=1.2):
    return {code: centre + step * (code - 8) for code in measure.CODES}


@pytest.mark.parametrize("where", [0, 15])
def test_worst_error_is_found_in_either_order(where):
    model = outputs()
    transistors = outputs()
    transistors[where] += 2e-3
    transistors[15 - where] -= 1e-3
    assert measure.worst_error(model, transistors) == (pytest.approx(2e-3), where)
    assert measure.worst_error(transistors, model) == (pytest.approx(2e-3), where)


def test_worst_error_with_a_missing_code_fails():
    transistors = outputs()
    del transistors[3]
    with pytest.raises(BenchError, match="transistor output at code 3"):
        measure.worst_error(outputs(), transistors)


def test_trim_step_of_a_known_ladder():
    assert measure.trim_step(outputs(step=0.0048)) == pytest.approx(0.4, rel=1e-9)
    assert measure.trim_step(outputs(step=0.0096)) == pytest.approx(0.8, rel=1e-9)


def test_reversed_trim_fails():
    with pytest.raises(BenchError, match="does not rise from code 0 to code 1"):
        measure.trim_step(outputs(step=-0.0048))


def test_garbled_trim_reading_fails():
    readings = outputs()
    readings[7] = float("nan")
    with pytest.raises(BenchError, match="code 7"):
        measure.trim_step(readings)
