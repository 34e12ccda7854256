"""Trim at 27 C, 2.5 V and 1 mA in 1.2 V mode, then hold the sign-off's mode and its code over supply and load."""

from raslo import bench, trim

SUPPLIES = (2.25, 2.5, 2.75)
LOADS = (0.1e-3, 10e-3)


def points():
    """Every supply at the light load, then back down at the heavy load, so that the path never jumps."""
    return [(supply, LOADS[0]) for supply in SUPPLIES] + [(supply, LOADS[1]) for supply in reversed(SUPPLIES)]


def main():
    setting = bench.environment()
    mode = bench.output_mode()
    centre = bench.operating_point(setting, "centre", 2.5, "1m", trim.CENTRE, ("v(vout)",), temperature=27)
    choice = trim.choose(centre["v(vout)"], mode=mode)
    outputs = [point["v(vout)"] for point in bench.operating_points(setting, "held", points(), choice.code, ("v(vout)",),
                                                                      mode=mode)]
    print(f"code = {choice.code}")
    print(f"vout_min_v = {min(outputs):.6f}")
    print(f"vout_max_v = {max(outputs):.6f}")


if __name__ == "__main__":
    bench.command(main, "regulation")
