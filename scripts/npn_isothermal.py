"""Turn off npn13G2 self-heating in an extracted netlist.

Magic writes npn13g2 with we and le only, so every extracted unit comes back
with the kit's default selft=1. The dummies of the bandgap array sit at
exactly zero bias, where the model's thermal network takes a NaN, and the
regulator's VIN ramp transient then stopped with "timestep too small" at
ff_hot. We set selft=0 on every unit, as the schematic does. A unit of the
bandgap dissipates under 1 uW, a few mK of self-heating.
"""

import argparse
import re
import sys
from pathlib import Path

MODEL = "npn13g2"
NODES = 4


class NetlistError(Exception):
    pass


def logical_lines(text):
    """Join SPICE continuation lines, keeping each statement whole."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def isothermal(text):
    """The netlist with selft=0 on every npn13g2 instance, and how many there were."""
    out = []
    count = 0
    for line in logical_lines(text):
        words = line.split()
        if words and words[0][0] in "Xx" and any(word.lower() == MODEL for word in words[1:]):
            position = [word.lower() for word in words].index(MODEL)
            if position != NODES + 1:
                raise NetlistError(f"npn13g2 instance without {NODES} nodes: {line}")
            kept = [word for word in words if not re.match(r"selft=", word, re.IGNORECASE)]
            line = " ".join(kept + ["selft=0"])
            count += 1
        out.append(line)
    if count == 0:
        raise NetlistError("no npn13g2 instance in the netlist")
    return "\n".join(out) + "\n", count


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("netlist", type=Path, help="extracted netlist from Magic")
    parser.add_argument("output", type=Path)
    arguments = parser.parse_args(argv)
    try:
        text, count = isothermal(arguments.netlist.read_text())
    except (OSError, NetlistError) as error:
        print(f"npn_isothermal: {error}", file=sys.stderr)
        return 1
    arguments.output.parent.mkdir(parents=True, exist_ok=True)
    header = f"* made by scripts/npn_isothermal.py from {arguments.netlist}, self-heating off in {count} npn13g2\n"
    arguments.output.write_text(header + text)
    print(f"{arguments.output}: self-heating off in {count} npn13g2")
    return 0


if __name__ == "__main__":
    sys.exit(main())
