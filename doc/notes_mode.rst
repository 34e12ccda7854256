Output mode notes
=================

These entries cover the 1.0 V output mode from the MODE pin to the ladder.
Each gives what was seen, its cause and the fix, with the run that showed it.
Block figures come from working decks of one block, with an ideal amplifier
holding VFB at 0.6 V for the ladder and the decoder's output inverter driving
the level shifter. Those decks are not kept in the project.

R_top short
-----------

The short is an sg13_hv_nmos of 200 um by 0.45 um across the 4 kOhm segment
next to VFB, with its gate at VIN. Its Ron adds to the 8 kOhm of the 1.0 V
ratio, so the trim formula takes R_top = 8000 Ohm + Ron in 1.0 V mode. The
three segments read 4000.01 Ohm each at tt. In the working deck of the
ladder, the 1.0 V output at code 8 and R_top read back from both modes agree
with that formula to 0.1 Ohm at tt and ss_hot.

========  =====  =====  ==========  ================  ================
Corner    VIN    Ron    Open leak   VOUT, code 8      VOUT, code 8
                                    1.0 V mode        1.2 V mode
========  =====  =====  ==========  ================  ================
tt        2.5    12.0   1.4 fA      1.000504 V        1.199857 V
ss_cold   2.25   12.9   below 1 fA  1.000458 V        1.199802 V
ss_hot    2.25   20.7   0.44 pA     1.000612 V        1.199529 V
ff_cold   2.75   7.3    below 1 fA  1.000571 V        1.200247 V
ff_hot    2.75   11.7   9.9 pA      1.000726 V        1.200127 V
========  =====  =====  ==========  ================  ================

The 12 Ohm at tt puts the 1.0 V output 0.6 mV above the zero-Ron ratio,
about a fifth of a trim step, and the spread over the corners (7.3 to
20.7 Ohm) is 0.7 mV of output. We kept 200 um. Twice the width would halve
both, but it would double the 0.4 pF of gate that couples the VIN-level
gate drive onto VFB. With 200 um the psrr testbench reads 63.1 dB at
100 kHz and 48.7 dB at 1 MHz in 1.0 V mode at tt, against 50.4 and 34.8 dB
in 1.2 V mode (``signoff sim signoff/raslo.toml psrr --corner tt --at
mode=0,1 --schematic``).

Open ladder switches leak at ff_hot
-----------------------------------

At ff_hot on code 0 the 15 open lv switches carry 1.63 uA in all, with up to
67 mV across them (working deck of the ladder, against a copy with the open
switches removed). That moves the output by +1.30 mV in 1.2 V mode and
+0.87 mV in 1.0 V mode. At code 8 the shift is +0.22 and +0.15 mV, at code 15
nothing, and at tt on code 0 it is 25 uV.

We did not remove it in the circuit. A longer channel leaks more on this kit
(see "Longer ladder switches leaked more" in the design notes). Two switches
of twice the width in series keep Ron at 4.10 Ohm at ss_hot and 1.08 V but
leak the same, 161.5 nA against 163.4 nA at 66.7 mV and ff_hot, because at
these drain voltages the open channel acts as a conductance and the stack
gives no gain. An hv switch would need a level shifter each and several
hundred um more width for the same Ron. The leakage instead follows one law
closely, so the trim procedure and the model can carry it. An open 200 um
switch with V across it draws

    I = I0 (1 - exp(-V / VT)) exp(V / Vd)

with VT = kT/q and, fitted to the 15 open switches on code 0 at each corner:

========  ==========  =======  ==========  ===========
Corner    I0          Vd       G0 = I0/VT  Fit error
========  ==========  =======  ==========  ===========
tt        2.571 nA    0.416 V  99.4 nS     0.42%
ss_cold   1.03 pA     0.518 V  0.051 nS    0.26%
ss_hot    4.058 nA    0.870 V  131.5 nS    0.19%
ff_cold   0.415 nA    0.280 V  20.7 nS     1.29%
ff_hot    160.7 nA    0.471 V  5208 nS     0.29%
========  ==========  =======  ==========  ===========

A single conductance per switch is not enough, because the switches near
the closed one sit at a few mV and the far ones at several VT. The
conductance at ff_hot falls from 4.9 uS at 4.5 mV to 2.45 uS at 67 mV, so
one value taken at mid-ladder misses single switches by up to 37%.

Mode level shifter
------------------

The shifter was run alone, driven by a kit inverter from VDDD with MODE
through 1 kOhm and loaded by the ladder's short, with a 10 us VIN ramp from
1 us and MODE toggled at 20 and 35 us, then VDDD removed at 45 us (working
deck, every corner).

========  ==============================  =======================  ============
Corner    Short during the ramp           Short, steady            VIN current
          (VIN minus short, worst)
========  ==============================  =======================  ============
tt        0.29 V below VIN 1 V, 0 above   closed except with VDDD  78 nA open,
                                          and MODE low             under 1 nA closed
ss_cold   0.40 V below VIN 1 V, 0 above   same                     39 nA open
ss_hot    0.31 V below VIN 1 V, 0 above   same                     41 nA open
ff_cold   0.26 V below VIN 1 V, 0 above   same                     151 nA open
ff_hot    0.23 V below VIN 1 V, 0 above   same                     121 nA open
========  ==============================  =======================  ============

With VDDD absent, with MODE high, and during the ramp with VDDD absent or
with MODE high, the short sits at VIN. It opens only with VDDD present and
MODE low, and closes again when VDDD is lost. The output moves about 0.2 us
after the MODE edge, the time the weak pull-up takes to lift its node.

Mode change with EN high
------------------------

No discharge path for the change from 1.2 to 1.0 V
  The plan gave the divider and bleed (about 85 uA) 0.5 ms to discharge
  210 pF by 0.2 V and called for a one-shot discharge in the shifter. That
  estimate is off by a factor of 1000. The charge is 42 pC, and 85 uA removes
  it in 0.5 us. The modechange testbench toggles MODE at 20 and 220 us with
  1 ns edges through 1 kOhm and finds every change settled within 1% in
  1.3 us at most, with no discharge path
  (``signoff sim signoff/raslo.toml modechange --corner
  tt,ss_cold,ss_hot,ff_cold,ff_hot --schematic``).

  ========  ======  ==========  ==========  ===========  ===========
  Corner    Load    Lowest      Highest     Settled,     Settled,
                                            to 1.0 V     to 1.2 V
  ========  ======  ==========  ==========  ===========  ===========
  tt        0       0.9935 V    1.2035 V    1.03 us      0.77 us
  tt        10 mA   0.9980 V    1.2033 V    0.85 us      0.72 us
  ss_cold   0       0.9828 V    1.2058 V    1.20 us      1.00 us
  ss_cold   10 mA   1.0015 V    1.2058 V    0.97 us      0.88 us
  ss_hot    0       1.0076 V    1.2100 V    1.29 us      0.89 us
  ss_hot    10 mA   1.0059 V    1.2095 V    1.10 us      0.94 us
  ff_cold   0       0.9803 V    1.1997 V    0.82 us      0.70 us
  ff_cold   10 mA   0.9907 V    1.1996 V    0.64 us      0.59 us
  ff_hot    0       0.9968 V    1.2000 V    0.88 us      0.69 us
  ff_hot    10 mA   0.9932 V    1.1990 V    0.75 us      0.61 us
  ========  ======  ==========  ==========  ===========  ===========

  A one-shot of a few hundred Ohm would also have been harmful. It would
  pull a few mA from VOUT for tens of us, which the regulator then supplies,
  and its end would be a load release with a fast edge, the case whose
  1 ns peak is already over 2 V. With no pulse there is nothing to fire on a
  VIN ramp, a VDDD loss or a first enable.

A copy of the tt deck at 0 mA with a 5 ns step limit and trtol=1 read the
same to 1 ns and 0.1 mV (1.028 and 0.776 us, 0.99346 and 1.20349 V).

At the six crossings of benches/crossings.toml the lowest output is
0.9731 V (ss_bcs_cold, 0 mA), the highest 1.2114 V and the longest settling
1.16 us (ff_wcs_hot, 0 mA) (``signoff sim benches/crossings.toml modechange
--corner ss_cold_high,ff_hot_low,ss_bcs_cold,ss_bcs_hot,ff_wcs_cold,ff_wcs_hot
--samples 0 --schematic``). The level shifter's working deck behaves at
those crossings as at the corners, with 39 to 151 nA from VIN while 1.2 V is
requested.

Starting in 1.0 V mode, the same testbench reads 0.9935 to 1.2035 V and
settles within 1.03 us at tt at both loads (``signoff sim
signoff/raslo.toml modechange --corner tt --at mode=1 --schematic``).

First enable in 1.0 V mode
  The startup testbench in 1.0 V mode settles at 1.0019 V under 10 mA and
  1.0022 V under 0.1 mA, in 1.284 ms, with a highest output of 1.0022 V
  (``signoff sim signoff/raslo.toml startup --corner tt --at mode=1
  --schematic``). The 0.19% above the ladder's ratio is the same as in
  1.2 V mode, where this testbench reads 1.2015 V, so it comes from the
  reference and the amplifier and is trimmed out with it. The rows
  function_typical and function_corners print this run as missed, because
  their limits are the 1.2 V mode's.

The MODE pin of frame.sp is a DC source
  The testbench includes frame.sp, whose MODE source is DC. The control
  section gives it a PWL with ``alter @vmode[pwl]``, which takes numbers
  only, and ``$&vddd`` does not reach a deck parameter there. The two levels
  therefore come from two 0 V-load sources in the deck, read after an
  operating point.

Logic
-----

The enable fault no longer applied
  ``git apply --check tests/faults/trim_enable_dropped.patch`` failed after
  the decoder gained its high output, because the patch's context ended at
  ``endmodule``. The patch now carries the new context. On a copy with the
  patch applied, the testbench finds 4096 failures on the RTL and 4096 on
  the netlist, and the reset test 3 failures on each and 46 unknown outputs
  on the netlist (``python3 benches/logic.py`` after ``make logic`` in the copy).
