"""Draw the datasheet's curves (doc/datasheet_*.png) from the typical runs of the regulator's testbenches."""

import argparse
import math
import sys
from pathlib import Path

from raslo import runs
from raslo.runs import RunError

CORNER = "tt"

# EN rises at 10 us in benches/startup.sp, after VIN has settled.
ENABLE_S = 10e-6

# the 1 us steps of benches/loadstep.sp, the 1 ns steps follow from 26 us
STEP_END_S = 26e-6
HIGH_LOAD_S = (3e-6, 14e-6)
STEP_LIMITS_V = (1.14, 1.26)

LOOP_CASES = [("iload_0.01", "iload=0.01", "10 mA"), ("iload_0.0001", "iload=0.0001", "0.1 mA"),
              ("iload_0", "iload=0", "no load")]

PICTURES = ["datasheet_noise.png", "datasheet_psrr.png", "datasheet_loop.png", "datasheet_startup.png",
            "datasheet_loadstep.png", "datasheet_trim.png"]


class CurveError(RunError):
    pass


def read_curve(path, names):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise CurveError(f"{path}: {error.strerror}") from None
    rows = [line.split() for line in text.splitlines() if line.strip()]
    if not rows:
        raise CurveError(f"{path}: empty")
    if rows[0] != list(names):
        raise CurveError(f"{path}: columns {' '.join(rows[0])}, expected {' '.join(names)}")

    columns = [[] for _ in names]
    for number, row in enumerate(rows[1:], start=2):
        if len(row) != len(names):
            raise CurveError(f"{path}:{number}: {len(row)} values, expected {len(names)}")
        for column, word in zip(columns, row):
            try:
                value = float(word)
            except ValueError:
                raise CurveError(f"{path}:{number}: not a number: {word}") from None
            if not math.isfinite(value):
                raise CurveError(f"{path}:{number}: not finite: {word}")
            column.append(value)

    scale = columns[0]
    if len(scale) < 2:
        raise CurveError(f"{path}: fewer than two points")
    if any(later < earlier for earlier, later in zip(scale, scale[1:])):
        raise CurveError(f"{path}: {names[0]} does not rise")
    return dict(zip(names, columns))


def read_value(path, row, where):
    """One figure of spec/values.csv, as signoff sim writes it."""
    found = runs.values(path, (row,))
    if (row, where) not in found:
        raise CurveError(f"{path}: no value of {row} at {where}")
    return found[(row, where)]


def run_file(runs, bench, case, name):
    folder = CORNER if case is None else f"{CORNER}_{case}"
    return Path(runs) / "spec" / bench / folder / name


def window(curve, scale, low, high):
    pairs = [(x, y) for x, y in zip(curve[scale[0]], curve[scale[1]]) if low <= x <= high]
    if len(pairs) < 2:
        raise CurveError(f"fewer than two points of {scale[1]} between {low:g} and {high:g}")
    return [x for x, _ in pairs], [y for _, y in pairs]


def read_all(runs):
    values = Path(runs) / "spec" / "values.csv"
    data = {
        "noise": read_curve(run_file(runs, "noise", None, "noise_density.txt"), ["frequency", "onoise_spectrum"]),
        "noise_rms_uv": read_value(values, "noise_rms", CORNER),
        "psrr": read_curve(run_file(runs, "psrr", None, "psrr_vin.txt"), ["frequency", "psrr_db"]),
        "psrr_100k_db": read_value(values, "psrr_100k", CORNER),
        "startup_10ma": read_curve(run_file(runs, "startup", None, "startup_10ma.txt"), ["time", "v(vout)"]),
        "startup_100ua": read_curve(run_file(runs, "startup", None, "startup_100ua.txt"), ["time", "v(vout)"]),
        "loadstep_100ua": read_curve(run_file(runs, "loadstep", None, "loadstep_100ua.txt"), ["time", "v(vout)"]),
        "loadstep_0ua": read_curve(run_file(runs, "loadstep", None, "loadstep_0ua.txt"), ["time", "v(vout)"]),
        "trim": read_curve(run_file(runs, "model", None, "trim_codes.txt"), ["code", "vout_model", "vout_transistor"]),
        "model_error_mv": read_value(values, "model_agreement", CORNER),
        "loop": [],
    }
    for case, where, label in LOOP_CASES:
        curve = read_curve(run_file(runs, "loopgain", case, "loop_gain.txt"), ["frequency", "loop_db", "loop_phase"])
        row = "phase_margin_no_load" if where == "iload=0" else "phase_margin"
        margin = read_value(values, row, f"{CORNER} {where}")
        data["loop"].append((label, margin, curve))
    return data


def draw(data, out):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    plt.rcParams.update({"font.size": 8, "axes.grid": True, "grid.alpha": 0.3, "lines.linewidth": 1.2})

    def figure(rows=1):
        return plt.subplots(rows, 1, figsize=(6.4, 4.0), dpi=100, sharex=True)

    def save(fig, name, bench, source="transistors"):
        fig.text(0.01, 0.01, f"{bench} testbench, corner {CORNER}, {source}", fontsize=7, color="0.4")
        fig.tight_layout(rect=(0, 0.03, 1, 1))
        fig.savefig(out / name, dpi=100, metadata={"Software": None})
        plt.close(fig)

    # noise
    fig, axis = figure()
    noise = data["noise"]
    axis.semilogx(noise["frequency"], [value * 1e9 for value in noise["onoise_spectrum"]], color="C0")
    axis.axvspan(10e3, 1e6, color="C0", alpha=0.08,
                 label=f"10 kHz to 1 MHz: {data['noise_rms_uv']:.1f} uVrms")
    axis.set_xlim(5e3, 2e6)
    axis.set_ylim(bottom=0)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("output noise (nV/rtHz)")
    axis.set_title("Output noise density, 10 mA")
    axis.legend(loc="upper right")
    save(fig, "datasheet_noise.png", "noise")

    # supply rejection
    fig, axis = figure()
    psrr = data["psrr"]
    axis.semilogx(psrr["frequency"], psrr["psrr_db"], color="C1", label=f"100 kHz: {data['psrr_100k_db']:.1f} dB")
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("PSRR from VIN (dB)")
    axis.set_title("Supply rejection from VIN, 10 mA")
    axis.legend(loc="upper right")
    save(fig, "datasheet_psrr.png", "psrr")

    # loop gain and phase
    fig, (gain, phase) = figure(2)
    for (label, margin, curve), colour in zip(data["loop"], ["C0", "C1", "C2"]):
        gain.semilogx(curve["frequency"], curve["loop_db"], color=colour, label=f"{label}, {margin:.1f} deg margin")
        phase.semilogx(curve["frequency"], curve["loop_phase"], color=colour)
    gain.axhline(0, color="0.5", linewidth=0.8)
    phase.axhline(-180, color="0.5", linewidth=0.8)
    gain.set_ylabel("loop gain (dB)")
    phase.set_ylabel("phase (deg)")
    phase.set_xlabel("frequency (Hz)")
    gain.set_title("Loop gain and phase")
    gain.legend(loc="lower left")
    save(fig, "datasheet_loop.png", "loopgain")

    # start-up
    fig, axis = figure()
    for key, label, style in [("startup_10ma", "10 mA", "-"), ("startup_100ua", "0.1 mA", "--")]:
        time, vout = window(data[key], ["time", "v(vout)"], ENABLE_S, ENABLE_S + 3.4e-3)
        axis.plot([(value - ENABLE_S) * 1e3 for value in time], vout, linestyle=style, label=label)
    axis.set_xlabel("time from EN (ms)")
    axis.set_ylabel("VOUT (V)")
    axis.set_title("Start-up from enable")
    axis.legend(loc="lower right")
    save(fig, "datasheet_startup.png", "startup")

    # load steps
    fig, axis = figure()
    axis.axvspan(HIGH_LOAD_S[0] * 1e6, HIGH_LOAD_S[1] * 1e6, color="0.5", alpha=0.15, label="10 mA")
    for key, label, colour in [("loadstep_100ua", "from and to 0.1 mA", "C0"), ("loadstep_0ua", "from and to no load", "C1")]:
        time, vout = window(data[key], ["time", "v(vout)"], 0, STEP_END_S)
        axis.plot([value * 1e6 for value in time], vout, color=colour, label=label)
    for limit in STEP_LIMITS_V:
        axis.axhline(limit, color="C3", linewidth=0.8, linestyle="--")
    axis.set_xlim(0, STEP_END_S * 1e6)
    axis.set_xlabel("time (us)")
    axis.set_ylabel("VOUT (V)")
    axis.set_title("Load steps to 10 mA and back, 1 us edges")
    axis.legend(loc="upper left")
    save(fig, "datasheet_loadstep.png", "loadstep")

    # output against trim code
    fig, (output, error) = figure(2)
    trim = data["trim"]
    output.plot(trim["code"], trim["vout_transistor"], "o-", color="C0", markersize=3, label="transistors")
    output.plot(trim["code"], trim["vout_model"], "x", color="C1", markersize=5, label="Verilog-A model")
    output.axhline(1.2, color="0.5", linewidth=0.8)
    output.set_ylabel("VOUT (V)")
    output.set_title("Output against trim code, 1 mA, before trim")
    output.legend(loc="upper left")
    error.plot(trim["code"], [1e3 * (model - transistor) for model, transistor in zip(trim["vout_model"], trim["vout_transistor"])],
               "o-", color="C2", markersize=3, label=f"worst {data['model_error_mv']:.3f} mV")
    error.set_ylabel("model - transistors (mV)")
    error.set_xlabel("trim code")
    error.set_xticks(range(16))
    error.legend(loc="upper left")
    save(fig, "datasheet_trim.png", "model", "transistors and model")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("runs", type=Path, help="the --out folder of signoff sim")
    parser.add_argument("out", type=Path, help="folder of the pictures")
    arguments = parser.parse_args(argv)
    try:
        data = read_all(arguments.runs)
        arguments.out.mkdir(parents=True, exist_ok=True)
        draw(data, arguments.out)
    except RunError as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    for name in PICTURES:
        print(f"{arguments.out / name}: {(arguments.out / name).stat().st_size} bytes")
    return 0


if __name__ == "__main__":
    sys.exit(main())
