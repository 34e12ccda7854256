"""Trim at 27 C, 2.5 V and 1 mA, then hold the code over supply and load at the corner's temperature."""

from raslo import bench, trim

SUPPLIES = (2.25, 2.5, 2.75)
LOADS = ("0.1m", "10m")


def main():
    setting = bench.environment()
    centre = bench.operating_point(setting, "centre", 2.5, "1m", trim.CENTRE, ("v(vout)",), temperature=27)
    choice = trim.choose(centre["v(vout)"])
    outputs = []
    for supply in SUPPLIES:
        for load in LOADS:
            point = bench.operating_point(setting, f"vin{supply}_load{load}", supply, load, choice.code, ("v(vout)",))
            outputs.append(point["v(vout)"])
    print(f"code = {choice.code}")
    print(f"vout_min_v = {min(outputs):.6f}")
    print(f"vout_max_v = {max(outputs):.6f}")


if __name__ == "__main__":
    bench.command(main, "regulation")
