"""Production trim of the RASLO output voltage in both output modes."""

import argparse
import dataclasses
import math
import sys

CENTRE = 8
CODES = range(16)
# Output modes by their target, the 1.2 V mode with the R_top short open
HIGH = 1.200
LOW = 1.000
MODES = (HIGH, LOW)
TARGET = HIGH
# A part whose predicted residual is beyond the specification's 0.5% is a miss.
MISS_PCT = 0.5
# Two codes whose errors differ by less than this are equally near, and the lower one is taken.
TIE_VOLTS = 1e-12

# ladder, as drawn
R_TOP = 12000.0
R_SHORTED = 4000.0
R_FIX = 11328.0
R_STEP = 96.0
# Simulated on-resistance at 27 C and typical supplies: one closed trim switch (VDDD 1.2 V),
# and the R_top short (VIN 2.5 V, about 12.0 Ohm; 7 to 21 Ohm over the corners).
R_ON = 3.0
R_ON_MODE = 12.0
# An open trim switch leaks I0 (1 - exp(-V / VT)) exp(V / Vd) with V across it, fitted to the
# 15 open switches of code 0 in a working deck of the ladder. At 27 C and tt this is 25 uV of output
# on code 0; at ff_hot (I0 = 160.7 nA, Vd = 0.471 V, VT at 85 C) it is 1.3 mV.
LEAK_27C = (2.571e-9, 0.416, 0.025852)
# VFB as regulated, where the leakage is evaluated
VFB = 0.6
# fixed-point passes for the leakage, far more than the 3 or 4 that reach 1 pV
LEAK_PASSES = 20


class TrimError(ValueError):
    """A reading that the procedure cannot use."""


@dataclasses.dataclass(frozen=True)
class Choice:
    code: int
    predicted: float
    residual: float  # predicted - target, in volts
    target: float = HIGH

    @property
    def residual_pct(self):
        return 100.0 * self.residual / self.target

    @property
    def miss(self):
        return abs(self.residual_pct) > MISS_PCT

    @property
    def label(self):
        return f"{self.target:.1f}".replace(".", "v")


def below(code, ron=R_ON, rfix=R_FIX, rstep=R_STEP, leak=None):
    """Resistance from VFB to VSS with switch `code` closed, as VFB over the current it draws.

    Without leakage the fixed leg and the steps above the switch are in series, and the closed switch lies
    across the code + 1 steps beneath it, down to VSS. With `leak` = (I0, Vd, VT) every open switch also
    draws its leakage at its node's voltage.
    """
    if code not in CODES:
        raise TrimError(f"trim code {code!r} is outside 0 to 15")
    if leak is None:
        beneath = (code + 1) * rstep
        return rfix + (15 - code) * rstep + ron * beneath / (ron + beneath)
    return VFB / (VFB - ladder_nodes(code, ron, rfix, rstep, leak)[15]) * rfix


def ladder_nodes(code, ron, rfix, rstep, leak):
    """Voltages of ladder nodes 0 to 15 with VFB held at VFB, by nodal analysis of the chain."""
    current0, slope, thermal = leak
    sinks = [0.0] * 16
    nodes = None
    for _ in range(LEAK_PASSES):
        previous = nodes
        nodes = chain(code, ron, rfix, rstep, sinks)
        sinks = [0.0 if node == code else
                 current0 * (1.0 - math.exp(-volts / thermal)) * math.exp(volts / slope)
                 for node, volts in enumerate(nodes)]
        if previous is not None and max(abs(a - b) for a, b in zip(nodes, previous)) < 1e-12:
            return nodes
    raise TrimError(f"ladder leakage at code {code} did not converge in {LEAK_PASSES} passes")


def chain(code, ron, rfix, rstep, sinks):
    """Node voltages of the ladder with fixed current sinks on its nodes, by the tridiagonal (Thomas) solve.

    Rows run from node 15 down to node 0. Node 15 hangs from VFB through the fixed leg, node 0 sits on VSS
    through one step, and the closed switch adds its conductance at its node.
    """
    step = 1.0 / rstep
    # an ideal switch (Ron of 0) is taken as 1 nOhm
    closed = 1.0 / max(ron, 1e-9)
    diagonal, right = [], []
    for node in range(15, -1, -1):
        above = 1.0 / rfix if node == 15 else step
        diagonal.append(above + step + (closed if node == code else 0.0))
        right.append((VFB / rfix if node == 15 else 0.0) - sinks[node])
    # forward sweep, every off-diagonal being -step
    for row in range(1, 16):
        factor = -step / diagonal[row - 1]
        diagonal[row] -= factor * -step
        right[row] -= factor * right[row - 1]
    volts = [0.0] * 16
    volts[15] = right[15] / diagonal[15]
    for row in range(14, -1, -1):
        volts[row] = (right[row] + step * volts[row + 1]) / diagonal[row]
    # rows ran from node 15 down, so row r is node 15 - r
    return volts[::-1]


def top(mode=HIGH, ron_mode=R_ON_MODE):
    """Resistance from VOUT to VFB. In 1.0 V mode the short lies across the segment next to VFB."""
    if mode == HIGH:
        return R_TOP
    if mode == LOW:
        return R_TOP - R_SHORTED + R_SHORTED * ron_mode / (R_SHORTED + ron_mode)
    raise TrimError(f"output mode {mode!r} is neither 1.2 nor 1.0 V")


def gain(code, ron=R_ON, mode=HIGH, ron_mode=R_ON_MODE, leak=LEAK_27C):
    return 1.0 + top(mode, ron_mode) / below(code, ron, leak=leak)


def reading(value):
    """A VOUT reading in volts, checked for sense."""
    if value is None:
        raise TrimError("no VOUT reading")
    if isinstance(value, str):
        text = value.strip()
        try:
            value = float(text)
        except ValueError:
            raise TrimError(f"VOUT reading {text!r} is not a number") from None
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise TrimError(f"VOUT reading {value!r} is not a number")
    value = float(value)
    if not math.isfinite(value):
        raise TrimError(f"VOUT reading {value} is not finite")
    # The regulator cannot make less than half or more than twice its target when it regulates at all.
    if not 0.5 * HIGH <= value <= 2.0 * HIGH:
        raise TrimError(f"VOUT reading {value:g} V is not a regulating output")
    return value


def predict(vout_centre, code, ron=R_ON, mode=HIGH, ron_mode=R_ON_MODE):
    """VOUT expected at `code` in `mode` from the reading at the centre code in 1.2 V mode."""
    return reading(vout_centre) * gain(code, ron, mode, ron_mode) / gain(CENTRE, ron)


def choose(vout_centre, mode=HIGH, ron=R_ON, ron_mode=R_ON_MODE):
    """The code that brings VOUT nearest the mode's target, with its predicted residual."""
    vout_centre = reading(vout_centre)
    top(mode)
    best = None
    for code in CODES:
        predicted = predict(vout_centre, code, ron, mode, ron_mode)
        error = abs(predicted - mode)
        if best is None or error < abs(best.residual) - TIE_VOLTS:
            best = Choice(code, predicted, predicted - mode, mode)
    return best


def choose_both(vout_centre, ron=R_ON, ron_mode=R_ON_MODE):
    """A code for each mode, from one reading at code 8 in 1.2 V mode."""
    return tuple(choose(vout_centre, mode, ron, ron_mode) for mode in MODES)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Pick the RASLO trim codes of both modes from a reading at code 8.")
    parser.add_argument("vout", help="VOUT at the centre code in 1.2 V mode, in volts")
    parser.add_argument("--ron", type=float, default=R_ON, help="trim switch on-resistance in ohms")
    parser.add_argument("--ron-mode", type=float, default=R_ON_MODE, help="R_top short on-resistance in ohms")
    arguments = parser.parse_args(argv)
    try:
        choices = choose_both(arguments.vout, ron=arguments.ron, ron_mode=arguments.ron_mode)
    except TrimError as error:
        print(f"trim: {error}", file=sys.stderr)
        return 2
    for choice in choices:
        print(f"code_{choice.label} = {choice.code}")
        print(f"vout_predicted_{choice.label}_v = {choice.predicted:.6f}")
        print(f"residual_{choice.label}_pct = {choice.residual_pct:.4f}")
    misses = [choice for choice in choices if choice.miss]
    for choice in misses:
        print(f"trim: miss in {choice.target:.1f} V mode, code {choice.code} leaves {choice.residual_pct:+.2f}%",
              file=sys.stderr)
    return 1 if misses else 0


if __name__ == "__main__":
    sys.exit(main())
