# Two rows of a sign-off configuration, one bound on each side, for the reader of our own rows' limits
[[spec]]
name = "dip"
figure = "bench.vout_min_v"
min = 1.14
unit = "V"

[[spec]]
name = "peak"
figure = "bench.vout_max_v"
max = 1.26
unit = "V"
