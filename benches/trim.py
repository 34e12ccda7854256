"""Trim one sample: read VOUT at code 8, apply the production choice, read again."""

from raslo import bench, trim

PROBES = ("v(vout)", "v(xdut.vtap)")


def main():
    setting = bench.environment()
    centre = bench.operating_point(setting, "centre", 2.5, "1m", trim.CENTRE, PROBES, temperature=27)
    choice = trim.choose(centre["v(vout)"])
    trimmed = bench.operating_point(setting, "trimmed", 2.5, "1m", choice.code, PROBES, temperature=27)
    print(f"vout_centre_v = {centre['v(vout)']:.6f}")
    print(f"vtap_v = {centre['v(xdut.vtap)']:.6f}")
    print(f"code = {choice.code}")
    print(f"vout_predicted_v = {choice.predicted:.6f}")
    print(f"vout_trimmed_v = {trimmed['v(vout)']:.6f}")


if __name__ == "__main__":
    bench.command(main, "trim")
