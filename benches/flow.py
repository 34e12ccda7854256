"""Trim decoder through the kit's OpenROAD flow, timed at its slow and fast corners."""

import json
import math
import os
import re
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DESIGN = ROOT / "flow"
WORK = ROOT / "build" / "flow"
PLATFORM = "ihp-sg13g2"
LIBRARIES = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}
CORES = 3
SLACK = re.compile(r"^worst slack (max|min) (\S+)\s*$", re.M)
MARKER = re.compile(r"^\s*violation type:", re.M)


class FlowError(RuntimeError):
    """A flow step that failed, or a report that can't be read."""


def worst_slacks(text):
    """(setup, hold) in ns from one corner's report_worst_slack lines."""
    found = {}
    for kind, value in SLACK.findall(text):
        if kind in found:
            raise FlowError(f"worst slack {kind} reported twice")
        try:
            number = float(value)
        except ValueError:
            raise FlowError(f"unreadable slack {value!r}") from None
        if not math.isfinite(number):
            raise FlowError(f"worst slack {kind} is {value}, so no path is constrained")
        found[kind] = number
    missing = [kind for kind in ("max", "min") if kind not in found]
    if missing:
        raise FlowError(f"no worst slack {' or '.join(missing)} in the timing report")
    return found["max"], found["min"]


def worst_of(corners):
    """The lowest setup and hold slack over the slow and fast corners and any other timing of them."""
    missing = [corner for corner in LIBRARIES if corner not in corners]
    if missing:
        raise FlowError(f"no timing at the {' and '.join(missing)} corner")
    setup = min(slacks[0] for slacks in corners.values())
    hold = min(slacks[1] for slacks in corners.values())
    return setup, hold


def finish_slacks(metrics):
    """(setup, hold) in ns from the flow's own final report, which times both corners in one session."""
    wanted = ("finish__timing__setup__ws", "finish__timing__hold__ws")

    def timing_pairs(pairs):
        # The report repeats some power metrics with other values; only the two slacks must agree.
        return metric_pairs([(key, value) for key, value in pairs if key in wanted])

    try:
        found = json.loads(metrics, object_pairs_hook=timing_pairs)
        setup, hold = (found[key] for key in wanted)
    except (ValueError, KeyError, TypeError) as error:
        raise FlowError(f"the flow's final timing can't be read: {error!r}") from None
    for name, value in (("setup", setup), ("hold", hold)):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise FlowError(f"the flow's final {name} slack is {value!r}")
    return float(setup), float(hold)


def metric_pairs(pairs):
    # The flow writes some antenna metrics twice, so a repeat is taken only where it agrees.
    found = {}
    for key, value in pairs:
        if key in found and found[key] != value:
            raise FlowError(f"the router's metric {key} is both {found[key]!r} and {value!r}")
        found[key] = value
    return found


def route_violations(metrics, markers):
    """Violations left by the detailed router: its DRC count and nets that still break the antenna rule.

    The router's DRC count must agree with the markers in its report.
    """
    try:
        found = json.loads(metrics, object_pairs_hook=metric_pairs)
        errors = found["detailedroute__route__drc_errors"]
        antennas = found["detailedroute__antenna__violating__nets"]
    except (ValueError, KeyError, TypeError) as error:
        raise FlowError(f"the router's metrics can't be read: {error!r}") from None
    for name, value in (("DRC errors", errors), ("antenna nets", antennas)):
        if isinstance(value, bool) or not isinstance(value, int) or value < 0:
            raise FlowError(f"the router's count of {name} is {value!r}")
    drawn = len(MARKER.findall(markers))
    if drawn != errors:
        raise FlowError(f"the router counts {errors} DRC errors but its report holds {drawn}")
    return errors + antennas


def run(command, log, **options):
    with open(log, "w") as output:
        done = subprocess.run(command, stdout=output, stderr=subprocess.STDOUT, **options)
    if done.returncode != 0:
        raise FlowError(f"{command[0]} failed (exit {done.returncode}), see {log}")


def environment():
    for name in ("make", "openroad", "yosys", "klayout"):
        if shutil.which(name) is None:
            raise FlowError(f"{name} is not on the PATH")
    if not os.environ.get("FLOW_HOME"):
        raise FlowError("FLOW_HOME is not set")
    flow = Path(os.environ["FLOW_HOME"])
    libraries = flow / "platforms" / PLATFORM / "lib"
    for name in LIBRARIES.values():
        if not (libraries / name).is_file():
            raise FlowError(f"{libraries / name} is missing")
    return flow, libraries


def main():
    flow, libraries = environment()
    start = time.monotonic()

    # Every run starts from the RTL, since an older result would hide a change.
    for folder in ("logs", "objects", "reports", "results"):
        shutil.rmtree(WORK / folder, ignore_errors=True)
    WORK.mkdir(parents=True, exist_ok=True)

    settings = {**os.environ, "TMPDIR": "/tmp"}
    run(["make", "-f", str(flow / "Makefile"), f"DESIGN_CONFIG={DESIGN / 'config.mk'}", "WORK_HOME=.",
         f"NUM_CORES={CORES}", *(f"{corner.upper()}_LIB_FILES={libraries / name}" for corner, name in LIBRARIES.items())],
        WORK / "flow.log", cwd=WORK, env=settings)

    results = WORK / "results" / PLATFORM / "trim_decoder" / "base"
    reports = WORK / "reports" / PLATFORM / "trim_decoder" / "base"
    logs = WORK / "logs" / PLATFORM / "trim_decoder" / "base"

    # One corner loaded at a time, as sign-off judges.
    corners = {}
    for corner, name in LIBRARIES.items():
        report = WORK / f"timing_{corner}.rpt"
        run(["openroad", "-no_init", "-exit", "-threads", "1", str(DESIGN / "timing.tcl")], report, cwd=WORK,
            env={**settings, "CORNER_LIBRARY": str(libraries / name), "FLOW_RESULTS": str(results),
                 "FLOW_SDC": str(DESIGN / "trim_decoder.sdc")})
        corners[corner] = worst_slacks(report.read_text())
    # The flow's own figures differ a little from ours, so the bench takes the lower of each.
    corners["flow report, both corners"] = finish_slacks((logs / "6_report.json").read_text())

    setup, hold = worst_of(corners)
    violations = route_violations((logs / "5_2_route.json").read_text(), (reports / "5_route_drc.rpt").read_text())

    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    for corner, (corner_setup, corner_hold) in corners.items():
        print(f"{corner}: setup slack {corner_setup:.4f} ns, hold slack {corner_hold:.4f} ns")
    print(f"flow wall time {time.monotonic() - start:.0f} s, CPU time {children.ru_utime + children.ru_stime:.0f} s"
          f" on at most {CORES} cores")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"route_violations = {violations}")


if __name__ == "__main__":
    try:
        main()
    except (FlowError, OSError) as error:
        print(f"flow bench: {error}", file=sys.stderr)
        sys.exit(1)
