Crossings
=========

The sign-off corners pair slow transistors with low supply and fast ones with
high supply, and keep the passives and bipolars on the same side as the
transistors. The specification's ranges also allow the other crossings, so we
run each block's shortest testbench once at ten more corners, outside CI. They
are defined in ``benches/crossings.toml``.

======================  ======  ========  ======  ==========================
Corner                  MOS     VIN       Temp    Passives, npn (VDDD)
======================  ======  ========  ======  ==========================
ss_cold_high            ss      2.75 V    -40 C   wcs (1.32 V)
ff_hot_low              ff      2.25 V    85 C    bcs (1.08 V)
ss_bcs_cold             ss      2.25 V    -40 C   bcs (1.08 V)
ss_bcs_hot              ss      2.25 V    85 C    bcs (1.08 V)
ff_wcs_cold             ff      2.75 V    -40 C   wcs (1.32 V)
ff_wcs_hot              ff      2.75 V    85 C    wcs (1.32 V)
sf_wcs_cold             sf      2.25 V    -40 C   wcs (1.08 V)
sf_bcs_hot              sf      2.75 V    85 C    bcs (1.32 V)
fs_wcs_hot              fs      2.25 V    85 C    wcs (1.08 V)
fs_bcs_cold             fs      2.75 V    -40 C   bcs (1.32 V)
======================  ======  ========  ======  ==========================

The sf and fs corners take slow NMOS with fast PMOS and the reverse, each
against both passive corners, at the supply and temperature ends that load
the weaker device most.

The testbenches are bgloop, loopgain, psrr, noise, regulation, quiescent,
loadstep, hold, startup and bgstart, without mismatch samples, in 1.2 V mode.
``make crossings`` runs ``signoff sim benches/crossings.toml`` with
``--samples 0`` and three jobs. While the drawn reference filter lacks the
ports of the fast-charge path it cannot be extracted, so the run below took
``make crossings CROSSING_FLAGS=--schematic JOBS=3``, with every block from
its schematic. The stall of the extracted core was checked on scratch copies
of the startup testbench (below).

Results
-------

The run of ``make crossings CROSSING_FLAGS=--schematic JOBS=3`` took about
41 minutes. The operating-point and small-signal testbenches ran at every
crossing, in 1.2 V mode and, for the rows that name it, in 1.0 V mode too.
Their rows are met at all ten crossings, except the quiescent current at the
two hot corners with bcs passives (below).

==============  =======  ======  ======  ======  ======  ======  ==========
Corner          Noise    PSRR    PM      GM      BG PM   Iq      Regulation
                (uVrms)  100k    (deg)   (dB)    (deg)   (uA)    (V)
                         (dB)
==============  =======  ======  ======  ======  ======  ======  ==========
ss_cold_high    23.1     45.6    92.0    10.1    77.5    151.2   1.1951 to
                                                                 1.1996
ff_hot_low      29.8     46.9    89.0    9.9     68.5    218.7   1.1969 to
                                                                 1.1983
ss_bcs_cold     23.7     48.0    90.7    9.5     66.5    183.5   1.1966 to
                                                                 1.1983
ss_bcs_hot      30.2     46.0    89.5    10.1    71.6    217.7   1.1966 to
                                                                 1.1983
ff_wcs_cold     22.8     46.2    91.8    9.8     70.8    151.9   1.1951 to
                                                                 1.2002
ff_wcs_hot      29.2     44.7    90.7    10.5    76.3    180.7   1.1951 to
                                                                 1.2002
sf_wcs_cold     23.0     46.1    92.0    9.8     66.2    151.8   1.1950 to
                                                                 1.1997
sf_bcs_hot      29.9     46.0    89.4    9.8     81.6    (off)   1.1967 to
                                                                 1.1984
fs_wcs_hot      29.4     44.7    90.9    10.7    68.3    180.0   1.1950 to
                                                                 1.1998
fs_bcs_cold     23.3     47.8    90.5    9.5     78.5    183.9   1.1968 to
                                                                 1.1983
==============  =======  ======  ======  ======  ======  ======  ==========

Noise and PSRR are the 1.2 V mode's, at 10 mA. PM and GM are the lowest loop
phase and gain margins of 0, 0.1 and 10 mA in both modes. In 1.0 V mode the
noise is 19.2 to 25.5 uVrms and the PSRR 51.8 dB or more. Regulation covers
-40, 27 and 85 C, both load ends and both supply ends at the crossing's trim
code.

The load steps run between 10 mA and 0.1 or 0 mA with 1 us edges, and the hold
testbench reads the largest output from EN until ON rises at 0 and 0.1 mA.

==============  =========  =========  =========  =========  ========
Corner          Dip,       Peak,      Dip,       Peak,      Hold
                1.2 V      1.2 V      1.0 V      1.0 V      (mV)
==============  =========  =========  =========  =========  ========
ss_cold_high    1.1817 V   1.2325 V   0.9812 V   1.0301 V   8.3
ff_hot_low      1.1699 V   1.2287 V   0.9710 V   1.0277 V   13.1
ss_bcs_cold     1.1768 V   1.2217 V   0.9778 V   1.0210 V   8.0
ss_bcs_hot      1.1692 V   1.2292 V   0.9707 V   1.0284 V   12.3
ff_wcs_cold     1.1821 V   1.2317 V   0.9816 V   1.0293 V   9.2
ff_wcs_hot      1.1782 V   1.2446 V   0.9769 V   1.0412 V   14.2
sf_wcs_cold     1.1816 V   1.2321 V   0.9813 V   1.0299 V   7.9
sf_bcs_hot      1.1694 V   1.2291 V   0.9704 V   1.0280 V   never on
fs_wcs_hot      1.1777 V   1.2451 V   0.9768 V   1.0419 V   12.0
fs_bcs_cold     1.1772 V   1.2215 V   0.9779 V   1.0205 V   9.5
==============  =========  =========  =========  =========  ========

The start-up transients ran to their end at eight crossings, with start-up
times of 0.81 to 1.94 ms (ff_wcs_cold) and highest outputs of 1.1967 to
1.2094 V (ff_wcs_hot). bgstart read the tap at 0.5984 to 0.6045 V. Two
crossings failed, as below.

Failures and what became of them
--------------------------------

The first run of the crossings, with seven testbenches and six corners, did
not simulate the quiescent testbench at ss_cold_high and ss_bcs_cold. The
timestep fell to 1.25e-18 s in an npn13G2 unit of the core about 1.1 us into
the 5 us VIN ramp, while EN was low. The ramp now takes 10 us, the fastest VIN
ramp of the startup testbench, at reltol=1e-3 with a 0.25 us step limit, and
our own row quiescent_corners runs that testbench at every corner at 2.25 and
2.75 V. Its current of about 218 uA at the hot corners with bcs passives is
above the typical limit, because the bias currents are set by rppd resistors
and rise with bcs passives. The specification sets that limit at the typical
corner only, and quiescent_corners holds it under 250 uA at every corner.

At sf_bcs_hot the regulator never turns on in any transient. VREFF sits at
15 mV under its hold-down, below the comparator's 30 mV trip, but the VREFF
comparator of enable_shifter holds its output near 0.48 V, so the discharged
flag never rises, the set delay never charges and ON stays low for the whole
400 us of a scratch copy of the first enable (ibias_aux, EN_HV and READY are
all up). The startup testbench then reads VOUT at 2.9 uV, bgstart's peak is
10 mV, the hold testbench finds no rise of ON, and the quiescent current of
137 uA is that of a regulator held off. The testbenches that force the latch
(loopgain, psrr, noise, loadstep, regulation) run normally there. The
comparator's output stage is a slow NMOS against a fast PMOS load at 85 C,
which only this corner combines. The gain stage is now four times as wide
(16 um), and with it ON rises 97 us after EN at sf_bcs_hot, with 15.0 and
8.9 mV at the output before the soft start at 0 and 0.1 mA (``signoff sim
benches/crossings.toml hold --corner sf_bcs_hot --samples 0``, the drawn
filter extracted). The other testbenches were not run again at this
crossing after the change.

The startup testbench stopped with "Timestep too small" at fs_bcs_cold, at
3.51009 ms, in the schematic core's unit xqa1, 0.09 us after EN falls for the
100 us disable at 10 mA. Before the change of the error amplifier's tail
gate, a scratch copy of the startup testbench on the extracted core stopped
at ff_hot_low at 4.21021 ms, in unit x85 of the large side, 0.21 us after EN
falls for the 1 us disable at 10 mA, and ran through at ss_bcs_hot. In both
cases the bandgap is being switched off while VOUT falls through the 120 Ohm
VCO load in about 25 ns. A scratch deck that settles at 10 mA and disables
for 1 us at ff_hot_low shows the bandgap's off clamps taking its mirror gate
to VIN and VBG from 1.04 to 0.56 V in about 12 ns. With the first amplifier
the tail, following VFB down, also kicked the bias line by 1.5 mV in that
window through its gate-drain capacitance. The tail gate filter removed that
kick, and the extracted-core copy with it ran through at ff_hot_low,
ss_cold_high and ss_bcs_cold, but the stall at fs_bcs_cold shows that the kick
was not the cause. The remaining candidate is the collapse of the core itself
within nanoseconds at a disable under load. The same stops then
appeared at the sign-off corners once the fast charge and the modes were in,
and no tolerance or circuit change tried removed them until the start-up
testbenches took first-order integration with a current tolerance of 1 pA
(RASLO design notes, "Timestep too small at bandgap restarts"). The
crossings were not run again with those settings, so whether the start-up
transients now run to their end at fs_bcs_cold is not shown.

The 1 ns load-step peak of about 2 V stays on the list of open items as the
slew path.
