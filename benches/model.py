"""Verilog-A model against the transistors: parameters from block simulations, then 16 codes, loop, PSRR and noise."""

import json
import math
import os
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from raslo import bench, measure

AGREEMENT_LOAD = "1m"
DYNAMIC_LOAD = "10m"
NOISE_BAND = (1e4, 1e6)
PSRR_AT = 1e5
LOOP_SWEEP = "dec 20 0.1 100meg"
NOISE_SWEEP = f"dec 20 {NOISE_BAND[0]:g} {NOISE_BAND[1]:g}"
LATCH_LIMIT = 1e-8
# The sweep ends at code 8, where it started, and must read the same there.
RETURN_LIMIT = 1e-5
# Codes stepped in time: each held for 20 us, some 40 time constants of the loop at its slowest
# corner, and read at the end of its hold, where it must have moved less than 1 uV in the last 5 us.
DWELL = 20e-6
EDGE = 20e-9
SETTLE_WINDOW = 5e-6
SETTLE_LIMIT = 1e-6

TABLES = ["set wr_vecnames", "set wr_singlescale"]
SELECTS = " ".join(f"sel{index}" for index in range(16))
# Wire loads of the top cell, for the blocks that are simulated without it
WIRES = ["XWgate vgate 0 cparasitic c=60f", "XWfb vfb 0 cparasitic c=40f", "XWreff vreff 0 cparasitic c=30f",
         "XWout vout 0 cparasitic c=200f", "XWbias ibias_ea 0 cparasitic c=40f"]
RUNNING_LOOP = ".nodeset v(vout)=1.2 v(xdut.vreff)=0.6 v(xdut.vfb)=0.6 v(xdut.vfb_amp)=0.6"


def includes(setting, *files):
    return [f'.include "{setting["header"]}"', f'.include "{setting["netlist"]}"'] + [f'.include "{path}"' for path in files]


def centre_code():
    return [f"Vtrim{bit} pin{bit} 0 {{vddd*{(measure.CENTRE >> bit) & 1}}}" for bit in range(4)] + \
           [f"Rtrim{bit} pin{bit} trim{bit} 1k" for bit in range(4)]


# block simulations

def reference(setting):
    """Filtered reference, bias current and reference noise from the bandgap and the filter."""
    deck = ["RASLO reference for the model", *includes(setting),
            "Vsup vsup 0 dc {vdd} ac 1", "Rsup vsup vin 0.5",
            "Venable pin_en 0 {vdd}", "Renable pin_en en_hv 1k",
            "Vhold pin_onb 0 0", "Rhold pin_onb onb 1k",
            "Xbgc vbg vtap va vb 0 bandgap_core",
            "Xbga vin 0 en_hv va vb vbg ibias_ea ibias_aux ready bandgap_amp",
            "Xflt vtap vreff onb vin vin 0 ref_filter",
            "* bias diodes of the error amplifier and the enable shifter, as drawn there",
            "Vbias vin bias_top 0",
            "XMea ibias_ea ibias_ea bias_top bias_top sg13_hv_pmos w=20u l=4u ng=2 as=6p ad=6p ps=24u pd=24u",
            "XMaux ibias_aux ibias_aux vin vin sg13_hv_pmos w=10u l=4u ng=10 as=2.2p ad=1.9p ps=16.4u pd=13.8u",
            "XWtap vtap 0 cparasitic c=30f", "XWreff vreff 0 cparasitic c=30f", "XWbias ibias_ea 0 cparasitic c=40f",
            ".control", *TABLES,
            "op",
            "let vtap_v = v(vtap)", "let vreff_v = v(vreff)", "let ibias_a = i(vbias)",
            "print vtap_v vreff_v ibias_a",
            "ac dec 20 1 100k",
            "let filter_gain = mag(v(vreff)/v(vtap))",
            "wrdata filter.txt filter_gain",
            "noise v(vreff) vsup lin 1 10k 10k",
            "let vn_reff_10k = onoise_spectrum",
            "print vn_reff_10k",
            ".endc"]
    found = bench.values(bench.run(deck, setting["dir"], "reference"))
    vtap, vreff, ibias, noise = bench.wanted(found, "vtap_v", "vreff_v", "ibias_a", "vn_reff_10k")
    filtered = measure.table(Path(setting["dir"]) / "filter.txt", ["frequency", "filter_gain"])
    pole = measure.crossing(filtered["frequency"], filtered["filter_gain"], filtered["filter_gain"][0] / math.sqrt(2))
    if not 0.5 < vreff < 0.7 or not 1e-6 < ibias < 2e-5:
        raise bench.BenchError(f"the reference block is not running (VREFF {vreff:.4g} V, bias {ibias:.3g} A)")
    return {"vtap": vtap, "vreff": vreff, "ibias": ibias, "vn_reff_10k": noise, "ref_pole": pole}


def ladder(setting):
    """Ladder resistors and switch on-resistance at code 8, and the output capacitor and bleed."""
    selects = [f"Rsel{index} {'vddd' if index == measure.CENTRE else '0'} sel{index} 1k" for index in range(16)]
    deck = ["RASLO ladder and output capacitor for the model", *includes(setting),
            "Vlogic vddd 0 {vddd}",
            "Vout vout 0 1.2",
            f"Xlad vout vfb 0 0 {SELECTS} feedback_ladder", *selects,
            "Vcap cap 0 dc 1.2 ac 1",
            "Xcout cap 0 output_cap",
            ".control",
            "op",
            "let ladder_a = -i(vout)", "let vfb_v = v(vfb)", "let top_v = v(xlad.n15)", "let switch_v = v(xlad.n8)",
            "let bleed_a = -i(vcap)",
            "print ladder_a vfb_v top_v switch_v bleed_a",
            "ac lin 1 100k 100k",
            "let cout_f = imag(-i(vcap)) / (2*pi*100e3)",
            "print cout_f",
            ".endc"]
    found = bench.values(bench.run(deck, setting["dir"], "ladder"))
    current, vfb, top, switch, bleed, cout = bench.wanted(found, "ladder_a", "vfb_v", "top_v", "switch_v", "bleed_a", "cout_f")
    if bleed <= 0 or cout <= 0:
        raise bench.BenchError(f"the output capacitor reads {cout:.3g} F with {bleed:.3g} A of bleed")
    return measure.ladder(1.2, vfb, top, switch, current) | {"rbleed": 1.2 / bleed, "cout": cout}


def loop(setting, source, resistors):
    """Offset, output resistance, loop response, supply feedthrough and input noise of the amplifier, pass device and output."""
    selects = [f"Rsel{index} {'vddd' if index == measure.CENTRE else '0'} sel{index} 1k" for index in range(16)]
    deck = ["RASLO regulation loop for the model", *includes(setting, f"{bench.ROOT}/benches/vco_model.sp"),
            f".param iload={AGREEMENT_LOAD}",
            *bench.supplies("{vdd}"),
            f"Vref vreff 0 dc {source['vreff']:.9g} ac 0",
            f"Ibias ibias_ea 0 {source['ibias']:.6g}",
            "Von pin_on 0 {vdd}", "Ron pin_on on 1k",
            "Xea vin 0 vfb_amp vreff vgate vout ibias_ea error_amp",
            "Xpass vin vgate vout on pass_device",
            "Xcout vout 0 output_cap",
            f"Xlad vout vfb 0 0 {SELECTS} feedback_ladder", *selects, *WIRES,
            "Xvco vout 0 vco_model iload={iload}",
            "vinject vfb_amp vfb dc 0 ac 0", "iinject 0 vfb_amp dc 0 ac 0",
            # At ff_cold gmin and source stepping failed without these, and the transient fallback left VOUT at 0.11 V.
            ".nodeset v(vout)=1.2 v(vfb)=0.6 v(vfb_amp)=0.6 v(vgate)={vdd-0.6-50*iload}",
            ".option noopiter",
            ".control", *TABLES,
            "op",
            "let vout_light_v = v(vout)", "let vin_light_v = v(vin)",
            "print vout_light_v vin_light_v",
            f"alterparam iload={DYNAMIC_LOAD}", "reset",
            "op",
            "let vout_heavy_v = v(vout)", "let vin_heavy_v = v(vin)",
            "print vout_heavy_v vin_heavy_v",
            *tian("vfb_amp", "loop_block.txt"),
            "alter iinject acmag=0", "alter vsup acmag=1",
            "ac lin 1 100k 100k",
            "let supply_gain_100k = mag(v(vout)/v(vin))",
            "print supply_gain_100k",
            "alter vsup acmag=0", "alter vref acmag=1",
            f"noise v(vout) vref {NOISE_SWEEP}",
            # A noise sweep leaves its integrated plot current, after the plot of the spectra
            "setplot previous",
            "wrdata amplifier_noise.txt inoise_spectrum",
            ".endc"]
    found = bench.values(bench.settled(bench.run(deck, setting["dir"], "loop"), "loop"))
    light, heavy, supply_gain, vin_light = bench.wanted(found, "vout_light_v", "vout_heavy_v", "supply_gain_100k", "vin_light_v")
    folder = Path(setting["dir"])

    response = measure.table(folder / "loop_block.txt", ["frequency", "loop_re", "loop_im"])
    freq, gain = response["frequency"], response["loop_re"] + 1j * response["loop_im"]
    figures = measure.loop_figures(freq, gain)
    zero, _ = measure.zero_and_pole(figures["dc_gain"], figures["pole_hz"], figures["ugf_hz"], figures["phase_ugf_deg"])
    beta = measure.feedback(measure.CENTRE, resistors["rtop"], resistors["rfix"], resistors["rstep"], resistors["ron"])
    gain_dc = figures["dc_gain"] / beta
    at_100k = complex(measure.at(freq, gain.real, PSRR_AT), measure.at(freq, gain.imag, PSRR_AT))
    feedthrough = supply_gain * abs(1 + at_100k)

    noise = measure.table(folder / "amplifier_noise.txt", ["frequency", "inoise_spectrum"])
    white, flicker = measure.noise_fit(noise["frequency"], noise["inoise_spectrum"])

    def current(vout, load):
        return vout * float(load.rstrip("m")) * 1e-3 / 1.2 + vout / resistors["rbleed"]

    rout = (light - heavy) / (current(heavy, DYNAMIC_LOAD) - current(light, AGREEMENT_LOAD))
    if not rout > 0:
        raise bench.BenchError(f"the loop block's output rises with load ({light:.6f} V at 1 mA, {heavy:.6f} V at 10 mA)")
    offset = measure.offset(light, source["vreff"], beta, gain_dc, feedthrough, vin_light, current(light, AGREEMENT_LOAD), rout)
    return {"offset": offset, "gain_dc": gain_dc, "pole_dominant": figures["pole_hz"], "ugf": figures["ugf_hz"],
            "zero": zero, "supply_gain": feedthrough, "amp_white": white, "amp_flicker": flicker, "rout": rout,
            "pm_block_deg": figures["pm_deg"], "vout_block_v": light}


def tian(node, table):
    """Loop gain by a series voltage and a shunt current injected at `node`, written to `table`."""
    # Plots are numbered on from any reset, so the first run's plot is named by its variable.
    return ["alter vinject acmag=1", f"ac {LOOP_SWEEP}", "set injected = $curplot",
            f"let vb = v({node})", "let ib = -vinject#branch",
            "alter vinject acmag=0", "alter iinject acmag=1", f"ac {LOOP_SWEEP}",
            f"let vc = v({node})", "let ic = -vinject#branch",
            "let loop = (-ic*{$injected}.vb - {$injected}.vb*{$injected}.vb)/({$injected}.vb*{$injected}.vb + vc*{$injected}.ib)",
            "let loop_re = real(loop)", "let loop_im = imag(loop)",
            f"wrdata {table} loop_re loop_im"]


# the model

def card(parameters):
    names = ("vref", "ref_pole", "ref_noise", "rtop", "rfix", "rstep", "ron", "offset", "gain_dc", "pole_dominant",
             "ugf", "zero", "supply_gain", "amp_white", "amp_flicker", "rout", "cout", "rbleed")
    return ".model raslo_model raslo " + " ".join(f"{name}={parameters[name]:.9g}" for name in names)


MODEL = "Ndut vin 0 vout vddd en trim3 trim2 trim1 trim0 raslo_model"
TRANSISTORS = "Xdut vin 0 vout vddd en trim3 trim2 trim1 trim0 0 raslo"


def codes(setting, name, device, extra):
    """VOUT at the 16 codes at 1 mA, from one DC sweep along the Gray path of the trim pins."""
    transistors = device == TRANSISTORS
    deck = [f"RASLO output at the 16 trim codes, {name}",
            *includes(setting, f"{bench.ROOT}/benches/vco_model.sp", *([f"{bench.ROOT}/ip/raslo.sp"] if transistors else [])),
            f".param iload={AGREEMENT_LOAD}",
            *bench.supplies("{vdd}"), *bench.trim_sweep(), device,
            "Xvco vout 0 vco_model iload={iload}", *extra,
            # A code step takes some 300 Newton iterations from the previous code, past the DC sweep's default limit.
            ".option itl2=400",
            ".control", *TABLES,
            "save v(vout)" + (" vlatch#branch" if transistors else ""),
            f"dc vpath 0 {len(bench.GRAY_PATH) - 1} 1",
            "let vout_v = v(vout)",
            "let latch_a = " + ("abs(i(vlatch))" if transistors else "0*v(vout)"),
            f"wrdata codes_{name}.txt vout_v latch_a",
            ".endc"]
    bench.run(deck, setting["dir"], f"codes_{name}")
    readings = measure.table(Path(setting["dir"]) / f"codes_{name}.txt", ["v-sweep", "vout_v", "latch_a"])
    if len(readings["vout_v"]) != len(bench.GRAY_PATH):
        raise bench.BenchError(f"the {name} sweep gave {len(readings['vout_v'])} codes, not {len(bench.GRAY_PATH)}")
    if max(readings["latch_a"]) > LATCH_LIMIT:
        raise bench.BenchError(f"the latch source carries {max(readings['latch_a']):.3g} A in the {name} sweep, "
                               "so the held state is not the circuit's own")
    first, last = readings["vout_v"][0], readings["vout_v"][-1]
    if abs(first - last) > RETURN_LIMIT:
        raise bench.BenchError(f"the {name} sweep reads {first:.6f} V and {last:.6f} V at code 8")
    return {code: float(vout) for code, vout in zip(bench.GRAY_PATH, readings["vout_v"])}


def stepped_codes(setting, extra):
    """VOUT of the transistors at the 16 codes at 1 mA, with the trim pins stepped along the Gray path in time."""
    deck = ["RASLO output at the 16 trim codes stepped in time, transistors",
            *includes(setting, f"{bench.ROOT}/benches/vco_model.sp", f"{bench.ROOT}/ip/raslo.sp"),
            f".param iload={AGREEMENT_LOAD}",
            *bench.supplies("{vdd}"), *bench.trim_steps(DWELL, EDGE), TRANSISTORS,
            "Xvco vout 0 vco_model iload={iload}", *extra,
            ".control", *TABLES,
            "save v(vout) vlatch#branch",
            f"tran 10n {len(bench.GRAY_PATH) * DWELL:.9g} 0 1u",
            "let vout_v = v(vout)",
            "let latch_a = abs(i(vlatch))",
            "wrdata codes_steps.txt vout_v latch_a",
            ".endc"]
    bench.run(deck, setting["dir"], "codes_steps")
    readings = measure.table(Path(setting["dir"]) / "codes_steps.txt", ["time", "vout_v", "latch_a"])
    ends = [(step + 1) * DWELL - EDGE for step in range(len(bench.GRAY_PATH) - 1)] + [len(bench.GRAY_PATH) * DWELL]
    if readings["time"][-1] < ends[-1] * (1 - 1e-9):
        raise bench.BenchError(f"the stepped run stopped at {readings['time'][-1]:.4g} s")
    vout = []
    for step, end in enumerate(ends):
        settled, earlier = np.interp([end, end - SETTLE_WINDOW], readings["time"], readings["vout_v"])
        if abs(settled - earlier) > SETTLE_LIMIT:
            raise bench.BenchError(f"code {bench.GRAY_PATH[step]} moved {1e6 * abs(settled - earlier):.3g} uV "
                                   f"in the last {1e6 * SETTLE_WINDOW:g} us of its hold")
        latch = np.interp(end, readings["time"], readings["latch_a"])
        if latch > LATCH_LIMIT:
            raise bench.BenchError(f"the latch source carries {latch:.3g} A at code {bench.GRAY_PATH[step]}, "
                                   "so the held state is not the circuit's own")
        vout.append(float(settled))
    if abs(vout[0] - vout[-1]) > RETURN_LIMIT:
        raise bench.BenchError(f"the stepped run reads {vout[0]:.6f} V and {vout[-1]:.6f} V at code 8")
    return dict(zip(bench.GRAY_PATH, vout))


def transistor_codes(setting):
    """The stepped run first, plain and then from the running state's design values. At cold corners
    the DC sweep needs gmin stepping at most codes and takes minutes; it stays as the fallback."""
    latch = [f"Vlatch {bench.LATCH} vin 0"]
    running = latch + [bench.RUNNING]
    failures = []
    for attempt in (lambda: stepped_codes(setting, latch), lambda: stepped_codes(setting, running),
                    lambda: codes(setting, "transistors", TRANSISTORS, latch),
                    lambda: codes(setting, "transistors", TRANSISTORS, running)):
        try:
            return attempt()
        except bench.BenchError as error:
            failures.append(str(error))
    raise bench.BenchError("; ".join(failures))


def dynamic(setting, name, device, extra, loop_lines):
    """Phase margin, PSRR at 100 kHz and output noise at 10 mA and code 8."""
    transistors = device.startswith("Xdut")
    deck = [f"RASLO loop, supply rejection and noise at 10 mA, {name}",
            *includes(setting, f"{bench.ROOT}/benches/vco_model.sp", *([f"{bench.ROOT}/ip/raslo.sp"] if transistors else [])),
            f".param iload={DYNAMIC_LOAD}",
            *bench.supplies("{vdd}"), *centre_code(), device,
            "Xvco vout 0 vco_model iload={iload}", *extra,
            ".control", *TABLES,
            "op",
            "let vout_v = v(vout)",
            "let latch_a = " + ("abs(i(vlatch))" if transistors else "0"),
            "print vout_v latch_a",
            *loop_lines,
            "alter vsup acmag=1",
            f"noise v(vout) vsup {NOISE_SWEEP}",
            # A noise sweep leaves its integrated plot current, after the plot of the spectra
            "setplot previous",
            f"wrdata noise_{name}.txt onoise_spectrum inoise_spectrum",
            ".endc"]
    found = bench.values(bench.run(deck, setting["dir"], f"dynamic_{name}"))
    vout, latch = bench.wanted(found, "vout_v", "latch_a")
    if latch > LATCH_LIMIT:
        raise bench.BenchError(f"the latch source carries {latch:.3g} A at 10 mA, so the held state is not the circuit's own")
    folder = Path(setting["dir"])
    response = measure.table(folder / f"loop_{name}.txt", ["frequency", "loop_re", "loop_im"])
    figures = measure.loop_figures(response["frequency"], response["loop_re"] + 1j * response["loop_im"])
    noise = measure.table(folder / f"noise_{name}.txt", ["frequency", "onoise_spectrum", "inoise_spectrum"])
    # With VIN as the noise input, the output over the input-referred noise is the supply-to-output gain.
    if min(noise["inoise_spectrum"]) <= 0:
        raise bench.BenchError(f"the {name} noise run has no input-referred noise")
    supply_gain = noise["onoise_spectrum"] / noise["inoise_spectrum"]
    return {"vout": vout, "pm_deg": figures["pm_deg"], "ugf_hz": figures["ugf_hz"],
            "psrr_100k_db": measure.psrr_db(noise["frequency"], supply_gain, PSRR_AT),
            "vn_rms_uv": 1e6 * measure.rms(noise["frequency"], noise["onoise_spectrum"], *NOISE_BAND)}


def transistor_dynamic(setting):
    device = TRANSISTORS + " loop_break=1"
    extra = [f"Vlatch {bench.LATCH} vin 0", "vinject xdut.vfb_amp xdut.vfb dc 0 ac 0", "iinject 0 xdut.vfb_amp dc 0 ac 0"]
    lines = tian("xdut.vfb_amp", "loop_transistors.txt") + ["alter iinject acmag=0"]
    try:
        return dynamic(setting, "transistors", device, extra, lines)
    except bench.BenchError as first:
        try:
            return dynamic(setting, "transistors", device, extra + [bench.RUNNING, RUNNING_LOOP], lines)
        except bench.BenchError as second:
            raise bench.BenchError(f"{first}; from the running state's design values: {second}") from None


def model_dynamic(setting, parameters):
    # The model's loop runs from its internal error node to its drive node, so the loop gain is read there.
    beta = measure.feedback(measure.CENTRE, parameters["rtop"], parameters["rfix"], parameters["rstep"], parameters["ron"])
    lines = ["alter vsup acmag=1", f"ac {LOOP_SWEEP}",
             f"let loop = {beta:.12g} * v(ndut#drive) / v(ndut#error)",
             "let loop_re = real(loop)", "let loop_im = imag(loop)",
             "wrdata loop_model.txt loop_re loop_im", "alter vsup acmag=0"]
    return dynamic(setting, "model", MODEL, [card(parameters)], lines)


def model_parameters(setting):
    """The model's parameters from the block simulations at the corner, also written to model_parameters.json."""
    source = reference(setting)
    resistors = ladder(setting)
    regulation = loop(setting, source, resistors)
    parameters = {"vref": source["vreff"], "ref_pole": source["ref_pole"],
                  "ref_noise": measure.unfiltered(source["vn_reff_10k"], 1e4, source["ref_pole"]),
                  **resistors, **{name: value for name, value in regulation.items() if not name.endswith(("_deg", "_v"))}}
    corner = {name: os.environ.get(f"SIGNOFF_{name.upper()}") for name in ("corner", "process", "vdd", "temp", "vddd")}
    record = {"corner": corner, "parameters": parameters,
              "blocks": {"vtap_v": source["vtap"], "ibias_a": source["ibias"], "vn_reff_10k": source["vn_reff_10k"],
                         "pm_loop_block_deg": regulation["pm_block_deg"], "vout_loop_block_v": regulation["vout_block_v"]},
              "model": card(parameters)}
    (Path(setting["dir"]) / "model_parameters.json").write_text(json.dumps(record, indent=2) + "\n")
    return parameters


def main():
    setting = bench.environment()
    # The two transistor runs need nothing from the model, so each runs in its own ngspice beside
    # the model's decks. That shortens the bench's wall time and leaves its CPU time as it was.
    with ThreadPoolExecutor(max_workers=2) as pool:
        transistor_codes_run = pool.submit(transistor_codes, setting)
        transistor_dynamic_run = pool.submit(transistor_dynamic, setting)
        parameters = model_parameters(setting)
        model = codes(setting, "model", MODEL, [card(parameters)])
        model_figures = model_dynamic(setting, parameters)
        transistors = transistor_codes_run.result()
        transistor_figures = transistor_dynamic_run.result()
    error, worst = measure.worst_error(model, transistors)
    with (Path(setting["dir"]) / "trim_codes.txt").open("w") as handle:
        handle.write("code vout_model vout_transistor\n")
        for code in measure.CODES:
            handle.write(f"{code} {model[code]:.7f} {transistors[code]:.7f}\n")

    print(f"vout_error_mv = {1e3 * error:.4f}")
    print(f"vout_error_code = {worst}")
    print(f"vout_centre_model_v = {model[measure.CENTRE]:.6f}")
    print(f"vout_centre_transistor_v = {transistors[measure.CENTRE]:.6f}")
    print(f"trim_step_model_pct = {measure.trim_step(model):.4f}")
    print(f"trim_step_transistor_pct = {measure.trim_step(transistors):.4f}")
    for figure in ("pm_deg", "psrr_100k_db", "vn_rms_uv"):
        stem, unit = figure.rsplit("_", 1)
        print(f"{stem}_model_{unit} = {model_figures[figure]:.4f}")
        print(f"{stem}_transistor_{unit} = {transistor_figures[figure]:.4f}")
    print(f"ugf_model_hz = {model_figures['ugf_hz']:.5g}")
    print(f"ugf_transistor_hz = {transistor_figures['ugf_hz']:.5g}")


if __name__ == "__main__":
    bench.command(main, "model")
