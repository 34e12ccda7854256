"""Runs RASLO operating points through ngspice for the command benches."""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

from raslo.trim import HIGH, LOW, TrimError

ROOT = Path(__file__).resolve().parent.parent
VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)")
# A warning on the way (a singular matrix in the first iteration, a failed gmin step) is no failure when the point is found.
ERROR = re.compile(r"^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|no such vector|"
                   r"could not be simulated|transient op failed", re.I | re.M)
# The enable latch's output, see enable_shifter.
LATCH = "xdut.xen.q"
# Running state by design: the bandgap at its zero-slope output, the tap and filter at 0.6 V
RUNNING = ".nodeset v(xdut.vbg)=1.04 v(xdut.vtap)=0.6 v(xdut.vreff)=0.6 v(vout)=1.2"


class BenchError(RuntimeError):
    """A simulation that failed or printed nothing usable."""


def values(text):
    """{name: value} of the 'name = number' lines that ngspice printed. A garbled number is an error."""
    found = {}
    for line in text.splitlines():
        match = VALUE.match(line)
        if not match:
            continue
        try:
            number = float(match[2])
        except ValueError:
            raise BenchError(f"unreadable value in line {line.strip()!r}") from None
        if not math.isfinite(number):
            raise BenchError(f"value {match[1]} is {number}")
        found[match[1].lower()] = number
    return found


def wanted(found, *names):
    """The named values, each of which must be there."""
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError(f"ngspice printed no {', '.join(missing)}")
    return [found[name] for name in names]


def environment():
    """The sign-off's header and cell netlist, and the folder to work in."""
    try:
        return {key: os.environ[f"SIGNOFF_{key.upper()}"] for key in ("header", "netlist", "dir", "vddd", "temp")}
    except KeyError as missing:
        raise BenchError(f"{missing.args[0]} is not set: run this through signoff") from None


def output_mode():
    """The output mode that the sign-off asks for (its parameter mode, 0 for 1.2 V and 1 for 1.0 V), by its target."""
    text = os.environ.get("SIGNOFF_MODE", "0")
    try:
        pin = float(text)
    except ValueError:
        raise BenchError(f"SIGNOFF_MODE is {text!r}, not 0 or 1") from None
    if pin not in (0.0, 1.0):
        raise BenchError(f"SIGNOFF_MODE is {text!r}, not 0 or 1")
    return LOW if pin else HIGH


def frame(setting, supply, load, code, temperature=None, mode=HIGH):
    """Deck text for the regulator at one supply, load, trim code and output mode, from the sign-off's header and cells."""
    bits = " ".join(f"code{bit}={(code >> bit) & 1}" for bit in range(4)) + f" mode={int(mode == LOW)}"
    lines = [
        "RASLO operating point",
        f'.include "{setting["header"]}"',
        f'.include "{setting["netlist"]}"',
        f'.include "{ROOT}/ip/raslo.sp"',
        f'.include "{ROOT}/benches/vco_model.sp"',
        f'.include "{ROOT}/benches/frame.sp"',
        f".param iload={load} {bits}",
    ] + supplies(supply)
    if temperature is not None:
        lines.append(f".temp {temperature}")
    return lines


def supplies(supply, ac=False):
    """VIN through 0.5 Ohm, VDDD through 10 Ohm and EN high through 1 kOhm. With ac, VIN carries the AC stimulus."""
    return [
        f"Vsup vsup 0 dc {supply} ac {1 if ac else 0}",
        "Rsup vsup vin 0.5",
        "Vlogic vlogic 0 {vddd}",
        "Rlogic vlogic vddd 10",
        "Ven pinen 0 {vddd}",
        "Ren pinen en 1k",
    ]


# Trim codes in Gray order from the centre and back, so that one pin changes at each step
GRAY_PATH = (8, 0, 1, 3, 2, 6, 7, 5, 4, 12, 13, 15, 14, 10, 11, 9, 8)


def trim_sweep(path=GRAY_PATH):
    """Trim pins driven through 1 kOhm from the voltage of node xpath, which steps along `path` in a DC sweep of Vpath."""
    return ["Vpath xpath 0 0"] + trim_pins(path)


def trim_steps(dwell, edge, path=GRAY_PATH):
    """The same pins stepped along `path` in time: each code held for `dwell` seconds, reached by an `edge` ramp.

    Code k of the path is reached at k*dwell and held until (k+1)*dwell - edge; the last is held to the end.
    """
    points = ["0 0"] + [f"{step * dwell - edge:.9g} {step - 1} {step * dwell:.9g} {step}" for step in range(1, len(path))]
    return [f"Vpath xpath 0 pwl({' '.join(points)})"] + trim_pins(path)


def trim_pins(path):
    lines = []
    for bit in range(4):
        points = ", ".join(f"{step}, {(code >> bit) & 1}" for step, code in enumerate(path))
        lines += [f"Btrim{bit} pin{bit} 0 V={{vddd}}*pwl(v(xpath), {points})", f"Rtrim{bit} pin{bit} trim{bit} 1k"]
    return lines


def run(lines, folder, name):
    """Run a deck and return its log. Any ngspice error is a failure."""
    path = Path(folder) / f"{name}.sp"
    path.write_text("\n".join(lines) + "\n.end\n")
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (Path(folder) / f"{name}.log").write_text(log)
    if done.returncode != 0 or ERROR.search(log):
        first = ERROR.search(log)
        raise BenchError(f"ngspice failed on {path}: {first[0] if first else f'exit {done.returncode}'}")
    return log


def operating_point(setting, name, supply, load, code, probes, temperature=None, mode=HIGH):
    """{probe: volts} of the running regulator.

    The enable latch makes the DC solution ambiguous, and gmin stepping can land on its metastable
    point. A 0 V source from the latch output to VIN picks the running state. In that state the latch
    drives its output to VIN by itself, so the source carries only leakage, and a solution in which it
    carries nothing is a solution of the circuit without it. More than 10 nA is a failure.

    With some mismatch samples gmin and source stepping both fail, and ngspice's transient fallback
    stalls or settles in the off state. Such a point is solved once more from the design values of
    the running state, and the answer must pass the same checks.
    """
    try:
        return solve(setting, name, supply, load, code, probes, temperature, mode, [])
    except BenchError as first:
        try:
            return solve(setting, f"{name}_nodeset", supply, load, code, probes, temperature, mode, [running(mode)])
        except BenchError as second:
            raise BenchError(f"{first}; from the running state's design values: {second}") from None


def running(mode):
    """Design values of the running state, with VOUT at the mode's target."""
    return RUNNING.replace("v(vout)=1.2", f"v(vout)={mode:g}")


def solve(setting, name, supply, load, code, probes, temperature, mode, extra):
    """One ngspice operating point of the regulator, checked for the latch state."""
    control = [".control", "op", "let latch_amps = abs(i(vlatch))"]
    control += [f"let read{index} = {probe}" for index, probe in enumerate(probes)]
    control += ["print latch_amps " + " ".join(f"read{index}" for index in range(len(probes))), ".endc"]
    deck = frame(setting, supply, load, code, temperature, mode) + [f"Vlatch {LATCH} vin 0"] + extra + control
    found = values(run(deck, setting["dir"], name))
    latch, *readings = wanted(found, "latch_amps", *(f"read{index}" for index in range(len(probes))))
    if latch > 1e-8:
        raise BenchError(f"the latch source carries {latch:.3g} A at {name}, so the held state is not the circuit's own")
    return dict(zip(probes, readings))


def command(main, name):
    """Run a command testbench. A failed simulation or an unusable reading exits non-zero."""
    try:
        main()
    except (BenchError, TrimError) as error:
        print(f"{name} bench: {error}", file=sys.stderr)
        sys.exit(1)
