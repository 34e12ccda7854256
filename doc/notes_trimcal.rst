Trim prediction in the 1.0 V mode
=================================

The production trim reads VOUT once, at code 8 in 1.2 V mode, and takes a
code for each mode from the ladder formula in ``raslo/trim.py``. In 1.0 V
mode the prediction has to carry the reading over to another divider ratio,
with the R_top segment next to VFB shorted by the hv NMOS. The own row
trim_prediction_1v0 asks for the trimmed 1.0 V output to land within 0.5 mV
of that prediction on each of the 30 mismatch samples at tt.

Each entry gives what was seen, its cause and the fix, with the run that
showed it. The split of each sample's error came from copies of the run
folders' decks (same header, cells and seed, so the same mismatch draws),
with the ladder nodes probed and the resistors' mismatch draws printed.
Those decks are not kept in the project.

Prediction missed by up to 0.98 mV in 1.0 V mode
-------------------------------------------------

``signoff sim signoff/raslo.toml trim --corner tt --at mode=1 --samples 30``
read 0.0053 to 0.9796 mV, 6 of 30 samples above 0.5 mV, the worst at sample
23, the same figures as the clean-clone run. Every sample still trimmed to
0.99854 to 1.0017 V.

We split each sample's error by putting the measured ladder into the
formula one part at a time: the bottom leg between code 8 and the chosen
code (with the leakage of the open switches), the top leg against the
bottom leg as a whole, the shorted segment against the other two, and the
measured Ron of the short. The parts add up to the simulated error, and
the ladder as probed gives each sample's VOUT over VFB to within 0.1 uV of
output. The shift of VFB between the two operating points is at most
2.6 uV of output.

==============================  ========  ========  ========  ========
Part, 30 samples at tt          2 um wide           6 um wide
------------------------------  ------------------  ------------------
\                               Worst     Sigma     Worst     Sigma
==============================  ========  ========  ========  ========
Shorted segment against R1+R2   0.778 mV  0.357 mV  0.250 mV  0.118 mV
R_top against the bottom leg    0.341 mV  0.124 mV  0.111 mV  0.039 mV
Bottom leg and leakage          0.059 mV  0.019 mV  0.041 mV  0.015 mV
Ron of the short (11.8-12.4)    0.019 mV  0.007 mV  0.019 mV  0.006 mV
VFB between the two points      0.003 mV  0.001 mV  0.002 mV  0.001 mV
Total                           0.979 mV  0.389 mV  0.316 mV  0.128 mV
==============================  ========  ========  ========  ========

The 6 um columns come from the run of the fix below, split the same way.

At sample 23 the shorted segment reads 0.55% high against the mean of the
other two, which alone gives -0.72 mV, and R_top reads 0.22% high against
the bottom leg, which gives another -0.23 mV.

The formula itself is not at fault. Without mismatch the same testbench
(``--samples 0``, tt) reads 0.0022 mV in 1.0 V mode and 0 in 1.2 V mode,
with the 6 um ladder below.

Both leading parts are resistor mismatch that the single reading cannot
see. With d1, d2 and d3 the relative errors of the three segments and e
that of the bottom leg, the 1.0 V prediction is off by about

    (2/15) (d3 - (d1 + d2)/2) + 0.1 ((d1 + d2 + d3)/3 - e)

of the output. The reading puts every ratio error down to VREFF. That holds
in 1.2 V mode, but in 1.0 V mode a relative change of R_top over R_bottom
moves the output by 0.4 of its size instead of 0.5. The 2 um by 30.7 um segments have 0.21% sigma
each in the kit's rppd model (1.5%um on the sheet, 0.01 um^1.5 on width
and length), so the first part alone has about 0.35 mV sigma. The Ron of
the short, its mismatch, the leakage law and the formula each stay below
0.06 mV. The leakage that the formula carries at 27 C is 13 uV at code 0.

Note that the kit draws each resistor's mismatch numbers with a mean of 1,
not 0, so every rppd sits one sigma high on average. The three equal
segments share that shift, and the top leg against R_fix gave a mean of
-0.057 mV over the 30 samples.

Fix, the first attempt: wider R_top segments and R_fix
  The three R_top segments are now 6 um by 92.2225 um and R_fix 6 um by
  261.6685 um (4.000 and 11.328 kOhm at tt, as before), three times as wide
  and long, so their mismatch is about a third. R_fix keeps the width of
  the segments, so the contact heads are the same share of both legs across
  the sheet corners. The trim steps, the switches and the formula's
  constants are unchanged. Worked from each sample's printed mismatch draws
  before the run, 4 um would have left 0.48 mV at sample 23 and 6 um
  0.32 mV.

  ``signoff sim signoff/raslo.toml trim --corner tt --at mode=1 --samples
  30``: 0.0017 to 0.3161 mV, worst at sample 23, every sample trimmed to
  0.99872 to 1.0016 V, no miss. In 1.2 V mode (``--at mode=0``) it reads 0
  to 0.0458 mV (0.082 mV before), trimmed to 1.1978 to 1.2024 V, no miss.

  The ladder's capacitance to the substrate grows from about 43 fF to about
  320 fF over the top leg and R_fix (the rppd model's area and perimeter
  terms), some 105 fF of it lumped at VFB instead of 14 fF. Against the 6
  kOhm seen from VFB that is a pole near 250 MHz, far above the loop's
  crossover. The loop benches at tt in both modes are in the next entry.

Loop testbenches with the wider ladder
--------------------------------------

``signoff sim signoff/raslo.toml loopgain psrr noise --corner tt`` with the
6 um ladder, against the same testbenches at tt in the clean-clone run of
the 2 um ladder. Every row is met, and nothing moved by more than 0.5 dB or
0.25 degree.

=================================  ==========  ==========  ==========
Figure, tt                         Limit       2 um        6 um
=================================  ==========  ==========  ==========
Phase margin, 0 / 0.1 / 10 mA      45 deg      90.88 /     90.64 /
                                               92.49 /     92.26 /
                                               93.85       93.62
Same, 1.0 V mode                   45 deg      90.74 /     90.49 /
                                               92.91 /     92.66 /
                                               95.00       94.76
Gain margin, 0 / 0.1 / 10 mA       6 dB        12.43 /     12.33 /
                                               11.56 /     11.53 /
                                               19.10       19.45
Same, 1.0 V mode                   6 dB        11.01 /     10.93 /
                                               10.00 /     10.01 /
                                               15.93       16.42
PSRR at 100 kHz, 1.2 / 1.0 V       25 dB       46.21 /     46.21 /
                                               54.70       54.70
PSRR at 1 MHz, 1.2 / 1.0 V         20 dB       32.33 /     32.31 /
                                               40.84       40.82
VDDD rejection, 1.2 / 1.0 V        60 dB       75.21 /     75.20 /
                                               78.68       78.67
Noise, 10 kHz to 1 MHz, 1.2 / 1.0  80 uVrms    26.72 /     26.71 /
                                               22.56       22.55
Noise at 10 kHz, 1.2 / 1.0 V       120 nV      55.01 /     54.53 /
                                               45.19       44.87
=================================  ==========  ==========  ==========

The noise at 10 kHz fell by about 0.4 nV/rtHz, since the flicker noise of
rppd falls with its area.

The gain margin is lowest at ff_cold, so loopgain ran there too
(``signoff sim signoff/raslo.toml loopgain --corner ff_cold``). The lowest
figures are 9.36 dB in 1.0 V mode at 0.1 mA (9.32 dB with the 2 um ladder in
the clean-clone run) and 10.89 dB in 1.2 V mode (10.86 dB), with phase
margins of 89.99 degrees or more. The other corners were not rerun.

The mode change and the model comparison were rerun at tt as well
(``signoff sim signoff/raslo.toml modechange model --corner tt``). The mode
change reads 0.99839 to 1.2034 V and settles in 0.817 us (0.99791 to
1.2034 V and 0.816 us in the clean-clone run), and the model agrees with
the transistors to 0.0147 mV with a step of 0.398%, as before.
