"""Loop, supply rejection, noise and DC readings for the model testbench, and the model's parameters from them."""

import math
from pathlib import Path

import numpy as np

from raslo.bench import BenchError
from raslo.trim import CENTRE, CODES, TrimError, below


def table(path, names):
    """Named columns of an ngspice wrdata file written with wr_vecnames and wr_singlescale."""
    path = Path(path)
    try:
        lines = [line for line in path.read_text().splitlines() if line.strip()]
    except OSError as error:
        raise BenchError(f"cannot read {path.name}: {error.strerror}") from None
    if len(lines) < 3:
        raise BenchError(f"{path.name} holds fewer than two rows")
    header = lines[0].split()
    missing = [name for name in names if name not in header]
    if missing:
        raise BenchError(f"{path.name} has no column {', '.join(missing)}")
    if any(len(line.split()) != len(header) for line in lines[1:]):
        raise BenchError(f"{path.name} has rows of unequal length")
    try:
        rows = np.array([[float(word) for word in line.split()] for line in lines[1:]])
    except ValueError:
        raise BenchError(f"{path.name} holds a value that is not a number") from None
    if not np.all(np.isfinite(rows)):
        raise BenchError(f"{path.name} holds a value that is not finite")
    return {name: rows[:, header.index(name)] for name in names}


def frequencies(freq):
    freq = np.asarray(freq, dtype=float)
    if freq.ndim != 1 or len(freq) < 2 or not np.all(np.isfinite(freq)) or np.any(freq <= 0) or np.any(np.diff(freq) <= 0):
        raise BenchError("the frequencies are not positive and rising")
    return freq


def response(freq, values):
    """Frequencies and values of one response, checked for length and sense."""
    freq = frequencies(freq)
    values = np.asarray(values)
    if values.shape != freq.shape or not np.all(np.isfinite(values)):
        raise BenchError("a response has a missing or non-finite value")
    return freq, values


def crossing(freq, magnitude, level):
    """First frequency where a magnitude falls through `level`, interpolated on log scales."""
    freq, magnitude = response(freq, magnitude)
    if np.any(magnitude <= 0) or level <= 0:
        raise BenchError("a magnitude is not positive")
    for index in range(len(freq) - 1):
        upper, lower = magnitude[index], magnitude[index + 1]
        if upper >= level > lower:
            share = math.log(upper / level) / math.log(upper / lower)
            return freq[index] * (freq[index + 1] / freq[index]) ** share
    raise BenchError(f"the magnitude never falls through {level:.4g} between {freq[0]:.3g} and {freq[-1]:.3g} Hz")


def at(freq, values, frequency):
    """A real response at one frequency, interpolated linearly against log frequency."""
    freq, values = response(freq, values)
    if not freq[0] <= frequency <= freq[-1]:
        raise BenchError(f"{frequency:.4g} Hz is outside the sweep, {freq[0]:.4g} to {freq[-1]:.4g} Hz")
    return float(np.interp(math.log(frequency), np.log(freq), values))


def phase_deg(loop):
    return np.degrees(np.unwrap(np.angle(loop)))


def loop_figures(freq, loop):
    """DC gain, dominant pole, unity-gain frequency, phase there and phase margin of a loop gain.

    The loop gain is positive at DC for negative feedback, as the loop-gain testbench gives it.
    """
    freq, loop = response(freq, np.asarray(loop, dtype=complex))
    phase = phase_deg(loop)
    # A sweep that starts near the dominant pole reads too low a DC gain.
    if abs(phase[0]) > 5:
        raise BenchError(f"the loop gain has {phase[0]:.1f} deg of phase at {freq[0]:.3g} Hz, not a positive DC gain")
    dc_gain = float(abs(loop[0]))
    if dc_gain <= 1:
        raise BenchError(f"the loop gain is {dc_gain:.3g} at {freq[0]:.3g} Hz")
    pole = crossing(freq, abs(loop), dc_gain / math.sqrt(2))
    ugf = crossing(freq, abs(loop), 1.0)
    phase_ugf = at(freq, phase, ugf)
    return {"dc_gain": dc_gain, "pole_hz": pole, "ugf_hz": ugf, "phase_ugf_deg": phase_ugf, "pm_deg": 180 + phase_ugf}


def zero_and_pole(dc_gain, pole, ugf, phase_ugf):
    """Zero and second pole of a loop dc_gain (1 + s/wz) / ((1 + s/wp1) (1 + s/wp2)) with gain 1 and the given phase at ugf.

    In terms of a = ugf/zero and b = ugf/pole_second, the gain fixes (1 + a^2) / (1 + b^2) and the phase fixes
    atan(a) - atan(b), so a is found by bisection.
    """
    for name, value in (("DC gain", dc_gain), ("dominant pole", pole), ("unity-gain frequency", ugf)):
        if not (math.isfinite(value) and value > 0):
            raise BenchError(f"the {name} is {value!r}")
    if not math.isfinite(phase_ugf):
        raise BenchError(f"the phase at the unity-gain frequency is {phase_ugf!r}")
    ratio = (1 + (ugf / pole) ** 2) / dc_gain ** 2
    lead = math.radians(phase_ugf) + math.atan(ugf / pole)

    def second(a):
        return math.sqrt(max((1 + a * a) / ratio - 1, 0.0))

    def excess(a):
        return math.atan(a) - math.atan(second(a)) - lead

    low, high = math.sqrt(max(ratio - 1, 0.0)) * (1 + 1e-12) + 1e-12, 1e6
    if excess(low) * excess(high) > 0:
        raise BenchError(f"no zero and second pole give the loop {phase_ugf:.1f} deg at {ugf:.4g} Hz")
    for _ in range(200):
        middle = math.sqrt(low * high)
        if excess(low) * excess(middle) <= 0:
            high = middle
        else:
            low = middle
    a = math.sqrt(low * high)
    if second(a) <= 0:
        raise BenchError("the second pole of the loop fit lies at infinity")
    return ugf / a, ugf / second(a)


def psrr_db(freq, gain, frequency=1e5):
    """Supply rejection in dB at one frequency from the magnitude of the supply-to-output gain."""
    freq, gain = response(freq, np.abs(gain))
    if np.any(gain <= 0):
        raise BenchError("a supply gain is zero")
    return -20 * at(freq, np.log10(gain), frequency)


def rms(freq, density, low=1e4, high=1e6):
    """Noise in volts rms between low and high from a density in V/rtHz.

    The power is integrated over log frequency, which is exact for flicker noise on a log sweep.
    """
    freq, density = response(freq, density)
    if np.any(density < 0):
        raise BenchError("a noise density is negative")
    if freq[0] > low * (1 + 1e-6) or freq[-1] < high * (1 - 1e-6):
        raise BenchError(f"the noise sweep {freq[0]:.4g} to {freq[-1]:.4g} Hz does not cover {low:.4g} to {high:.4g} Hz")
    inside = (freq >= low * (1 - 1e-6)) & (freq <= high * (1 + 1e-6))
    power = density[inside] ** 2 * freq[inside]
    logs = np.log(freq[inside])
    return math.sqrt(float(np.sum(0.5 * (power[1:] + power[:-1]) * np.diff(logs))))


def noise_fit(freq, density):
    """White density and flicker density at 1 Hz (both V/rtHz) whose powers add up to a measured density.

    The fit weighs every point by its own power, so the flicker end and the white end count alike.
    """
    freq, density = response(freq, density)
    if np.any(density <= 0):
        raise BenchError("a noise density is not positive")
    power = density ** 2
    terms = np.column_stack([1 / power, 1 / (freq * power)])
    (white, flicker), *_ = np.linalg.lstsq(terms, np.ones_like(freq), rcond=None)
    if white < 0 or flicker < 0:
        raise BenchError(f"the noise does not fit white and flicker parts ({white:.3g}, {flicker:.3g} V2/Hz)")
    return math.sqrt(white), math.sqrt(flicker)


def unfiltered(density, frequency, pole):
    """White density ahead of a first-order low-pass that gives `density` at `frequency`."""
    if not all(math.isfinite(value) and value > 0 for value in (density, frequency, pole)):
        raise BenchError("the reference noise, its frequency or the filter pole is missing")
    return density * math.sqrt(1 + (frequency / pole) ** 2)


def ladder(vout, vfb, top_node, switch_node, current, code=CENTRE):
    """Resistors of the feedback ladder from one operating point at `code`.

    top_node is the node under the fixed leg and switch_node the one that the closed switch holds. The steps
    from there to VSS lie across the switch, so they carry part of the current.
    """
    if code not in range(15):
        raise BenchError(f"the ladder is read at code {code!r}, which must be 0 to 14 to leave steps above the switch")
    readings = (vout, vfb, top_node, switch_node, current)
    if not all(isinstance(value, (int, float)) and math.isfinite(value) for value in readings):
        raise BenchError("a ladder reading is missing or not a number")
    if current <= 0 or not vout > vfb > top_node > switch_node > 0:
        raise BenchError("the ladder voltages do not fall from VOUT to the switch")
    rstep = (top_node - switch_node) / ((15 - code) * current)
    switch_current = current - switch_node / ((code + 1) * rstep)
    return {"rtop": (vout - vfb) / current, "rfix": (vfb - top_node) / current, "rstep": rstep,
            "ron": switch_node / switch_current}


def feedback(code, rtop, rfix, rstep, ron):
    """VFB over VOUT at `code`, with the ladder's resistors as read at the corner."""
    try:
        lower = below(code, ron, rfix, rstep)
    except TrimError as error:
        raise BenchError(str(error)) from None
    return lower / (rtop + lower)


def output(vref, offset, beta, gain_dc, supply_gain, vin, current, rout):
    """DC output of the model: the loop with finite gain, the supply feedthrough and the output resistance."""
    core = (gain_dc * (vref + offset) + supply_gain * vin) / (1 + gain_dc * beta)
    return core - rout * current


def offset(vout, vref, beta, gain_dc, supply_gain, vin, current, rout):
    """Input offset that makes the model's DC output equal `vout`, the inverse of output()."""
    core = vout + rout * current
    return core * (beta + 1 / gain_dc) - supply_gain * vin / gain_dc - vref


def worst_error(model, transistor):
    """Largest magnitude of model minus transistor output over the 16 codes, in volts, and its code."""
    worst = None
    for code in CODES:
        pair = []
        for name, readings in (("model", model), ("transistor", transistor)):
            value = readings.get(code) if isinstance(readings, dict) else None
            if not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value):
                raise BenchError(f"the {name} output at code {code} is missing or not a number")
            pair.append(float(value))
        error = abs(pair[0] - pair[1])
        if worst is None or error > worst[0]:
            worst = (error, code)
    return worst


def trim_step(outputs):
    """Mean output step per trim code, in percent of the centre code's output.

    The output must rise with the code at every step, so a swapped bit or a reversed ladder fails here.
    """
    values = []
    for code in CODES:
        value = outputs.get(code) if isinstance(outputs, dict) else None
        if not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value) or value <= 0:
            raise BenchError(f"the output at code {code} is missing or not a positive number")
        values.append(float(value))
    falling = [code for code in range(1, 16) if values[code] <= values[code - 1]]
    if falling:
        raise BenchError(f"the output does not rise from code {falling[0] - 1} to code {falling[0]}")
    return 100 * (values[15] - values[0]) / (15 * values[CENTRE])
