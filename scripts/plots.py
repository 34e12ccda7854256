"""Draw the datasheet's curves (doc/datasheet_*.png) from the typical runs of the regulator's testbenches."""

import argparse
import math
import sys
import tomllib
from pathlib import Path

from raslo import runs
from raslo.runs import RunError

ROOT = Path(__file__).resolve().parent.parent
CORNER = "tt"

# the two output modes, as signoff sim names their runs (mode is a parameter of every bench)
MODES = [((), "1.2 V mode", 1.2), ((("mode", "1"),), "1.0 V mode", 1.0)]

# EN rises at t0 = 10 us in benches/startup.sp, and each of its cases lasts seg = 0.4 ms.
ENABLE_S = 10e-6
CASE_S = 0.4e-3
# The bench reads the final output as the mean of the case's last 20 us, and times the start to 1% of it.
FINAL_S = 20e-6
SETTLE_BAND = 0.01

# MODE steps to the other mode at 20 us and back at 220 us in benches/modechange.sp.
MODE_EDGES_S = (20e-6, 220e-6)
MODE_ZOOM_S = (-1e-6, 4e-6)

# the 1 us steps of benches/loadstep.sp, the 1 ns steps follow from 26 us
STEP_END_S = 26e-6
HIGH_LOAD_S = (3e-6, 14e-6)

LOOP_LOADS = [("0.01", "10 mA"), ("0.0001", "0.1 mA"), ("0", "no load")]
MODE_LOADS = [("0", "no load"), ("0.01", "10 mA")]
TRIM_SAMPLES = 30
TRIM_FIGURES = ["vout_centre_v", "code", "vout_predicted_v", "vout_trimmed_v"]

# rows whose limits are drawn, from the configuration that the runs used
LIMIT_ROWS = ["startup_fast", "mode_change_low", "mode_change_high", "trimmed_output", "trimmed_output_1v0",
              "load_step_low", "load_step_high", "load_step_low_1v0", "load_step_high_1v0"]

PICTURES = ["datasheet_noise.png", "datasheet_psrr.png", "datasheet_loop.png", "datasheet_startup.png",
            "datasheet_loadstep.png", "datasheet_trim.png", "datasheet_modechange.png", "datasheet_trimmed.png"]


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


def read_printed(path, names):
    """The named 'name = number' lines of a command bench's command.log, each printed once."""
    path = Path(path)
    try:
        text = path.read_text(errors="replace")
    except OSError as error:
        raise CurveError(f"{path}: {error.strerror}") from None
    found = {}
    for line in text.splitlines():
        name, equals, word = line.partition("=")
        name = name.strip()
        if not equals or name not in names:
            continue
        if name in found:
            raise CurveError(f"{path}: {name} printed twice")
        try:
            found[name] = float(word)
        except ValueError:
            raise CurveError(f"{path}: {name} is not a number: {word.strip()}") from None
    missing = [name for name in names if name not in found]
    if missing:
        raise CurveError(f"{path}: no {', '.join(missing)}")
    return found


def read_toml(path):
    try:
        with Path(path).open("rb") as handle:
            return tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise RunError(f"{path}: {getattr(error, 'strerror', None) or error}") from None


def read_limits(config, rows):
    """{row: (min, max)} of the named rows, from a configuration and the file it includes."""
    include = read_toml(config).get("include")
    # signoff reads an included path from the project's root
    files = [Path(config)] + ([ROOT / include] if include else [])
    found = {}
    for file in files:
        names = {spec.get("name") for spec in read_toml(file).get("spec", [])}
        wanted = [row for row in rows if row in names and row not in found]
        if wanted:
            found |= runs.limits(file, wanted)
    missing = [row for row in rows if row not in found]
    if missing:
        raise RunError(f"{config}: no [[spec]] row {', '.join(missing)}")
    return found


def case_folder(case):
    return "_".join([CORNER, *(f"{name}_{value}" for name, value in case)])


def case_where(case):
    return " ".join([CORNER, *(f"{name}={value}" for name, value in case)])


def run_file(folder, bench, case, name):
    """A file of one run, in the --out folder build/plots/BENCH of that bench's signoff sim."""
    return Path(folder) / bench / "spec" / bench / case_folder(case) / name


def values_file(folder, bench):
    return Path(folder) / bench / "spec" / "values.csv"


def window(curve, scale, low, high):
    pairs = [(x, y) for x, y in zip(curve[scale[0]], curve[scale[1]]) if low <= x <= high]
    if len(pairs) < 2:
        raise CurveError(f"fewer than two points of {scale[1]} between {low:g} and {high:g}")
    return [x for x, _ in pairs], [y for _, y in pairs]


def mean(values):
    return sum(values) / len(values)


def sample_runs(folder, bench, case):
    """{sample: run folder} of a bench with mismatch samples, which must all be there."""
    parent = Path(folder) / bench / "spec" / bench
    stem = case_folder(case)
    found = {}
    for path in parent.glob(f"{stem}_sample_*"):
        number = path.name.removeprefix(f"{stem}_sample_")
        if number.isdigit():
            found[int(number)] = path
    if len(found) != TRIM_SAMPLES:
        raise CurveError(f"{parent}: {len(found)} runs of {stem} with mismatch samples, expected {TRIM_SAMPLES}")
    return dict(sorted(found.items()))


def read_startup(folder, case):
    """VOUT and VREFF of the first enable at both loads, with their final values."""
    names = ["time", "v(vout)", "v(xdut.vreff)"]
    found = {}
    for load in ("10ma", "100ua"):
        curve = read_curve(run_file(folder, "startup", case, f"startup_{load}.txt"), names)
        # The 0.1 mA file holds every case of the bench, one after the other: keep the first enable.
        time, vout = window(curve, names[:2], ENABLE_S, ENABLE_S + CASE_S)
        _, vreff = window(curve, [names[0], names[2]], ENABLE_S, ENABLE_S + CASE_S)
        tail = [value for at, value in zip(time, vout) if at >= ENABLE_S + CASE_S - FINAL_S]
        found[load] = {"time": time, "vout": vout, "vreff": vreff, "final": mean(tail)}
    return found


def read_all(folder, config):
    limits = read_limits(config, LIMIT_ROWS)
    data = {"limits": limits, "modes": []}
    for case, label, target in MODES:
        own = "_1v0" if case else ""
        where = case_where(case)
        mode = {"case": case, "label": label, "target": target}
        mode["noise"] = read_curve(run_file(folder, "noise", case, "noise_density.txt"),
                                   ["frequency", "onoise_spectrum"])
        mode["noise_rms_uv"] = read_value(values_file(folder, "noise"), "noise_rms" + own, where)
        mode["psrr"] = read_curve(run_file(folder, "psrr", case, "psrr_vin.txt"), ["frequency", "psrr_db"])
        mode["psrr_100k_db"] = read_value(values_file(folder, "psrr"), "psrr_100k" + own, where)
        mode["startup"] = read_startup(folder, case)
        mode["settle_ms"] = {"10ma": read_value(values_file(folder, "startup"), "startup_fast" + own, where),
                             "100ua": read_value(values_file(folder, "startup"), "startup_fast_light" + own, where)}
        mode["loop"] = []
        for load, load_label in LOOP_LOADS:
            load_case = (("iload", load),) + case
            curve = read_curve(run_file(folder, "loopgain", load_case, "loop_gain.txt"),
                               ["frequency", "loop_db", "loop_phase"])
            row = "phase_margin" + own if own or load != "0" else "phase_margin_no_load"
            margin = read_value(values_file(folder, "loopgain"), row, case_where(load_case))
            mode["loop"].append((load_label, margin, curve))
        mode["loadstep"] = {load: read_curve(run_file(folder, "loadstep", case, f"loadstep_{load}.txt"),
                                             ["time", "v(vout)"])
                            for load in ("100ua", "0ua")}
        mode["trim"] = [read_printed(path / "command.log", TRIM_FIGURES)
                        for path in sample_runs(folder, "trim", case).values()]
        data["modes"].append(mode)

    data["modechange"] = []
    for load, label in MODE_LOADS:
        case = (("iload", load),)
        curve = read_curve(run_file(folder, "modechange", case, "modechange.txt"), ["time", "v(vout)"])
        settle = read_value(values_file(folder, "modechange"), "mode_change_settle", case_where(case))
        data["modechange"].append((label, settle, curve))

    data["trim_codes"] = read_curve(run_file(folder, "model", (), "trim_codes.txt"),
                                    ["code", "vout_model", "vout_transistor"])
    data["model_error_mv"] = read_value(values_file(folder, "model"), "model_agreement", CORNER)
    return data


def runs_named(bench, *cases):
    folders = " and ".join(case_folder(case) for case in cases)
    return f"{bench} testbench, corner {CORNER}, run{'s' if len(cases) > 1 else ''} {folders}"


def draw(data, out):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    plt.rcParams.update({"font.size": 8, "axes.grid": True, "grid.alpha": 0.3, "lines.linewidth": 1.2})
    modes = data["modes"]
    mode_cases = [mode["case"] for mode in modes]
    colours = ["C0", "C1"]

    def figure(rows=1, height=4.0):
        return plt.subplots(rows, 1, figsize=(6.4, height), dpi=100, sharex=True)

    def save(fig, name, source, what="transistors"):
        fig.text(0.01, 0.01, f"{source}, {what}", fontsize=7, color="0.4")
        fig.tight_layout(rect=(0, 0.03, 1, 1))
        source = "generated by scripts/plots.py (make plots)"
        fig.savefig(out / name, dpi=100, metadata={"Software": None, "Source": source})
        plt.close(fig)

    # noise
    fig, axis = figure()
    for mode, colour in zip(modes, colours):
        noise = mode["noise"]
        axis.semilogx(noise["frequency"], [value * 1e9 for value in noise["onoise_spectrum"]], color=colour,
                      label=f"{mode['label']}: {mode['noise_rms_uv']:.1f} uVrms from 10 kHz to 1 MHz")
    axis.axvspan(10e3, 1e6, color="0.5", alpha=0.08)
    axis.set_xlim(5e3, 2e6)
    axis.set_ylim(bottom=0)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("output noise (nV/rtHz)")
    axis.set_title("Output noise density, 10 mA")
    axis.legend(loc="upper right")
    save(fig, "datasheet_noise.png", runs_named("noise", *mode_cases))

    # supply rejection
    fig, axis = figure()
    for mode, colour in zip(modes, colours):
        psrr = mode["psrr"]
        axis.semilogx(psrr["frequency"], psrr["psrr_db"], color=colour,
                      label=f"{mode['label']}: {mode['psrr_100k_db']:.1f} dB at 100 kHz")
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("PSRR from VIN (dB)")
    axis.set_title("Supply rejection from VIN, 10 mA")
    axis.legend(loc="upper right")
    save(fig, "datasheet_psrr.png", runs_named("psrr", *mode_cases))

    # loop gain and phase, a colour for each load and a line style for each mode
    fig, (gain, phase) = figure(2, 5.0)
    for mode, style in zip(modes, ["-", "--"]):
        for (label, margin, curve), colour in zip(mode["loop"], ["C0", "C1", "C2"]):
            gain.semilogx(curve["frequency"], curve["loop_db"], color=colour, linestyle=style,
                          label=f"{label}, {mode['label']}: {margin:.1f} deg margin")
            phase.semilogx(curve["frequency"], curve["loop_phase"], color=colour, linestyle=style)
    gain.axhline(0, color="0.5", linewidth=0.8)
    phase.axhline(-180, color="0.5", linewidth=0.8)
    gain.set_ylabel("loop gain (dB)")
    phase.set_ylabel("phase (deg)")
    phase.set_xlabel("frequency (Hz)")
    gain.set_title("Loop gain and phase")
    gain.legend(loc="lower left", fontsize=7)
    loads = [(("iload", load),) for load, _ in LOOP_LOADS]
    folders = ", ".join(case_folder(case) for case in loads)
    save(fig, "datasheet_loop.png", f"loopgain testbench, corner {CORNER}, runs {folders} and their _mode_1")

    # start-up from EN in both modes, against the final value of each
    limit_ms = data["limits"]["startup_fast"][1]
    fig, (output, error, reference) = figure(3, 6.0)
    for mode, colour in zip(modes, colours):
        for load, label, style in [("10ma", "10 mA", "-"), ("100ua", "0.1 mA", "--")]:
            curve = mode["startup"][load]
            time = [(value - ENABLE_S) * 1e3 for value in curve["time"]]
            name = f"{mode['label']}, {label}"
            output.plot(time, curve["vout"], color=colour, linestyle=style, label=name)
            error.plot(time, [100 * (value / curve["final"] - 1) for value in curve["vout"]], color=colour,
                       linestyle=style)
            reference.plot(time, curve["vreff"], color=colour, linestyle=style, label=name)
    error.axhspan(-100 * SETTLE_BAND, 100 * SETTLE_BAND, color="0.5", alpha=0.15)
    settled = ["shaded: within 1% of the final value, reached after"]
    settled += [f"{mode['settle_ms']['10ma']:.3f} ms at 10 mA and {mode['settle_ms']['100ua']:.3f} ms at 0.1 mA, "
                f"{mode['label']}" for mode in modes]
    error.text(0.98, 0.94, "\n".join(settled), transform=error.transAxes, ha="right", va="top", fontsize=7,
               bbox={"facecolor": "white", "edgecolor": "0.8"})
    error.set_ylim(-4, 4)
    for axis in (output, error, reference):
        axis.axvline(limit_ms, color="C3", linewidth=0.8, linestyle="--")
    output.text(limit_ms, 0.05, f" {limit_ms:g} ms limit", color="C3", fontsize=7)
    output.set_xlim(0, 1.15 * limit_ms)
    output.set_ylabel("VOUT (V)")
    output.set_title("Start-up from EN with the fast charge, first enable, 10 and 0.1 mA")
    output.legend(loc="center right", fontsize=7)
    error.set_ylabel("VOUT from final (%)")
    reference.set_ylabel("VREFF (V)")
    reference.set_xlabel("time from EN (ms)")
    save(fig, "datasheet_startup.png", runs_named("startup", *mode_cases))

    # mode change with EN high, the whole run and each edge
    low, high = data["limits"]["mode_change_low"][0], data["limits"]["mode_change_high"][1]
    fig = plt.figure(figsize=(6.4, 5.0), dpi=100)
    grid = fig.add_gridspec(2, 2)
    whole = fig.add_subplot(grid[0, :])
    edges = [fig.add_subplot(grid[1, 0]), fig.add_subplot(grid[1, 1])]
    whole.axvspan(MODE_EDGES_S[0] * 1e6, MODE_EDGES_S[1] * 1e6, color="0.5", alpha=0.12, label="MODE high, 1.0 V")
    for (label, settle, curve), colour in zip(data["modechange"], colours):
        time = [value * 1e6 for value in curve["time"]]
        whole.plot(time, curve["v(vout)"], color=colour,
                   label=f"{label}: within 1% of the new level in {settle:.2f} us")
        # The points around each edge are drawn in full and clipped by the axis, since the step before it is long.
        for axis, edge in zip(edges, MODE_EDGES_S):
            window(curve, ["time", "v(vout)"], edge + MODE_ZOOM_S[0], edge + MODE_ZOOM_S[1])
            axis.plot([(value - edge) * 1e6 for value in curve["time"]], curve["v(vout)"], color=colour)
    for axis in [whole, *edges]:
        for limit in (low, high):
            axis.axhline(limit, color="C3", linewidth=0.8, linestyle="--")
        axis.set_ylim(low - 0.05, high + 0.04)
        axis.set_ylabel("VOUT (V)")
    whole.set_xlabel("time (us)")
    whole.set_title(f"Output mode changed with EN high, limits {low:g} and {high:g} V")
    whole.legend(loc="lower right", fontsize=7)
    for axis, title in zip(edges, ["MODE rises, 1.2 to 1.0 V", "MODE falls, 1.0 to 1.2 V"]):
        axis.set_xlim(MODE_ZOOM_S[0] * 1e6, MODE_ZOOM_S[1] * 1e6)
        axis.set_xlabel("time from the MODE edge (us)")
        axis.set_title(title)
    loads = [(("iload", load),) for load, _ in MODE_LOADS]
    save(fig, "datasheet_modechange.png", runs_named("modechange", *loads))

    # trimmed output of the mismatch samples, a code for each mode
    fig, (output, codes) = figure(2, 5.0)
    bands = {}
    for mode, row in zip(modes, ["trimmed_output", "trimmed_output_1v0"]):
        minimum, maximum = data["limits"][row]
        band = (round(100 * (minimum / mode["target"] - 1), 3), round(100 * (maximum / mode["target"] - 1), 3))
        bands.setdefault(band, []).append(mode["label"])
    for low, high in bands:
        output.axhspan(low, high, color="0.5", alpha=0.12)
    limits_text = ", ".join(f"{' and '.join(labels)} {low:+g} to {high:+g}%" for (low, high), labels in bands.items())
    for mode, colour, marker in zip(modes, colours, ["o", "s"]):
        centre = [100 * (sample["vout_centre_v"] / modes[0]["target"] - 1) for sample in mode["trim"]]
        trimmed = [100 * (sample["vout_trimmed_v"] / mode["target"] - 1) for sample in mode["trim"]]
        predicted = [100 * (sample["vout_predicted_v"] / mode["target"] - 1) for sample in mode["trim"]]
        worst = max(abs(value) for value in trimmed)
        missed = max(abs(sample["vout_trimmed_v"] - sample["vout_predicted_v"]) for sample in mode["trim"])
        output.plot(centre, trimmed, marker, color=colour, markersize=3, linestyle="none",
                    label=f"{mode['label']}, worst {worst:.3f}%")
        output.plot(centre, predicted, "x", color=colour, markersize=4, linestyle="none",
                    label=f"its prediction, up to {missed * 1e3:.2f} mV off")
        codes.plot(centre, [sample["code"] for sample in mode["trim"]], marker, color=colour, markersize=3,
                   linestyle="none", label=mode["label"])
    output.set_ylabel("trimmed VOUT from target (%)")
    output.set_ylim(-0.8, 1.0)
    output.set_title(f"Trimmed output of {TRIM_SAMPLES} mismatch samples, 27 C, 2.5 V, 1 mA\n"
                     f"limits shaded: {limits_text}")
    output.legend(loc="upper center", fontsize=7, ncol=2)
    codes.set_ylabel("trim code")
    codes.set_yticks(range(0, 16, 2))
    codes.set_xlabel("VOUT at code 8 in 1.2 V mode, from 1.2 V (%)")
    codes.legend(loc="upper right", fontsize=7)
    save(fig, "datasheet_trimmed.png",
         f"trim testbench, corner {CORNER}, runs {case_folder(())}_sample_1 to _{TRIM_SAMPLES} and their _mode_1")

    # load steps in each mode
    fig, axes = figure(2, 5.0)
    for axis, mode, own in zip(axes, modes, ["", "_1v0"]):
        low, high = data["limits"]["load_step_low" + own][0], data["limits"]["load_step_high" + own][1]
        axis.axvspan(HIGH_LOAD_S[0] * 1e6, HIGH_LOAD_S[1] * 1e6, color="0.5", alpha=0.15, label="10 mA")
        for load, label, colour in [("100ua", "from and to 0.1 mA", "C0"), ("0ua", "from and to no load", "C1")]:
            time, vout = window(mode["loadstep"][load], ["time", "v(vout)"], 0, STEP_END_S)
            axis.plot([value * 1e6 for value in time], vout, color=colour, label=label)
        for limit in (low, high):
            axis.axhline(limit, color="C3", linewidth=0.8, linestyle="--")
        axis.set_ylim(low - 0.02, high + 0.02)
        axis.set_ylabel("VOUT (V)")
        axis.set_title(f"{mode['label']}, limits {low:g} and {high:g} V")
    axes[0].legend(loc="upper right", fontsize=7)
    axes[1].set_xlim(0, STEP_END_S * 1e6)
    axes[1].set_xlabel("time (us)")
    fig.suptitle("Load steps to 10 mA and back, 1 us edges", fontsize=9)
    save(fig, "datasheet_loadstep.png", runs_named("loadstep", *mode_cases))

    # output against trim code
    fig, (output, error) = figure(2)
    trim = data["trim_codes"]
    output.plot(trim["code"], trim["vout_transistor"], "o-", color="C0", markersize=3, label="transistors")
    output.plot(trim["code"], trim["vout_model"], "x", color="C1", markersize=5, label="Verilog-A model")
    output.axhline(1.2, color="0.5", linewidth=0.8)
    output.set_ylabel("VOUT (V)")
    output.set_title("Output against trim code, 1 mA, before trim, 1.2 V mode")
    output.legend(loc="upper left")
    error.plot(trim["code"], [1e3 * (model - transistor) for model, transistor in zip(trim["vout_model"], trim["vout_transistor"])],
               "o-", color="C2", markersize=3, label=f"worst {data['model_error_mv']:.3f} mV")
    error.set_ylabel("model - transistors (mV)")
    error.set_xlabel("trim code")
    error.set_xticks(range(16))
    error.legend(loc="upper left")
    save(fig, "datasheet_trim.png", runs_named("model", ()), "transistors and model")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("runs", type=Path, help="folder of one signoff sim --out folder for each bench, named by it")
    parser.add_argument("out", type=Path, help="folder of the pictures")
    parser.add_argument("--config", type=Path, default=Path("signoff/raslo.toml"), help="configuration of the runs")
    arguments = parser.parse_args(argv)
    try:
        data = read_all(arguments.runs, arguments.config)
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
