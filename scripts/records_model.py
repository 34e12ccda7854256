"""Write the model's records from a run of benches/records.toml: the 16 trim codes and the spectra over temperature.

Every run of the sweep gets a line, failed runs too, with the first error of its log.
"""

import argparse
import csv
import math
import re
import sys
from pathlib import Path

BENCH = "model_records"
FIGURES = {"record_trim_step": "trim_step_pct", "record_noise": "vn_rms_uv", "record_psrr": "psrr_100k_db",
           "record_phase_margin": "pm_deg"}
# limits of the specification's rows that the figures are read against, as in signoff/raslo.limits.toml
NOISE_MAX_UV = 80
PSRR_MIN_DB = 25
PM_MIN_DEG = 45
TRIM_STEP_PCT = (0.3, 0.5)
CODES = range(16)
FAILURE = re.compile(r"error|abort|too small|panic|singular|not converge|traceback", re.IGNORECASE)


class RecordError(Exception):
    pass


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise RecordError(f"{where}: not a number: {text}") from None
    if not math.isfinite(value):
        raise RecordError(f"{where}: not finite: {text}")
    return value


def read_values(path):
    """The model's figures of every run in spec/values.csv, keyed by corner and temperature."""
    path = Path(path)
    try:
        with path.open(newline="") as handle:
            lines = list(csv.reader(handle))
    except OSError as error:
        raise RecordError(f"{path}: {error.strerror}") from None
    if not lines or lines[0][:3] != ["row", "where", "value"]:
        raise RecordError(f"{path}: no header row,where,value")
    values = {}
    for line_number, line in enumerate(lines[1:], start=2):
        where = f"{path}:{line_number}"
        if len(line) < 3:
            raise RecordError(f"{where}: {len(line)} fields")
        row, place, text = line[:3]
        if row not in FIGURES:
            continue
        match = re.fullmatch(r"(\S+) temp=(\S+)", place)
        if not match:
            raise RecordError(f"{where}: no corner and temperature in '{place}'")
        key = (match.group(1), number(match.group(2), where))
        figure = FIGURES[row]
        if figure in values.setdefault(key, {}):
            raise RecordError(f"{where}: second value of {row} at {place}")
        values[key][figure] = number(text, where)
    return values


def read_codes(path):
    """The model's output at the 16 codes from a run's codes.csv."""
    try:
        with Path(path).open(newline="") as handle:
            lines = list(csv.reader(handle))
    except OSError as error:
        raise RecordError(f"{path}: {error.strerror}") from None
    if not lines or lines[0] != ["code", "vout_v"]:
        raise RecordError(f"{path}: no header code,vout_v")
    outputs = {}
    for line_number, line in enumerate(lines[1:], start=2):
        where = f"{path}:{line_number}"
        if len(line) != 2:
            raise RecordError(f"{where}: {len(line)} fields")
        outputs[int(number(line[0], where))] = number(line[1], where)
    if sorted(outputs) != list(CODES):
        raise RecordError(f"{path}: codes {sorted(outputs)}, not 0 to 15")
    return outputs


def read_spectra(path):
    """Frequency, noise density and supply rejection of a run's spectra.csv."""
    try:
        with Path(path).open(newline="") as handle:
            lines = list(csv.reader(handle))
    except OSError as error:
        raise RecordError(f"{path}: {error.strerror}") from None
    if not lines or lines[0] != ["frequency_hz", "noise_v_rthz", "psrr_db"]:
        raise RecordError(f"{path}: no header frequency_hz,noise_v_rthz,psrr_db")
    rows = []
    for line_number, line in enumerate(lines[1:], start=2):
        if len(line) != 3:
            raise RecordError(f"{path}:{line_number}: {len(line)} fields")
        rows.append(tuple(number(text, f"{path}:{line_number}") for text in line))
    if len(rows) < 2:
        raise RecordError(f"{path}: fewer than two frequencies")
    return rows


def failure_reason(run_log):
    try:
        text = Path(run_log).read_text(errors="replace")
    except OSError:
        return "no run log"
    for line in text.splitlines():
        if FAILURE.search(line):
            return line.strip()
    return "no value printed"


def folder_name(corner, temp):
    return f"{corner}_temp_{float(temp)}"


def judge(figures):
    """The figures that miss their limits, by name."""
    problems = []
    low, high = TRIM_STEP_PCT
    if not low <= figures["trim_step_pct"] <= high:
        problems.append("trim step")
    if figures["vn_rms_uv"] > NOISE_MAX_UV:
        problems.append("noise")
    if figures["psrr_100k_db"] < PSRR_MIN_DB:
        problems.append("psrr")
    if figures["pm_deg"] < PM_MIN_DEG:
        problems.append("phase margin")
    return " and ".join(problems) + " missed" if problems else "pass"


def collect(runs, corners, temps):
    """One record a run, in the order of the corners and temperatures given, and the spectra of the runs that gave them."""
    values = read_values(Path(runs) / "spec" / "values.csv")
    records, spectra = [], []
    for corner in corners:
        for temp in temps:
            folder = Path(runs) / "spec" / BENCH / folder_name(corner, temp)
            record = {"corner": corner, "temp": temp, "codes": None, "figures": None, "note": ""}
            figures = values.get((corner, float(temp)), {})
            if set(figures) != set(FIGURES.values()):
                record["status"] = "failed"
                record["note"] = failure_reason(folder / "run.log")
            else:
                record["codes"] = read_codes(folder / "codes.csv")
                record["figures"] = figures
                record["status"] = judge(figures)
                spectra += [(corner, temp, *row) for row in read_spectra(folder / "spectra.csv")]
            records.append(record)
    return records, spectra


def write_records(path, records, command):
    with Path(path).open("w", newline="") as handle:
        handle.write(f"# generated by scripts/records_model.py from the run of: {command}\n")
        writer = csv.writer(handle, lineterminator="\n")
        writer.writerow(["corner", "temp_c", *[f"vout_code{code}_v" for code in CODES], "trim_step_pct", "vn_rms_uv",
                         "psrr_100k_db", "pm_deg", "status", "note"])
        for record in records:
            codes = [f"{record['codes'][code]:.5f}" for code in CODES] if record["codes"] else [""] * 16
            figures = record["figures"] or {}
            formats = (("trim_step_pct", ".4f"), ("vn_rms_uv", ".2f"), ("psrr_100k_db", ".2f"), ("pm_deg", ".2f"))
            writer.writerow([record["corner"], record["temp"], *codes,
                             *[format(figures[name], form) if name in figures else "" for name, form in formats],
                             record["status"], record["note"]])


def write_spectra(path, spectra, command):
    with Path(path).open("w", newline="") as handle:
        handle.write(f"# generated by scripts/records_model.py from the run of: {command}\n")
        writer = csv.writer(handle, lineterminator="\n")
        writer.writerow(["corner", "temp_c", "frequency_hz", "noise_nv_rthz", "psrr_db"])
        for corner, temp, frequency, density, psrr in spectra:
            writer.writerow([corner, temp, f"{frequency:.5g}", f"{1e9 * density:.3f}", f"{psrr:.2f}"])


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("runs", type=Path, help="the --out folder of signoff sim")
    parser.add_argument("--corners", required=True, help="corners of the run, with commas between them")
    parser.add_argument("--temps", required=True, help="temperatures of the run in C, with commas between them")
    parser.add_argument("--command", required=True, help="the command of the run, for the records' first line")
    parser.add_argument("--codes-csv", type=Path, required=True)
    parser.add_argument("--spectra-csv", type=Path, required=True)
    arguments = parser.parse_args(argv)
    corners = arguments.corners.split(",")
    temps = arguments.temps.split(",")

    try:
        for temp in temps:
            number(temp, "--temps")
        records, spectra = collect(arguments.runs, corners, temps)
    except RecordError as error:
        print(f"records_model: {error}", file=sys.stderr)
        return 1
    write_records(arguments.codes_csv, records, arguments.command)
    write_spectra(arguments.spectra_csv, spectra, arguments.command)

    measured = [record for record in records if record["codes"]]
    if measured:
        low = min(measured, key=lambda record: min(record["codes"].values()))
        high = max(measured, key=lambda record: max(record["codes"].values()))
        noisy = max(measured, key=lambda record: record["figures"]["vn_rms_uv"])
        print(f"output over the codes: {min(low['codes'].values()):.4f} V ({low['corner']}, {low['temp']} C) "
              f"to {max(high['codes'].values()):.4f} V ({high['corner']}, {high['temp']} C)")
        print(f"highest noise: {noisy['figures']['vn_rms_uv']:.2f} uVrms ({noisy['corner']}, {noisy['temp']} C)")
    missed = [f"{record['corner']} {record['temp']} C: {record['status']}" for record in records if record["status"] != "pass"]
    for line in missed:
        print(f"records_model: {line}", file=sys.stderr)
    print(f"runs = {len(records)}, passed = {len(records) - len(missed)}")
    return 1 if missed else 0


if __name__ == "__main__":
    sys.exit(main())
