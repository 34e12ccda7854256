Crossings
=========

The sign-off corners pair slow transistors with low supply and fast ones with
high supply, and keep the passives and bipolars on the same side as the
transistors. The specification's ranges also allow the other crossings, so we
ran each block's shortest testbench once at six more corners. They are defined
in ``benches/crossings.toml``.

======================  ======  ========  ======  ==========================
Corner                  MOS     VIN       Temp    Passives, npn (VDDD)
======================  ======  ========  ======  ==========================
ss_cold_high            ss      2.75 V    -40 C   wcs (1.32 V)
ff_hot_low              ff      2.25 V    85 C    bcs (1.08 V)
ss_bcs_cold             ss      2.25 V    -40 C   bcs (1.08 V)
ss_bcs_hot              ss      2.25 V    85 C    bcs (1.08 V)
ff_wcs_cold             ff      2.75 V    -40 C   wcs (1.32 V)
ff_wcs_hot              ff      2.75 V    85 C    wcs (1.32 V)
======================  ======  ========  ======  ==========================

The testbenches are bgloop, loopgain, psrr, noise, regulation, quiescent and
loadstep, on the extracted bandgap core and reference filter and the other
blocks from their schematics, without mismatch samples. The command was
``make crossings JOBS=8``, which runs ``signoff sim benches/crossings.toml``
with ``--samples 0`` and took 8 min 32 s on 8 cores. The quiescent testbench
also runs at 2.25 and 2.75 V at each crossing for our own row
quiescent_corners, 150.5 to 218.2 uA.

Results
-------

Every testbench simulated at every crossing, after the quiescent testbench was
mended (below). Each row of the specification is met at the six crossings,
except that the quiescent current is above 200 uA at the two hot corners with
bcs passives. The specification sets that limit at the typical corner only,
where it reads 182.7 uA. Our own 1 us load-step rows are met, and the 1 ns
stretch row misses as it does at the sign-off corners, because the slew path
is not built.

==============  =======  ======  ======  ======  ======  ======  ==========
Corner          Noise    PSRR    PM      BG PM   Iq      VDDD    Regulation
                (uVrms)  100k    (deg)   (deg)   (uA)    rej.    (V)
                         (dB)                            (dB)
==============  =======  ======  ======  ======  ======  ======  ==========
ss_cold_high    25.4     49.2    96.8    77.5    150.9   78.2    1.1951 to
                                                                 1.2001
ff_hot_low      31.6     51.0    93.6    68.5    218.2   72.2    1.1964 to
                                                                 1.1979
ss_bcs_cold     25.3     53.0    95.8    66.4    183.3   68.2    1.1964 to
                                                                 1.1979
ss_bcs_hot      32.2     48.9    94.1    71.6    217.2   68.5    1.1964 to
                                                                 1.1979
ff_wcs_cold     25.1     52.1    96.5    70.8    151.5   81.3    1.1952 to
                                                                 1.2007
ff_wcs_hot      32.0     48.5    94.7    76.3    180.1   80.3    1.1952 to
                                                                 1.2007
==============  =======  ======  ======  ======  ======  ======  ==========

PM is the lowest loop phase margin of 0, 0.1 and 10 mA. The lowest gain margin
was 7.0 dB at ss_bcs_cold with no load. Regulation covers -40, 27 and 85 C,
both load ends and both supply ends at the crossing's trim code.

The load steps run between 10 mA and 0.1 or 0 mA.

==============  =========  =========  =========  =========
Corner          1 us dip   1 us peak  1 ns dip   1 ns peak
==============  =========  =========  =========  =========
ss_cold_high    1.1699 V   1.2373 V   0.930 V    2.112 V
ff_hot_low      1.1572 V   1.2330 V   0.862 V    2.055 V
ss_bcs_cold     1.1654 V   1.2249 V   0.909 V    2.075 V
ss_bcs_hot      1.1559 V   1.2338 V   0.854 V    2.069 V
ff_wcs_cold     1.1709 V   1.2361 V   0.936 V    2.086 V
ff_wcs_hot      1.1648 V   1.2505 V   0.889 V    2.093 V
==============  =========  =========  =========  =========

Failures and what became of them
--------------------------------

The quiescent testbench did not simulate at ss_cold_high and ss_bcs_cold on
the first run of ``make crossings``. The timestep fell to 1.25e-18 s in an
npn13G2 unit of the core about 1.1 us into the 5 us VIN ramp, while EN was
low. The ramp now takes 10 us, the fastest VIN ramp of the startup testbench.
The case is kept by our own row quiescent_corners, which runs the quiescent
testbench at every corner at 2.25 and 2.75 V (ss_cold at 2.75 V is
ss_cold_high with VDDD at 1.08 V).

That row then found two more faults of the testbench, both numerical. At
ff_cold and 2.25 V a single 0.5 us step crossed the READY edge and left the
enable latch at its metastable point, which read 288.1 uA in ``.ci/run``. At
the sign-off reltol of 1e-4 the npn stall came back at ff_hot_low and 2.75 V.
The testbench now has the startup testbench's reltol of 1e-3 with a 0.25 us
step limit, and every case reads its current (Design notes, Testbenches).

The quiescent current of 218.2 uA at ff_hot_low and 217.2 uA at ss_bcs_hot is
above the typical limit, because the bias currents are set by rppd resistors and
rise with bcs passives. We keep it as a figure of the datasheet, and
quiescent_corners holds it under 250 uA at every corner.

The 1 ns peak of 2.05 to 2.11 V stays on the list of open items as the slew
path.
