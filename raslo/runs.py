"""What `signoff sim` leaves in its --out folder, read for the datasheet's curves and records.

spec/values.csv holds one figure a line (row, where, value, unit, netlist), and each run's folder holds its
run.log. Our own rows' limits are read from the configuration that the run used, never copied.
"""

import csv
import math
import re
import tomllib
from pathlib import Path

# The first line of a run's log that says why the run gave no figure.
FAILURE = re.compile(r"error|abort|too small|panic|doanalyses|singular|not converge|traceback", re.I)


class RunError(Exception):
    """A values file, run log or configuration that can't be read."""


def values(path, rows):
    """{(row, where): value} of the named rows of spec/values.csv, each a finite number given once."""
    path = Path(path)
    try:
        with path.open(newline="") as handle:
            lines = list(csv.reader(handle))
    except OSError as error:
        raise RunError(f"{path}: {error.strerror}") from None
    if not lines or lines[0][:3] != ["row", "where", "value"]:
        raise RunError(f"{path}: no header row,where,value")

    found = {}
    for number, line in enumerate(lines[1:], start=2):
        if len(line) < 3:
            raise RunError(f"{path}:{number}: {len(line)} fields")
        row, where, text = line[:3]
        if row not in rows:
            continue
        try:
            value = float(text)
        except ValueError:
            raise RunError(f"{path}:{number}: {row} at {where} is not a number: {text}") from None
        if not math.isfinite(value):
            raise RunError(f"{path}:{number}: {row} at {where} is not finite")
        if (row, where) in found:
            raise RunError(f"{path}:{number}: second value of {row} at {where}")
        found[(row, where)] = value
    return found


def failure(run_log):
    """The first line of a run's log that says why it failed, or what is missing."""
    try:
        text = Path(run_log).read_text(errors="replace")
    except OSError:
        return "no run log"
    for line in text.splitlines():
        if FAILURE.search(line):
            return line.strip()
    return "no value printed"


def limits(config, rows):
    """{row: (min, max)} of the named [[spec]] rows of a sign-off configuration, None where a side is open."""
    config = Path(config)
    try:
        with config.open("rb") as handle:
            specs = tomllib.load(handle).get("spec", [])
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise RunError(f"{config}: {getattr(error, 'strerror', None) or error}") from None
    found = {spec.get("name"): (spec.get("min"), spec.get("max")) for spec in specs}
    missing = [row for row in rows if row not in found]
    if missing:
        raise RunError(f"{config}: no [[spec]] row {', '.join(missing)}")
    return {row: found[row] for row in rows}


def misses(value, bounds):
    """Whether a value lies outside its (min, max)."""
    low, high = bounds
    return (low is not None and value < low) or (high is not None and value > high)
