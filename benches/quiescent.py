"""Quiescent current at no load: the supply and logic current of the running regulator at the sign-off's corner and mode."""

from raslo import bench, trim

# Supply and logic currents flow into the sources, so the regulator's draw is their negated sum.
PROBES = ("i(vsup)", "i(vlogic)", "v(vout)")


def main():
    setting = bench.environment()
    mode = bench.output_mode()
    # The operating point is the settled state of a start at no load: the fast-charge switch open,
    # the timer and delay at VIN. The latch and delay are held by sources that carry at most 10 nA
    # each, which bounds their share of the reading.
    point = bench.operating_point(setting, "idle", "{vdd}", 0, trim.CENTRE, PROBES, mode=mode)
    print(f"iq_ua = {-(point['i(vsup)'] + point['i(vlogic)']) * 1e6:.4f}")
    print(f"vout_idle_v = {point['v(vout)']:.6f}")


if __name__ == "__main__":
    bench.command(main, "quiescent")
