"""Model records at one setting: the output at the 16 trim codes and the noise and supply-rejection spectra.

The model's parameters come from the same block simulations as in the model testbench, at the setting's process,
supply and temperature, so a sweep of temperature takes every parameter at its own temperature.
"""

import math
from pathlib import Path

from model import MODEL, NOISE_BAND, PSRR_AT, TABLES, card, codes, includes, model_dynamic, model_parameters
from raslo import bench, measure

SPECTRUM_LOAD = "10m"
SPECTRUM_SWEEP = "dec 10 10 10meg"


def spectra(setting, parameters):
    """Output noise density and supply gain of the model from 10 Hz to 10 MHz, at 10 mA and code 8."""
    deck = ["RASLO model spectra at 10 mA, code 8",
            *includes(setting, f"{bench.ROOT}/benches/vco_model.sp"),
            f".param iload={SPECTRUM_LOAD}",
            *bench.supplies("{vdd}", ac=True),
            *[f"Vtrim{bit} trim{bit} 0 {{vddd*{(measure.CENTRE >> bit) & 1}}}" for bit in range(4)],
            MODEL, card(parameters),
            "Xvco vout 0 vco_model iload={iload}",
            ".control", *TABLES,
            f"ac {SPECTRUM_SWEEP}",
            "let supply_gain = mag(v(vout)/v(vin))",
            "wrdata supply_gain.txt supply_gain",
            f"noise v(vout) vsup {SPECTRUM_SWEEP}",
            "setplot previous",
            "wrdata output_noise.txt onoise_spectrum",
            ".endc"]
    bench.run(deck, setting["dir"], "spectra")
    folder = Path(setting["dir"])
    gain = measure.table(folder / "supply_gain.txt", ["frequency", "supply_gain"])
    noise = measure.table(folder / "output_noise.txt", ["frequency", "onoise_spectrum"])
    if len(gain["frequency"]) != len(noise["frequency"]) or any(gain["frequency"] != noise["frequency"]):
        raise bench.BenchError("the supply-gain and noise sweeps have different frequencies")
    with (folder / "spectra.csv").open("w") as handle:
        handle.write("frequency_hz,noise_v_rthz,psrr_db\n")
        for frequency, density, supply_gain in zip(gain["frequency"], noise["onoise_spectrum"], gain["supply_gain"]):
            if supply_gain <= 0:
                raise bench.BenchError(f"the supply gain is zero at {frequency:.4g} Hz")
            handle.write(f"{frequency:.6g},{density:.6g},{-20 * math.log10(supply_gain):.4f}\n")
    return measure.rms(noise["frequency"], noise["onoise_spectrum"], *NOISE_BAND), \
        measure.psrr_db(gain["frequency"], gain["supply_gain"], PSRR_AT)


def main():
    setting = bench.environment()
    parameters = model_parameters(setting)
    outputs = codes(setting, "model", MODEL, [card(parameters)])
    with (Path(setting["dir"]) / "codes.csv").open("w") as handle:
        handle.write("code,vout_v\n")
        for code in measure.CODES:
            handle.write(f"{code},{outputs[code]:.6f}\n")
    vn_rms, psrr = spectra(setting, parameters)
    loop = model_dynamic(setting, parameters)

    print(f"vout_min_v = {min(outputs.values()):.6f}")
    print(f"vout_max_v = {max(outputs.values()):.6f}")
    print(f"vout_centre_v = {outputs[measure.CENTRE]:.6f}")
    print(f"trim_step_pct = {measure.trim_step(outputs):.4f}")
    print(f"vn_rms_uv = {1e6 * vn_rms:.3f}")
    print(f"psrr_100k_db = {psrr:.3f}")
    print(f"pm_deg = {loop['pm_deg']:.3f}")


if __name__ == "__main__":
    bench.command(main, "model_records")
