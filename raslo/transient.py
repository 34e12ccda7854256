"""Runs a transient testbench deck at its own tolerances, and once more at its tight set if ngspice stops the timestep.

    PYTHONPATH=. python3 -m raslo.transient benches/startup.sp

The npn13G2 units of the extracted bandgap core stop the timestep now and then ("timestep too
small"), at a point that moves with every tolerance (RASLO design notes, "Where the start-up stop
sits"). A deck runs first at the tolerances of its own .option lines, which are the cheaper ones.
If ngspice stops its timestep there, the deck runs once more with the lines that it marks
"* tight: ", which are appended after the deck and so override its options and parameters. Any
other failure, or a stop at the tight set too, is a failed run. The figures of the run that
reached its end are printed, in the order ngspice printed them, and tight_set says which run it
was (0 for the deck's own tolerances, 1 for the tight set).
"""

import re
import sys
from pathlib import Path

from raslo import bench

TIGHT = "* tight: "
STOP = re.compile(r"timestep too small", re.I)


def body(path):
    """The deck's title, and its other lines without .end, each include named from the deck's own folder."""
    lines = path.read_text().splitlines()
    kept = []
    for line in lines[1:]:
        words = line.split()
        if words and words[0].lower() == ".include":
            included = (path.parent / words[1].strip('"')).resolve()
            line = f'.include "{included}"'
        kept.append(line)
    while kept and kept[-1].strip().lower() in ("", ".end"):
        kept.pop()
    return lines[0], kept


def tight_lines(lines):
    found = [line[len(TIGHT):] for line in lines if line.startswith(TIGHT)]
    if not found:
        raise bench.BenchError(f"the deck marks no '{TIGHT.strip()}' lines")
    return found


def deck(setting, title, lines, extra):
    """The deck on the sign-off's header and cells, with the header's parameters last, as the sign-off does for a deck."""
    header = Path(setting["header"]).read_text().splitlines()
    parameters = [line for line in header if line.lower().startswith(".param")]
    return [title, f'.include "{setting["header"]}"', f'.include "{setting["netlist"]}"', *lines, *extra, *parameters]


def figures(log):
    """Every 'name = number' line of the log, in order; a testbench may print a name more than once."""
    return [f"{name} = {number:.10g}" for name, number in bench.readings(log)]


def run(path):
    setting = bench.environment()
    title, lines = body(path)
    tight = tight_lines(lines)
    name = path.stem
    try:
        log = bench.run(deck(setting, title, lines, []), setting["dir"], name)
        used = 0
    except bench.BenchError:
        first = Path(setting["dir"]) / f"{name}.log"
        if not (first.exists() and STOP.search(first.read_text())):
            raise
        print(f"{name}: ngspice stopped the timestep at the deck's own tolerances, running the tight set", file=sys.stderr)
        log = bench.run(deck(setting, title, lines, tight), setting["dir"], f"{name}_tight")
        used = 1
    for line in figures(log):
        print(line)
    print(f"tight_set = {used}")


def main():
    if len(sys.argv) != 2:
        raise bench.BenchError("usage: python3 -m raslo.transient DECK")
    run(Path(sys.argv[1]))


if __name__ == "__main__":
    bench.command(main, "transient")
