"""Trim decoder testbench and reset test in Icarus, on the RTL and on the synthesised netlist."""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "trim_decoder.sv"
NETLIST = ROOT / "build" / "trim_decoder" / "trim_decoder_synth.v"
CELLS = ("sg13g2_stdcell.v", "sg13g2_udp.v")

# testbench, the figures it prints, and the checks that a finished run has made
TESTBENCHES = {
    "trim_decoder_tb": (("failures",), 2 * 64 * 64),
    "trim_decoder_reset_tb": (("failures", "unknown_outputs"), 29),
}
FIGURE = re.compile(r"^(\w+) = (.*)$")
# Lines that each counted event prints, so that a count and its lines must agree.
EVENTS = {"failures": "FAIL at ", "unknown_outputs": "UNKNOWN at "}


class LogicError(RuntimeError):
    """A simulation that did not run, did not finish, or printed nothing usable."""


def read_log(text, names, checks):
    """{name: count} of a finished testbench run. A missing, repeated or garbled figure is an error."""
    found = {}
    for line in text.splitlines():
        if line.startswith(("FATAL", "ERROR", "VVP error")):
            raise LogicError(f"the simulation stopped: {line.strip()}")
        match = FIGURE.match(line.strip())
        if not match:
            continue
        if not match[2].isdigit():
            raise LogicError(f"unreadable figure in line {line.strip()!r}")
        if match[1] in found:
            raise LogicError(f"{match[1]} printed twice")
        found[match[1]] = int(match[2])

    missing = [name for name in ("checks", *names) if name not in found]
    if missing:
        raise LogicError(f"the testbench printed no {', '.join(missing)}, so it did not finish")
    if found["checks"] != checks:
        raise LogicError(f"{found['checks']} checks made where {checks} are planned")

    for name in names:
        events = sum(line.startswith(EVENTS[name]) for line in text.splitlines())
        if events != found[name]:
            raise LogicError(f"{name} = {found[name]}, but {events} were printed")
    return {name: found[name] for name in names}


def tool(name):
    path = shutil.which(name)
    if path is None:
        raise LogicError(f"{name} is not on the PATH")
    return path


def sources():
    """The sources of the two designs under test, each of which must exist."""
    if not os.environ.get("PDK_ROOT"):
        raise LogicError("PDK_ROOT is not set")
    models = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "verilog"
    designs = {"rtl": [RTL], "netlist": [NETLIST, *(models / name for name in CELLS)]}
    for files in designs.values():
        for path in files:
            if not path.is_file():
                raise LogicError(f"{path} is missing")
    if NETLIST.stat().st_mtime < RTL.stat().st_mtime:
        raise LogicError(f"{NETLIST} is older than {RTL}, so make logic must run first")
    return designs


def simulate(folder, testbench, design, files):
    """Compile and run one testbench on one design, and return what vvp printed."""
    name = f"{testbench}_{design}"
    binary = folder / f"{name}.vvp"
    compiled = subprocess.run(
        [tool("iverilog"), "-g2012", "-s", testbench, "-o", str(binary),
         str(ROOT / "benches" / f"{testbench}.sv"), *map(str, files)],
        capture_output=True, text=True)
    (folder / f"{name}_compile.log").write_text(compiled.stdout + compiled.stderr)
    if compiled.returncode != 0 or not binary.is_file():
        raise LogicError(f"iverilog failed on {name} (exit {compiled.returncode}), see {folder / f'{name}_compile.log'}")

    run = subprocess.run([tool("vvp"), "-n", str(binary)], cwd=folder, capture_output=True, text=True)
    log = run.stdout + run.stderr
    (folder / f"{name}.log").write_text(log)
    if run.returncode != 0:
        raise LogicError(f"vvp failed on {name} (exit {run.returncode}), see {folder / f'{name}.log'}")
    return log


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic")
    folder.mkdir(parents=True, exist_ok=True)

    totals = {"failures": 0, "unknown_outputs": 0}
    for design, files in sources().items():
        for testbench, (names, checks) in TESTBENCHES.items():
            counts = read_log(simulate(folder, testbench, design, files), names, checks)
            print(f"{testbench} on the {design}: {checks} checks, "
                  + ", ".join(f"{count} {name.replace('_', ' ')}" for name, count in counts.items()))
            for name, count in counts.items():
                totals[name] += count

    for name, count in totals.items():
        print(f"{name} = {count}")


if __name__ == "__main__":
    try:
        main()
    except (LogicError, OSError) as error:
        print(f"logic bench: {error}", file=sys.stderr)
        sys.exit(1)
