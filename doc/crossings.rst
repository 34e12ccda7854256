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
loadstep, hold, startup and bgstart, without mismatch samples, with the
bandgap core and the reference filter extracted from their layouts.
``make crossings`` runs ``signoff sim benches/crossings.toml`` with
``--samples 0``, and its rows that name the 1.0 V mode run in that mode too.

Results
-------

The crossings below come from two runs on the design of commit 1b6a25e. The
first, ``make crossings JOBS=4``, ran every testbench in 1.2 V mode and the
noise, regulation and quiescent testbenches in both modes, and was stopped
before its 1.0 V runs of the other testbenches and before the hold testbench,
so that CI could run on an idle machine. Its figures were read from the run
folders (build/crossings/runs), because a stopped run writes no summary.
Then ``signoff sim benches/crossings.toml hold --corner ... --samples 0``
ran the hold testbench in 1.2 V mode, and ``signoff sim
benches/crossings.toml hold psrr loopgain loadstep bgstart --corner ...
--samples 0 --at mode=1`` the others in 1.0 V mode, on a18f67e (only the
model testbench differs from 1b6a25e). The start-up testbench in 1.0 V mode,
and the start-up, VIN ramp and hold testbenches at their cheaper tolerances,
ran later (Start-up, VIN ramp and hold at the cheaper tolerances, below). With ``--at mode=1`` the run also judged the
1.2 V rows on the 1.0 V runs, so it printed load_step_low (1.14 V) and the
stretch row load_step_fast as missed there. Those limits are not the 1.0 V
mode's, whose own rows load_step_low_1v0 and load_step_high_1v0 are met.

In 1.2 V mode every row that the crossings run is met at all ten crossings.
The quiescent current reaches 218.7 uA at ff_hot_low, above the
specification's 200 uA, which it sets at the typical corner only, because
the bias currents are set by rppd resistors and rise with bcs passives. Our
own row quiescent_corners holds it under 250 uA.

==============  =======  ======  ======  ======  ======  ======  ===========
Corner          Noise    PSRR    PM      GM      BG PM   Iq      Regulation
                (uVrms)  100k    (deg)   (dB)    (deg)   (uA)    (V)
                         (dB)
==============  =======  ======  ======  ======  ======  ======  ===========
ss_cold_high    23.1     45.6    91.8    11.6    77.5    151.3   1.1951 to
                                                                 1.2000
ff_hot_low      29.8     46.9    89.3    11.4    68.5    218.7   1.1966 to
                                                                 1.1981
ss_bcs_cold     23.6     48.0    90.5    11.0    66.5    183.5   1.1965 to
                                                                 1.1980
ss_bcs_hot      30.2     46.0    89.6    11.6    71.6    217.6   1.1965 to
                                                                 1.1980
ff_wcs_cold     22.8     46.2    91.6    11.4    70.8    152.4   1.1951 to
                                                                 1.2005
ff_wcs_hot      29.1     44.6    90.7    12.0    76.3    180.8   1.1951 to
                                                                 1.2005
sf_wcs_cold     22.9     46.1    91.7    11.3    66.2    151.9   1.1951 to
                                                                 1.2000
sf_bcs_hot      29.8     46.0    89.6    11.4    81.6    218.0   1.1966 to
                                                                 1.1981
fs_wcs_hot      29.4     44.7    90.8    12.2    68.3    180.2   1.1951 to
                                                                 1.2002
fs_bcs_cold     23.3     47.8    90.4    11.1    78.5    183.9   1.1967 to
                                                                 1.1981
==============  =======  ======  ======  ======  ======  ======  ===========

Noise and PSRR are at 10 mA. PM and GM are the lowest loop phase and gain
margins of 0, 0.1 and 10 mA. Iq is the highest of 2.25 and 2.75 V.
Regulation covers -40, 27 and 85 C, both load ends and both supply ends at
the crossing's trim code.

In 1.0 V mode at the ten crossings the noise was 19.2 to 25.5 uVrms, the
PSRR at 100 kHz 51.8 dB or more (38.6 dB or more at 1 MHz), the VDDD
rejection 71.6 dB or more, the phase margin 88.8 deg or more (ff_hot_low, no
load) and the gain margin 9.53 dB or more (ss_bcs_cold, 0.1 mA). The output
at the trim code held 0.9977 to 1.0026 V over temperature, supply and load,
the 1 us load steps 0.9703 to 1.0422 V, and the VIN ramps rose to 1.0108 V
at most, with the tap at 0.5984 to 0.6045 V. Every one of these rows is met.
The hold testbench read 3.6 to 14.9 mV before the soft start in 1.2 V mode
and 0.3 to 14.0 mV in 1.0 V mode at all ten crossings, at 0 and 0.1 mA.

==============  ========  ========  ========  =========  =========  ========
Corner          Start-up  Highest   Before    Load step  Load step  VIN ramp
                10 mA     start     start     dip        peak       highest
                (ms)      (V)       (mV)      (V)        (V)        (V)
==============  ========  ========  ========  =========  =========  ========
ss_cold_high    0.222     1.2049    8.2       1.1817     1.2326     1.2049
ff_hot_low      0.111     1.1972    13.1      1.1697     1.2287     1.1972
ss_bcs_cold     0.130     1.1969    8.0       1.1763     1.2213     1.1968
ss_bcs_hot      0.105     1.1982    12.2      1.1690     1.2291     1.2003
ff_wcs_cold     0.224     1.2049    9.1       1.1821     1.2318     1.2048
ff_wcs_hot      0.179     1.2099    14.1      1.1784     1.2450     1.2097
sf_wcs_cold     0.195     1.2048    7.9       1.1817     1.2322     1.2048
sf_bcs_hot      0.127     1.1975    14.9      1.1693     1.2291     1.1975
fs_wcs_hot      0.156     1.2094    11.9      1.1780     1.2455     1.2103
fs_bcs_cold     0.156     1.1970    9.5       1.1767     1.2211     1.1969
==============  ========  ========  ========  =========  =========  ========

Start-up is the time from EN to within 1% at 10 mA (0.1 mA gives the same to
within 0.3 us). Highest start is the highest output over every start case of
the startup testbench, at 0, 0.1 and 10 mA, and Before start the largest
output between EN and the rise of ON in the same runs. The load steps run
between 10 mA and 0.1 or 0 mA with 1 us edges. The VIN ramps are 10 us and
1 ms long with EN high, and bgstart read the tap at 0.5984 to 0.6045 V after
them. Every start-up, VIN ramp and load-step transient ran to its end at
every crossing.

Start-up, VIN ramp and hold at the cheaper tolerances
-----------------------------------------------------

The startup testbench now integrates at trtol=3 with a 10 fC charge
tolerance and a 0.5 us step limit, and the bgstart and hold testbenches at
10 fC, which cut the CI time (RASLO design notes, "Start-up testbench in a
third of the time"). ``signoff sim benches/crossings.toml startup bgstart
hold --corner ... --samples 0 -j 8`` ran all three at the ten crossings in
both modes on 768c568, with the decks at those tolerances:

- bgstart ran all twenty runs through. The VIN ramps rose to 1.2103 V at
  most in 1.2 V mode and 1.0108 V in 1.0 V mode (fs_wcs_hot), and the tap
  read 0.5984 to 0.6045 V.
- hold stopped the timestep at fs_wcs_hot, 0.1 mA, and ran the other
  nineteen runs through.
- startup stopped the timestep in six of its twenty runs: ss_bcs_cold,
  sf_wcs_cold and ff_wcs_cold in 1.2 V mode, and ff_wcs_cold, fs_bcs_cold
  and sf_bcs_hot in 1.0 V mode. One of them, ff_wcs_cold in 1.0 V mode,
  named node xdut.xen.enb rather than a unit of the core.

The startup and hold testbenches then became command testbenches that run
the deck once more at its tight set where ngspice stops the timestep
(raslo.transient). On e602da7, ``signoff sim benches/crossings.toml hold
--corner fs_wcs_hot --samples 0`` and ``signoff sim benches/crossings.toml
startup --corner ... --samples 0`` at ss_bcs_cold and at the four other
crossings with a stop ran every run to its end, the seven that had stopped
at the tight set. Together with the fourteen runs of 768c568 that had run
through, the start-up testbench has every row met at all ten crossings in
both modes:

======================  =================  =================
Reading                 1.2 V mode         1.0 V mode
======================  =================  =================
Start-up to 1%, 10 mA   0.106 to 0.224 ms  0.106 to 0.224 ms
Highest start output    1.2099 V           1.0338 V
                        (ff_wcs_hot)       (ss_bcs_hot)
Before the soft start   7.9 to 14.9 mV     7.1 to 14.0 mV
======================  =================  =================

The hold testbench at fs_wcs_hot read 6.0 mV at 0.1 mA at the tight set
(12.0 mV at no load at its own tolerances).

Failures and what became of them
--------------------------------

The psrr testbench's operating point at code 0 failed at ff_wcs_hot in the
first run: gmin and source stepping failed and the transient fallback stopped
with "timestep too small" in unit x85 of the core, so that run has no VDDD
rejection at the trim ends there (its PSRR from VIN, 44.6 dB at 100 kHz, was
read before). The decks of that run were made before the operating points
went straight to gmin stepping (RASLO design notes, "Every operating point
runs gmin stepping"). With it, ``signoff sim benches/crossings.toml psrr
--corner ff_wcs_hot --samples 0`` ran every operating point in both modes:
PSRR 44.6 and 52.8 dB at 100 kHz, VDDD rejection 80.3 dB.

At sf_bcs_hot the regulator used to stay off in every transient, because the
VREFF comparator of enable_shifter held its output near 0.48 V, too little
for its NMOS gain stage against its 0.1 uA load, so the enable wait never
began. The gain stage is four times as wide (16 um), and in the first run
the regulator starts there like everywhere else (0.127 ms at 10 mA, highest
output 1.1975 V).

The startup testbench used to stop with "timestep too small" at fs_bcs_cold
(and, in scratch copies, at ff_hot_low) in an npn13G2 unit of the core, at
disables under load. The start-up testbenches now integrate at first order
with a 1 pA current tolerance (RASLO design notes, "Timestep too small at
bandgap restarts" and "Second-order integration tried again"), and in the
first run every start-up, VIN ramp and load-step transient ran to its end at
all ten crossings in 1.2 V mode.

The 1 ns load-step peak of about 2 V (2.001 to 2.045 V at the crossings)
stays on the list of open items as the slew path.
