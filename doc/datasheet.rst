RASLO datasheet
===============

RASLO is a linear regulator hard macro on IHP SG13G2 that makes 1.200 V, or
1.000 V with MODE high, at up to 10 mA from a 2.25 to 2.75 V rail for the VCO
of a radio synthesizer.
Its output noise is that of a filtered reference. The 0.6 V bandgap tap
passes through an on-chip RC low-pass of 3 MOhm of rhigh into about 100 pF
(cap_cmim stacked over sg13_hv MOS capacitance, a pole near 500 Hz) before it
reaches the error amplifier, and a divider of gain 2 sets the output. The
divider's lower leg is a 16-step rppd ladder, so a 4-bit production trim
moves the output by about 0.4% a step over -3% to +3% (0.32% a step over
about -2.4% to +2.4% in 1.0 V mode). Every capacitor is on chip and no
external part is needed.

In 1.0 V mode an hv NMOS shorts 4 kOhm of the 12 kOhm upper leg of the
divider, so its gain is 1.667 with VREFF still at 0.6 V. At every start a
second switch ties the filter capacitor straight to the bandgap tap for
about 100 us, so the filter charges with the tap's time constant of about
9 us and not through the 3 MOhm, and the regulator is within 1% of its
output about 0.15 ms after EN.

The macro is a folded-cascode error amplifier driving a PMOS pass device, with
cascode compensation into the folding node and 200 pF of cap_cmim on VOUT.
The bandgap core and the reference filter are drawn and signed off from
their extracted netlists. The other blocks are schematics with estimated
wire loads.

.. image:: datasheet_noise.png
   :width: 48%
.. image:: datasheet_psrr.png
   :width: 48%

The curves are made by ``make plots``, which runs each testbench at tt with
``signoff sim signoff/raslo.toml BENCH --corner tt -j 2 --out
build/plots/BENCH`` and draws both output modes from the same run, on
transistors with the core and the filter extracted, except where a curve
says model. Each picture names its testbench and run folders.

Pins
----

=========== ========= =============== =================================================
Pin         Direction Level           Function
=========== ========= =============== =================================================
VIN         supply    2.25 to 2.75 V  input rail
VSS         ground    0 V             analog and control ground
VOUT        output    1.2 or 1.0 V    regulated supply of the VCO, 0 to 10 mA
VDDD        supply    1.08 to 1.32 V  supply of the trim decoder and ladder switches
EN          input     VDDD CMOS       regulator on when high
TRIM[3:0]   input     VDDD CMOS       trim code, 8 is the centre, higher codes give more
MODE        input     VDDD CMOS       low for 1.200 V, high for 1.000 V
=========== ========= =============== =================================================

EN, TRIM[3:0] and MODE are in the VDDD domain and can be driven straight
from the SoC's core logic. VDDD must be present for the regulator to run,
because the enable input stage is fed from it. MODE is not gated by EN. With
VDDD absent the divider takes the 1.0 V ratio, so a loss of VDDD or a
disable can only lower the output's target.

Operating conditions
--------------------

================================ ============== =========================================
Condition                        Range          Note
================================ ============== =========================================
VIN                              2.25 to 2.75 V
VDDD                             1.08 to 1.32 V
Junction temperature             -40 to 85 C
Load current                     0 to 10 mA     the VCO, 10 pF in parallel
Load current edges               1 us or slower for 10 mA steps (see Load steps)
Capacitance added on VOUT        none           the loop was signed off with 200 pF on chip
                                                and the VCO's 10 pF
TRIM[3:0]                        static         the code of the selected mode (see Integration)
MODE                             any time       may change with EN high (see Mode changes)
================================ ============== =========================================

Electrical characteristics
--------------------------

Min and max are the least and greatest values over the five corners of the
sign-off: tt (2.5 V, 27 C), ss_cold and ss_hot (2.25 V, -40 and 85 C, slow
MOS with worst-case passives and bipolars) and ff_cold and ff_hot (2.75 V,
-40 and 85 C, fast MOS with best-case passives and bipolars). VDDD is 1.2 V
at tt, 1.08 V at the ss corners and 1.32 V at the ff corners. Typ is the tt
value. Every figure comes from ``signoff run signoff/raslo.toml`` in the run
of ``.ci/run`` on a clean clone of 73c23e3, on the transistor netlist with
the bandgap core and the reference filter extracted from their layouts
(source "transistors" below), except the filter pole, which comes from the
drawn cell alone ("layout").

1.2 V mode (MODE low):

.. list-table::
   :header-rows: 1
   :widths: 34 24 8 8 8 8 10

   * - Parameter
     - Conditions
     - Min
     - Typ
     - Max
     - Unit
     - Testbench, source
   * - Output at code 8
     - 10 mA
     - 1.1964 (ff_cold)
     - 1.2013
     - 1.2086 (ss_hot)
     - V
     - startup, transistors
   * - Output at code 8 before trim
     - 27 C, 2.5 V, 1 mA, 30 mismatch samples
     - 1.1863
     - 
     - 1.2286
     - V
     - trim, transistors, tt
   * - Output after trim
     - 27 C, 2.5 V, 1 mA, 30 mismatch samples
     - 1.1978
     - 
     - 1.2024
     - V
     - trim, transistors, tt
   * - Output at the trim code
     - 2.25 to 2.75 V, 0.1 to 10 mA, -40 to 85 C
     - 1.1951 (ss_cold)
     - 1.1997 to 1.2019
     - 1.2019 (tt, 85 C)
     - V
     - regulation, transistors
   * - Output at the trim code, 10 mismatch samples
     - as above, at tt
     - 1.1899
     - 
     - 1.2041
     - V
     - regulation, transistors, tt
   * - Output noise
     - 10 kHz to 1 MHz, 10 mA
     - 23.0 (ff_cold)
     - 26.7
     - 29.7 (ff_hot)
     - uVrms
     - noise, transistors
   * - Output noise density
     - 10 kHz, 10 mA
     - 46.9 (ff_cold)
     - 54.5
     - 66.5 (ff_hot)
     - nV/rtHz
     - noise, transistors
   * - PSRR from VIN
     - 100 kHz, 10 mA
     - 44.4 (ss_hot)
     - 46.2
     - 48.0 (ff_cold)
     - dB
     - psrr, transistors
   * - PSRR from VIN
     - 1 MHz, 10 mA
     - 31.6 (ss_hot)
     - 32.3
     - 33.0 (ff_cold)
     - dB
     - psrr, transistors
   * - Rejection of VDDD ripple
     - 100 kHz, 10 mA, codes 0, 8 and 15
     - 69.9 (ss_cold)
     - 75.2
     - 79.5 (ff_cold)
     - dB
     - psrr, transistors
   * - Loop phase margin
     - 0.1 and 10 mA
     - 91.3 (ff_hot, 0.1 mA)
     - 92.3 to 93.6
     - 94.2 (ss_cold, 10 mA)
     - deg
     - loopgain, transistors
   * - Loop phase margin
     - no load
     - 89.4 (ff_hot)
     - 90.6
     - 91.8 (ss_cold)
     - deg
     - loopgain, transistors
   * - Loop gain margin
     - 0, 0.1 and 10 mA
     - 10.9 (ff_cold, 0.1 mA)
     - 11.5 to 19.5
     - 19.6 (ff_cold, 10 mA)
     - dB
     - loopgain, transistors
   * - Quiescent current
     - no load, VIN and VDDD
     - 150.9 (ss_cold, 2.25 V)
     - 183.1
     - 218.8 (ff_hot, 2.25 V)
     - uA
     - quiescent, transistors
   * - Start-up time
     - EN high to within 1%, 10 mA
     - 0.129 (ff_hot)
     - 0.154
     - 0.192 (ss_cold)
     - ms
     - startup, transistors
   * - Highest output at start-up
     - first enable, disables of 0.3 to 100 us, EN glitches, VDDD drop, VIN interruption, 0 to 10 mA
     - 
     - 1.2019
     - 1.2094 (ss_hot)
     - V
     - startup, transistors
   * - Output before the soft start
     - VIN rising 5 us before EN, EN high until ON rises, 0 and 0.1 mA
     - 
     - 10.2
     - 15.4 (ff_hot)
     - mV
     - hold, transistors
   * - Highest output on a VIN ramp
     - 10 us and 1 ms ramps with EN high, 0.1 mA
     - 
     - 1.2019
     - 1.2105 (ss_hot)
     - V
     - bgstart, transistors
   * - Output with VDDD absent
     - VIN up, VDDD and EN at 0 V
     - 
     - 1.3
     - 1.4 (ff_hot)
     - mV
     - bgstart, transistors
   * - Supply current with VDDD absent
     - VIN up, VDDD and EN at 0 V
     - 
     - 0.9
     - 18 (ff_hot)
     - nA
     - bgstart, transistors
   * - Bandgap tap
     - after a 1 ms VIN ramp
     - 0.5985 (ff_hot)
     - 0.6009
     - 0.6045 (ss_hot)
     - V
     - bgstart, transistors
   * - Bandgap amplifier phase margin
     - fast-charge switch open and closed
     - 67.3 (ss_cold, open)
     - 72.9 and 73.2
     - 80.4 (ff_hot, open)
     - deg
     - bgloop, transistors
   * - Trim step
     - mean of 15 steps, 1 mA
     - 0.3913 (ff_hot)
     - 0.3979
     - 0.4013 (ff_cold)
     - %
     - model, transistors
   * - Reference filter pole
     - drawn cell alone
     - 458.3 (ss_cold)
     - 497.5
     - 689.6 (ff_hot)
     - Hz
     - ref_filter_pole, layout, tt, ss_cold and ff_hot

1.0 V mode (MODE high), from the same run, with limits of the same
percentages of 1.000 V:

.. list-table::
   :header-rows: 1
   :widths: 34 24 8 8 8 8 10

   * - Parameter
     - Conditions
     - Min
     - Typ
     - Max
     - Unit
     - Testbench, source
   * - Output at code 8
     - 10 mA
     - 0.9975 (ff_cold)
     - 1.0017
     - 1.0081 (ss_hot)
     - V
     - startup, transistors
   * - Output after trim
     - 27 C, 2.5 V, 1 mA, 30 mismatch samples
     - 0.9987
     - 
     - 1.0016
     - V
     - trim, transistors, tt
   * - Output at the trim code
     - 2.25 to 2.75 V, 0.1 to 10 mA, -40 to 85 C
     - 0.9970 (tt, -40 C)
     - 0.9970 to 0.9993
     - 1.0024 (ss_cold, 85 C)
     - V
     - regulation, transistors
   * - Output noise
     - 10 kHz to 1 MHz, 10 mA
     - 19.2 (ff_cold)
     - 22.6
     - 25.2 (ss_hot)
     - uVrms
     - noise, transistors
   * - Output noise density
     - 10 kHz, 10 mA
     - 38.6 (ff_cold)
     - 44.9
     - 54.9 (ff_hot)
     - nV/rtHz
     - noise, transistors
   * - PSRR from VIN
     - 100 kHz, 10 mA
     - 50.7 (ss_hot)
     - 54.7
     - 58.2 (ff_cold)
     - dB
     - psrr, transistors
   * - PSRR from VIN
     - 1 MHz, 10 mA
     - 38.0 (ss_hot)
     - 40.8
     - 44.9 (ff_cold)
     - dB
     - psrr, transistors
   * - Loop phase margin
     - 0, 0.1 and 10 mA
     - 88.9 (ff_hot, no load)
     - 90.5 to 94.8
     - 95.5 (ss_cold, 10 mA)
     - deg
     - loopgain, transistors
   * - Loop gain margin
     - 0, 0.1 and 10 mA
     - 9.36 (ff_cold, 0.1 mA)
     - 10.0 to 16.4
     - 17.0 (ff_cold, 10 mA)
     - dB
     - loopgain, transistors
   * - Quiescent current
     - no load, VIN and VDDD
     - 
     - 178.8
     - 
     - uA
     - quiescent, transistors, tt
   * - Start-up time
     - EN high to within 1%, 10 and 0.1 mA
     - 0.129 (ff_hot)
     - 0.154
     - 0.192 (ss_cold)
     - ms
     - startup, transistors
   * - Highest output at start-up
     - every start case, 0 to 10 mA
     - 
     - 1.0177
     - 1.0279 (ss_hot)
     - V
     - startup, transistors
   * - Highest output on a VIN ramp
     - 10 us and 1 ms ramps with EN high, 0.1 mA
     - 
     - 1.0028
     - 1.0113 (ss_hot)
     - V
     - bgstart, transistors
   * - 1 us load steps, lowest and highest
     - between 10 mA and 0.1 or 0 mA
     - 0.9706 (ff_hot)
     - 0.9764 and 1.0297
     - 1.0426 (ss_hot)
     - V
     - loadstep, transistors

.. image:: datasheet_loop.png
   :width: 70%

Model figures
-------------

The Verilog-A model ``model/raslo.va`` has the macro's pins and carries the
trim code (the exact ladder ratio with the switch resistance), the DC output,
the loop (DC gain, dominant pole, unity-gain frequency and zero), the supply
feedthrough, the output noise (white and flicker) and the response to EN and
VDDD. ``make model`` compiles it with OpenVAF into build/model/raslo.osdi.
Its parameters are not fixed: the model testbench (``benches/model.py``)
takes them at each corner from simulations of the blocks (the reference and
its filter, the ladder and output capacitor, and the amplifier with the pass
device), writes them to model_parameters.json in its run folder, and then
runs the model and the transistor regulator at all 16 codes (1 mA, the
corner's supply and temperature) and at 10 mA, code 8. The model is a
design aid: every row of the specification is judged on transistors, and the
model's own rows are the two below.

The table gives both sides at each corner, from the model testbench in
``signoff run signoff/raslo.toml`` (the run of ``.ci/run`` on a clean clone
of 73c23e3). The error is the worst of the 16 codes at 1 mA; the other figures
are at code 8 and 10 mA, the noise integrated from 10 kHz to 1 MHz.

========================== ========= ========= ========= ========= =========
Figure                     tt        ss_cold   ss_hot    ff_cold   ff_hot
========================== ========= ========= ========= ========= =========
Worst output error, mV     0.0147    0.0020    0.0232    0.0012    0.8850
Code of the worst error    0         0         0         15        0
Trim step, model, %        0.3980    0.3976    0.3954    0.4013    0.3962
Trim step, transistors, %  0.3979    0.3977    0.3953    0.4013    0.3913
Phase margin, model, deg   93.65     94.29     94.12     93.01     92.97
Phase margin, trans., deg  93.62     94.24     94.09     92.99     92.96
PSRR 100 kHz, model, dB    46.80     45.85     44.61     48.94     47.76
PSRR 100 kHz, trans., dB   46.21     45.79     44.45     48.04     46.29
Noise, model, uVrms        26.37     22.81     29.03     22.79     29.35
Noise, transistors, uVrms  26.71     23.12     29.48     23.04     29.68
========================== ========= ========= ========= ========= =========

The row model_agreement (at most 3 mV) is met at every corner, worst
0.8850 mV at ff_hot, and model_trim_step (0.3 to 0.5%) by 0.3954 to
0.4013%. At ff_hot the transistors' low codes read up to 0.89 mV above the
model, so their mean step is 0.3913% against the model's 0.3962%. The
model's ladder is the drawn ratio with the switch resistance and leaves out
the open switches' leakage, which at ff_hot raises the output by about
1.3 mV on code 0 in a working deck of the ladder (see Trim procedure).
Whether that accounts for the whole gap was not checked. The
model's phase margin is within 0.05 deg of the transistors', its PSRR at
100 kHz within 1.5 dB (ff_hot, where the model reads higher) and its noise
0.25 to 0.45 uVrms below the transistors'. These figures are in 1.2 V mode
only, because the model has no MODE pin yet.

.. image:: datasheet_trim.png
   :width: 70%

Records from the model
~~~~~~~~~~~~~~~~~~~~~~

``make records`` runs the model, with its parameters taken at each setting,
at 16 codes, and its noise and supply-rejection spectra (10 Hz to 10 MHz,
10 mA, code 8), at tt, ss (2.25 V, slow MOS, wcs passives) and ff (2.75 V,
fast MOS, bcs passives) and at -40, -15, 10, 27, 60 and 85 C. Its command is
``signoff sim benches/records.toml model_records --corner tt,ss,ff --at
temp=-40,-15,10,27,60,85 -j 3 --out build/records/model``, and
``scripts/records_model.py`` writes every run, a failed one too, to
``doc/records_trim.csv`` (the 16 outputs with the figures) and
``doc/records_spectra.csv``. In the record committed in doc/, made on a
clean clone with an empty HOME before the 1.0 V mode and the wider ladder
and not made again since, all 18
runs gave figures and none failed. Over the 16 codes the output spans
1.1604 V (ff, -40 C) to 1.2449 V (ss, 85 C), the mean trim step 0.3956% (ss,
85 C) to 0.4010% (ff, -40 C), the noise from 10 kHz to 1 MHz 22.66 to
29.20 uVrms (highest at ff, 85 C), the PSRR at 100 kHz 49.14 to 53.74 dB and
the phase margin 97.23 to 99.18 deg. These are the model's figures: its
noise reads 1.5 to 4.1 uVrms below the transistors' and its PSRR up to 5 dB
apart (see the table above), so the transistor rows stay the datasheet's
limits.

Load steps
----------

The VCO's current must change with edges of 1 us or slower. With such edges
the output stays within 1.14 to 1.26 V (0.95 to 1.05 V in 1.0 V mode) at every
corner for steps between 10 mA and 0.1 mA and between 10 mA and no load
(loadstep testbench on transistors, in ``signoff run signoff/raslo.toml`` of
the run of ``.ci/run`` on a clean clone of 73c23e3, the source of the table
below).

============================== ============ ================ ================
Step, edge                     Limit        tt               Worst
============================== ============ ================ ================
to 10 mA, 1 us edge (dip)      at least     1.1763 V         1.1698 V ff_hot
                               1.14 V
from 10 mA, 1 us edge (peak)   at most      1.2316 V         1.2457 V ss_hot
                               1.26 V
to 10 mA, 1 ns edge (dip)      none         0.9876 V         0.9598 V ff_hot
from 10 mA, 1 ns edge (peak)   1.5 V,       2.0169 V         2.0375 V ss_cold
                               unmet
1.0 V mode, 1 us edge (dip)    at least     0.9764 V         0.9706 V ff_hot
                               0.95 V
1.0 V mode, 1 us edge (peak)   at most      1.0297 V         1.0426 V ss_hot
                               1.05 V
============================== ============ ================ ================

With 1 ns edges the loop cannot follow and VOUT peaks near 2.04 V (1.83 V in
1.0 V mode) when the VCO turns off, which is above what a 1.2 V VCO may see. A VCO that can switch its
current that fast needs a slower current ramp in its own bias. The record behind
these limits is ``make records`` (the part ``make records-edges``), which
runs the load-step testbench with edges of 1, 10, 30, 100 and 300 ns and 1 us
at tt, ss_cold, ss_hot, ff_cold and ff_hot (``signoff sim
benches/records.toml loadstep_edges --corner tt,ss_cold,ss_hot,ff_cold,ff_hot
--at edge=1n,10n,30n,100n,300n,1u -j 3 --out build/records/edges``) and
writes ``doc/records_edges.csv``, one line a run. The record below was made
for the first release and not made again since, so its 1 ns figures are
lower and higher than the table above:

============ ============================ ============================ ============
Edge         Lowest dip, corner           Highest peak, corner         Holds
============ ============================ ============================ ============
1 ns         0.8622 V ff_hot              2.0992 V ss_cold             no
10 ns        0.8745 V ff_hot              2.0577 V ss_hot              no
30 ns        0.9677 V ss_hot              1.8956 V ss_hot              no
100 ns       1.0611 V ff_hot              1.3658 V ss_hot              no
300 ns       1.1180 V ff_hot              1.2906 V ss_hot              no
1 us         1.1573 V ff_hot              1.2516 V ss_hot              yes
============ ============================ ============================ ============

1 us is the shortest edge of the record that holds 1.14 to 1.26 V at every
corner, so it is the slowest VCO current ramp the datasheet requires; edges
between 300 ns and 1 us were not run. All 30 runs gave figures.

.. image:: datasheet_loadstep.png
   :width: 70%

Mode changes
------------

EN high starts the regulator. The bandgap and its amplifier start first, and
once the enable logic reads the bias ready, the gate of the pass device is
released and VREFF rises, so every start is a soft start and VOUT follows
VREFF without overshoot. As ON rises, a switch ties VREFF to the bandgap tap
for 77 us (ff_hot) to 137 us (ss_cold), so the filter charges with the tap's
time constant of about 9 us, and when the switch opens VREFF is within
0.009% of the tap (ff_hot) and moves by 0.07 to 0.14 mV. VOUT is within 1% of its final
value 0.129 ms (ff_hot) to 0.192 ms (ss_cold) after EN rises at 10 mA, and
0.129 to 0.192 ms in 1.0 V mode (startup testbench in the run of ``.ci/run``
on a clean clone of 73c23e3, the run of every figure in this section). From EN until
ON rises the pass device is held off. With VIN already up when EN rises, the
error amplifier's folding node falls from VIN through the compensation
capacitor and pulls VOUT at no load below VSS, by more than the 50 mV of the
hold row at tt, ss_cold and ff_cold. The hold testbench raises VIN 5 us
before EN and reads within 15.4 mV (ff_hot, no load).

.. image:: datasheet_startup.png
   :width: 70%

In the curves above (``make plots``, tt) VOUT is within 1% of its final value
0.153 ms after EN at 10 mA and at 0.1 mA in both modes, and VREFF reaches the
tap through the switch, which opens about 100 us after ON rises. Each case of
the testbench lasts 0.4 ms, so the curves end there.

EN low turns the pass device off (its gate is pulled to VIN), holds VREFF at
VSS, opens the fast-charge switch and stops the bandgap. VOUT then falls with
the VCO's current and the bleed. After EN falls, the regulator does not
restart until VREFF has been below about 30 mV for about 120 us, even if EN
returns sooner, and every restart is a full soft start with the fast charge.
An EN glitch of 0.05 to 0.3 us that is shorter than the disable delay leaves
ON high and does not close the switch again. A drop of VDDD with EN high
turns the regulator off the same way, and the divider falls back to the
1.0 V ratio. The startup testbench runs each of these cases from a settled
output, with disables of 0.3 us to 100 us and a VIN interruption.

A VIN ramp with EN high (10 us and 1 ms ramps were simulated) also gives a
soft start, with VOUT at most 1.2105 V (ss_hot, bgstart testbench), and at
most 1.0113 V in 1.0 V mode. With VDDD absent the regulator stays
off whatever EN does.

MODE may change with EN high. The R_top short closes or opens within about
0.2 us of the MODE edge, and the loop moves VOUT to the new level within
1.22 us at every corner, at no load and at 10 mA, between 0.9855 V (ff_cold,
no load) and 1.2103 V (ss_hot) on the way (modechange testbench). No discharge path is needed: the divider and the
bleed take the 42 pC of a 0.2 V step from 210 pF in about 0.5 us. The SoC
should write the trim code of the new mode with MODE.

.. image:: datasheet_modechange.png
   :width: 70%

At tt (``make plots``) VOUT reaches its new level within 1% in 0.82 us at no
load and at 10 mA.

Trim procedure
--------------

The trim is set once on the tester. The output is read at code 8 in 1.2 V
mode with 2.5 V on VIN, 1 mA of load and the part at 27 C, and ``python3 -m
raslo.trim READING`` prints a code for each mode with the output it predicts
and the residual. The procedure uses the exact ratio of the drawn ladder
(R_top 12 kOhm, or 8 kOhm plus the 12 Ohm of the R_top short in 1.0 V mode,
R_fix 11.328 kOhm, 16 steps of 96 Ohm, a 3 Ohm switch across the steps
beneath it, and the leakage of the 15 open switches at 27 C). A part whose
predicted residual is beyond 0.5% in either mode is a miss: the procedure
names it and exits with code 1, and the part should be rejected.

The open trim switches are minimum-length lv NMOS devices, which on this kit
leak less than longer ones. At 85 C on fast silicon they carry up to 1.6 uA
in all with up to 67 mV across them on code 0, which raises the output by
about 1.3 mV in 1.2 V mode and 0.9 mV in 1.0 V mode (0.2 mV on code 8,
nothing on code 15). At 27 C it is 25 uV. The trim procedure carries the
27 C figure, and the shift at hot fast corners is part of the regulation
figures below. The 1.0 V code is not the 1.2 V code: a step moves the
output by 0.40% in 1.2 V mode and 0.32% in 1.0 V mode. Over the 30
mismatch samples of the trim testbench (tt, ``signoff run signoff/raslo.toml``
in the run of ``.ci/run`` on a clean clone of 73c23e3) its prediction was
within 0.0458 mV of the simulated output at the chosen code in 1.2 V mode
and within 0.3161 mV in 1.0 V mode. The 1.0 V prediction carries the mismatch
of the shorted segment against the rest of the ladder, which the reading in
1.2 V mode cannot see, so R_top and R_fix are 6 um wide rppd. Both codes are then held in the SoC's own
non-volatile storage, and TRIM[3:0] carries the code of the mode that MODE
selects.

Over the 30 mismatch samples of the trim testbench (tt, same run), the
output at code 8 spread from 1.1863 to 1.2286 V, and every sample trimmed to
within 2.43 mV (0.20%) of 1.200 V, and to within 1.6 mV (0.16%) of 1.000 V in
1.0 V mode, against the specification's 0.5%. No sample missed in either
mode. Held at its code over 2.25 to 2.75 V, 0.1 to 10 mA and -40 to 85 C, the
worst of 10 samples read 1.1899 to 1.2041 V.

.. image:: datasheet_trimmed.png
   :width: 70%

The picture above (``make plots``, tt) gives each sample's trimmed output and
its code in both modes against the code-8 reading.

Integration
-----------

VCO load
  The loop was signed off with the VCO modelled as 10 pF in parallel with a
  conductance that draws the load current at 1.2 V, from 0 to 10 mA. A VCO
  with more capacitance on its supply pin adds to the 200 pF on chip and
  lowers the output pole, so more than 10 pF must be checked with the
  loop-gain testbench first.

Decoupling
  No external capacitor is needed or wanted on VOUT. VIN should be a clean
  analog rail. Its ripple is rejected by 44.4 dB or more at 100 kHz and
  31.6 dB or more at 1 MHz over the five corners in 1.2 V mode, and by
  50.7 dB and 38.0 dB or more in 1.0 V mode (psrr testbench, 10 mA, in the
  run of ``.ci/run`` on a clean clone of 73c23e3). The testbenches feed VIN
  through 0.5 Ohm.

VDDD domain
  EN, MODE and TRIM[3:0] are CMOS inputs of the VDDD domain. TRIM[3:0] switches
  the ladder directly, so VDDD ripple reaches VOUT through the switch
  resistance. Set the trim while EN is low, and write the code of the new
  mode together with MODE when the mode changes with EN high. A change of TRIM[3:0] with EN high is not characterised:
  the model testbench steps the transistors' code one pin at a time with
  20 ns edges at 1 mA, but reads only the settled output at the end of each
  20 us hold, and no row measures the output between codes. A jump across
  the range moves the DC output by 5.9 to 6.0% (code 0 to 15, 1 mA, model
  testbench on transistors at the five corners, same run).

Routing
  VOUT should leave the macro on a wide strap to the VCO, and the VCO's
  ground should return to VSS. No VIN or digital wiring should cross the
  reference filter.

Trim decoder
------------

TRIM[3:0], EN and MODE reach a one-hot decoder of the kit's standard cells
(``rtl/trim_decoder.sv``, synthesised by Yosys) in the VDDD domain, which
drives the 16 ladder switches and HIGH, the request for 1.2 V. With EN low
every switch select is low. HIGH is not MODE, whatever EN is.

Its self-checking testbench (``benches/logic.py``, Icarus) drives every
combination of EN, MODE and TRIM[3:0] and compares the 16 selects and HIGH
with a reference model of the decoder, on the RTL and on the synthesised netlist with the
kit's cell models. The reset test starts with EN low and TRIM unknown, then
applies known inputs and fails on any unknown output. In ``signoff run signoff/raslo.toml`` both
benches reported no failure in the run of ``.ci/run`` on a clean clone of
73c23e3: 8192 checks on the RTL and 8192 on the netlist (logic_bench, 0
failures), and 29 checks of the reset test on each, with no unknown output
(logic_reset).

The decoder also goes through the kit's stock OpenROAD flow
(``benches/flow.py``, ``make flow``) with a constraint file of our own: the
inputs are timed against a virtual clock of 10 ns, 4 ns of input delay and
2 ns of output delay, 0.35 pF on each select and a 5% derate, at the kit's
slow (1.08 V, 125 C) and fast (1.32 V, -40 C) libraries. In the same run the
worst setup slack was 2.3152 ns (slow corner; 3.2615 ns at the fast corner)
and the worst hold slack 0.2958 ns (the flow's final report over both
corners; our own timing script read 0.6599 ns slow and 0.2974 ns fast), with
0 violations after detailed routing.
The flow's layout is not part of the macro's drawn core; it shows that the
decoder closes in the kit's cells.

Drawn core
----------

The bandgap core (8277.7 um2, 150.0 by 55.2 um) and the reference filter
(31127 um2, 224.1 by 138.9 um) are drawn from the kit's PCells and pass the
kit's DRC and LVS with Magic and Netgen at tt, ss_cold and ff_hot
(``signoff run signoff/bandgap_core.toml`` and ``signoff/ref_filter.toml``).
The npn pair of the core is one common-centroid array of 14 by 8 units in a
ring of dummies, and the filter's MIM plates lie over the hv NMOS rows.

.. image:: bandgap_core_layout.png
   :width: 48%
.. image:: ref_filter_layout.png
   :width: 48%
