"""Production trim of the RASLO output voltage.

We read VOUT once at the centre code, infer the filtered reference from the
exact ladder ratio at that code, and pick the code whose ratio brings VOUT
nearest the target. The prediction for that code is returned with it, so the
tester can reject a part whose residual is still outside the limit.
"""

import argparse
import dataclasses
import math
import sys

TARGET = 1.200
CENTRE = 8
CODES = range(16)

# ladder, as drawn
R_TOP = 12000.0
R_FIX = 11328.0
R_STEP = 96.0
# Simulated on-resistance of one closed switch at 27 C (feedback ladder testbench).
R_ON = 3.0


class TrimError(ValueError):
    """A reading that the procedure cannot use."""


@dataclasses.dataclass(frozen=True)
class Choice:
    code: int
    predicted: float
    residual: float  # predicted - target, in volts

    @property
    def residual_pct(self):
        return 100.0 * self.residual / TARGET


def below(code, ron=R_ON, rfix=R_FIX, rstep=R_STEP):
    """Resistance from VFB to VSS with switch `code` closed.

    The fixed leg and the steps above the switch are in series; the closed switch lies across the code + 1 steps
    beneath it, down to VSS.
    """
    if code not in CODES:
        raise TrimError(f"trim code {code!r} is outside 0 to 15")
    beneath = (code + 1) * rstep
    return rfix + (15 - code) * rstep + ron * beneath / (ron + beneath)


def gain(code, ron=R_ON):
    return 1.0 + R_TOP / below(code, ron)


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
    if not 0.5 * TARGET <= value <= 2.0 * TARGET:
        raise TrimError(f"VOUT reading {value:g} V is not a regulating output")
    return value


def predict(vout_centre, code, ron=R_ON):
    """VOUT expected at `code` from the reading at the centre code."""
    return reading(vout_centre) * gain(code, ron) / gain(CENTRE, ron)


def choose(vout_centre, target=TARGET, ron=R_ON):
    """The code that brings VOUT nearest the target, with its predicted residual.

    On an exact tie the lower code wins, so the choice never depends on the order of the search.
    """
    vout_centre = reading(vout_centre)
    best = None
    for code in CODES:
        predicted = predict(vout_centre, code, ron)
        error = abs(predicted - target)
        if best is None or error < abs(best.residual):
            best = Choice(code, predicted, predicted - target)
    return best


def main(argv=None):
    parser = argparse.ArgumentParser(description="Pick the RASLO trim code from a reading at code 8.")
    parser.add_argument("vout", help="VOUT at the centre code, in volts")
    parser.add_argument("--ron", type=float, default=R_ON, help="switch on-resistance in ohms")
    arguments = parser.parse_args(argv)
    try:
        choice = choose(arguments.vout, ron=arguments.ron)
    except TrimError as error:
        print(f"trim: {error}", file=sys.stderr)
        return 2
    print(f"code = {choice.code}")
    print(f"vout_predicted_v = {choice.predicted:.6f}")
    print(f"residual_pct = {choice.residual_pct:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
