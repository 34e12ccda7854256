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
# ngspice's last resort gives a 10 us transient in place of the point, which passes every other check here.
SNAPSHOT = re.compile(r"transient op started", re.I)
# The enable latch's output and its set delay, see enable_shifter.
LATCH = "xdut.xen.q"
DELAY = "xdut.xen.dly"
# 0 V sources from these nodes to VIN hold the running state, each printed as NAME_amps
HOLDS = (("latch", LATCH), ("delay", DELAY))
HOLD_AMPS = 1e-8
# Running state by design: the bandgap at its zero-slope output, the tap and filter at 0.6 V
RUNNING = ".nodeset v(xdut.vbg)=1.04 v(xdut.vtap)=0.6 v(xdut.vreff)=0.6 v(vout)=1.2"


class BenchError(RuntimeError):
    """A simulation that failed or printed nothing usable."""


def readings(text):
    """[(name, value)] of the 'name = number' lines that ngspice printed, in order. A garbled number is an error."""
    found = []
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
        found.append((match[1], number))
    return found


def values(text):
    """{name: value} of the 'name = number' lines that ngspice printed, the last of each name."""
    return {name.lower(): number for name, number in readings(text)}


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
    lines = regulator(setting, load, code, mode) + supplies(supply)
    if temperature is not None:
        lines.append(f".temp {temperature}")
    return lines


def regulator(setting, load, code, mode):
    bits = " ".join(f"code{bit}={(code >> bit) & 1}" for bit in range(4)) + f" mode={int(mode == LOW)}"
    return [
        "RASLO operating point",
        f'.include "{setting["header"]}"',
        f'.include "{setting["netlist"]}"',
        f'.include "{ROOT}/ip/raslo.sp"',
        f'.include "{ROOT}/benches/vco_model.sp"',
        f'.include "{ROOT}/benches/frame.sp"',
        f".param iload={load} {bits}",
    ]


def supplies(supply, ac=False):
    """VIN through 0.5 Ohm, VDDD through 10 Ohm and EN high through 1 kOhm. With ac, VIN carries the AC stimulus."""
    return [f"Vsup vsup 0 dc {supply} ac {1 if ac else 0}"] + feeds()


def feeds():
    return [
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
    point. 0 V sources from the latch output and from its set delay to VIN pick the running state. In
    that state the circuit drives both nodes to VIN by itself, so the sources carry only leakage, and
    a solution in which they carry nothing is a solution of the circuit without them. More than 10 nA
    in either is a failure.

    With some mismatch samples gmin and source stepping both fail, and ngspice's transient fallback
    stalls or stops long before the delay and the reference filter settle. A transient fallback is a
    failure, and such a point is solved once more from the design values of the running state. The
    answer must pass the same checks.
    """
    lines = frame(setting, supply, load, code, temperature, mode)
    control = ["op"] + [f"let read{index} = {probe}" for index, probe in enumerate(probes)]
    control += [f"let {hold}_amps = abs(i(v{hold}))" for hold, _ in HOLDS]
    control.append("print " + " ".join([f"{hold}_amps" for hold, _ in HOLDS] + [f"read{index}" for index in range(len(probes))]))

    def solve(label, extra):
        found = values(settled(run(lines + holds() + extra + wrap(control), setting["dir"], label), label))
        return dict(zip(probes, checked(found, label, "", len(probes))))

    return retried(solve, name, mode)


def operating_points(setting, name, points, code, probes, temperature=None, mode=HIGH):
    """[{probe: volts}] of the running regulator at each (supply volts, load amps) of `points`, in one ngspice run.

    One DC sweep walks a path through the points in their order, in steps small enough that each
    solution starts from the one before, so only the first point is solved from scratch. The load is
    the VCO model at 1 A scaled along the path, the same current as the model at the point's load.
    Every point is checked as in operating_point.
    """
    marks, supply, scale = path(points)
    lines = regulator(setting, 0, code, mode) + [
        "Vpath xpath 0 0",
        f"Bsup vsup 0 V=pwl(v(xpath), {supply})",
        *feeds(),
        "Eload loadcopy 0 vout 0 1",
        "Vload loadcopy loadunit 0",
        "Xload loadunit 0 vco_model iload=1 mode={mode}",
        f"Bload vout 0 I=i(vload)*pwl(v(xpath), {scale})",
    ]
    if temperature is not None:
        lines.append(f".temp {temperature}")
    control = [f"dc Vpath 0 {marks[-1]} 1", "let points = length(v(xpath))"]
    for point, mark in enumerate(marks):
        control += [f"let read{index}_{point} = {probe}[{mark}]" for index, probe in enumerate(probes)]
        control += [f"let {hold}_amps_{point} = abs(i(v{hold})[{mark}])" for hold, _ in HOLDS]
    names = [f"{hold}_amps_{point}" for point in range(len(marks)) for hold, _ in HOLDS]
    names += [f"read{index}_{point}" for point in range(len(marks)) for index in range(len(probes))]
    control.append("print points " + " ".join(names))

    def solve(label, extra):
        found = values(settled(run(lines + holds() + extra + wrap(control), setting["dir"], label), label))
        if wanted(found, "points") != [marks[-1] + 1]:
            raise BenchError(f"the sweep at {label} stopped after {found['points']:g} of {marks[-1] + 1} steps")
        return [dict(zip(probes, checked(found, label, f"_{point}", len(probes)))) for point in range(len(marks))]

    return retried(solve, name, mode)


# Largest change of VIN and of the load from one step of a path to the next
PATH_VOLTS = 0.05
PATH_AMPS = 0.5e-3


def path(points):
    """Path positions of the points, and pwl tables of VIN and of the load against the position.

    A 10 mA load step in one go takes more than ngspice's 50 iterations and falls back to a solution
    from scratch, so each leg is cut into steps of at most PATH_VOLTS and PATH_AMPS.
    """
    if not points:
        raise BenchError("no operating points to solve")
    marks = [0]
    for (supply, load), (next_supply, next_load) in zip(points, points[1:]):
        steps = max(1, math.ceil(abs(next_supply - supply) / PATH_VOLTS - 1e-9),
                    math.ceil(abs(next_load - load) / PATH_AMPS - 1e-9))
        marks.append(marks[-1] + steps)
    supply = ", ".join(f"{mark}, {volts:.9g}" for mark, (volts, _) in zip(marks, points))
    scale = ", ".join(f"{mark}, {amps:.9g}" for mark, (_, amps) in zip(marks, points))
    return marks, supply, scale


def settled(log, label):
    """The log of a run whose operating point is a DC solution."""
    if SNAPSHOT.search(log):
        raise BenchError(f"ngspice fell back to a transient at {label}, whose end is no operating point")
    return log


def holds():
    return [f"V{hold} {node} vin 0" for hold, node in HOLDS]


def wrap(control):
    # frame.sp, which every deck here includes, sends the operating point straight to gmin stepping
    return [".control", "set numdgt=10", *control, ".endc"]


def checked(found, label, suffix, count):
    """The readings of one point, once its holding sources are shown to carry leakage only."""
    currents = wanted(found, *(f"{hold}_amps{suffix}" for hold, _ in HOLDS))
    for (hold, _), amps in zip(HOLDS, currents):
        if amps > HOLD_AMPS:
            where = f"{label}, point {suffix[1:]}" if suffix else label
            raise BenchError(f"the {hold} source carries {amps:.3g} A at {where}, so the held state is not the circuit's own")
    return wanted(found, *(f"read{index}{suffix}" for index in range(count)))


def retried(solve, name, mode):
    """solve(name, []), or once more from the running state's design values if that fails."""
    try:
        return solve(name, [])
    except BenchError as first:
        try:
            return solve(f"{name}_nodeset", [running(mode)])
        except BenchError as second:
            raise BenchError(f"{first}; from the running state's design values: {second}") from None


def running(mode):
    """Design values of the running state, with VOUT at the mode's target."""
    return RUNNING.replace("v(vout)=1.2", f"v(vout)={mode:g}")


def command(main, name):
    """Run a command testbench. A failed simulation or an unusable reading exits non-zero."""
    try:
        main()
    except (BenchError, TrimError) as error:
        print(f"{name} bench: {error}", file=sys.stderr)
        sys.exit(1)
