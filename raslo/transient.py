"""Runs a transient testbench deck at its own tolerances, and again at its marked sets if ngspice stops the timestep.

    PYTHONPATH=. python3 -m raslo.transient benches/startup.sp

The npn13G2 units of the extracted bandgap core stop the timestep now and then ("timestep too
small"), at a point that moves with every tolerance (RASLO design notes, "Where the start-up stop
sits"). A deck runs first at the tolerances of its own .option lines, which are the cheaper ones.
If ngspice stops its timestep there, the deck runs once more with the lines that it marks
"* second: ", if it marks any, and then, on a stop there too, with the lines that it marks
"* tight: ". The marked lines are appended after the deck and so override its options and
parameters. Any other failure, or a stop at the tight set too, is a failed run. The figures of the
run that reached its end are printed, in the order ngspice printed them, and second_set and
tight_set say which run it was (both 0 for the deck's own tolerances).
"""

import re
import sys
from pathlib import Path

from raslo import bench

TIGHT = "* tight: "
SECOND = "* second: "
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


def marked_lines(lines, mark):
    return [line[len(mark):] for line in lines if line.startswith(mark)]


def tight_lines(lines):
    found = marked_lines(lines, TIGHT)
    if not found:
        raise bench.BenchError(f"the deck marks no '{TIGHT.strip()}' lines")
    return found


def tolerance_sets(name, lines):
    """(set, run name, lines appended to the deck) in the order they are tried."""
    sets = [("own", name, [])]
    second = marked_lines(lines, SECOND)
    if second:
        sets.append(("second", f"{name}_second", second))
    sets.append(("tight", f"{name}_tight", tight_lines(lines)))
    return sets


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
    name = path.stem
    sets = tolerance_sets(name, lines)
    for index, (used, run_name, extra) in enumerate(sets):
        try:
            log = bench.run(deck(setting, title, lines, extra), setting["dir"], run_name)
            break
        except bench.BenchError:
            ran = Path(setting["dir"]) / f"{run_name}.log"
            if index == len(sets) - 1 or not (ran.exists() and STOP.search(ran.read_text())):
                raise
            print(f"{name}: ngspice stopped the timestep at the {used} set, running the {sets[index + 1][0]} set",
                  file=sys.stderr)
    for line in figures(log):
        print(line)
    print(f"second_set = {int(used == 'second')}")
    print(f"tight_set = {int(used == 'tight')}")


def main():
    if len(sys.argv) != 2:
        raise bench.BenchError("usage: python3 -m raslo.transient DECK")
    run(Path(sys.argv[1]))


if __name__ == "__main__":
    bench.command(main, "transient")
