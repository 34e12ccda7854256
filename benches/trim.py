"""Trim one sample: read VOUT at code 8 in 1.2 V mode, choose the code of the sign-off's mode, read again."""

from raslo import bench, trim

PROBES = ("v(vout)", "v(xdut.vtap)")


def main():
    setting = bench.environment()
    mode = bench.output_mode()
    centre = bench.operating_point(setting, "centre", 2.5, "1m", trim.CENTRE, PROBES, temperature=27)
    choice = trim.choose(centre["v(vout)"], mode=mode)
    trimmed = bench.operating_point(setting, "trimmed", 2.5, "1m", choice.code, PROBES, temperature=27, mode=mode)
    print(f"vout_centre_v = {centre['v(vout)']:.6f}")
    print(f"vtap_v = {centre['v(xdut.vtap)']:.6f}")
    print(f"code = {choice.code}")
    print(f"vout_predicted_v = {choice.predicted:.6f}")
    print(f"residual_predicted_pct = {abs(choice.residual_pct):.4f}")
    print(f"vout_trimmed_v = {trimmed['v(vout)']:.6f}")
    print(f"prediction_error_mv = {abs(trimmed['v(vout)'] - choice.predicted) * 1e3:.4f}")
    # A miss is the product's answer for this part, not a failed simulation, so it is printed and judged by its row.
    print(f"misses = {int(choice.miss)}")
    if choice.miss:
        print(f"trim miss: {choice.target:.1f} V mode, code {choice.code}, predicted {choice.residual_pct:+.3f}%")


if __name__ == "__main__":
    bench.command(main, "trim")
