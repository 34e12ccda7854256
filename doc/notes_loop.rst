Design notes of the regulation loop
===================================

Each entry is a failure met while reworking the regulation loop for the 1.0 V
mode, with its cause and the fix. Figures name the run and corner that showed
them. Scratch decks are copies of the sign-off's own run folders with one
subcircuit swapped, and are not kept in the project.

Error amplifier
---------------

Gain margin of 5.0 dB in 1.0 V mode
  The feedback factor rises from 0.5 to 0.6 in 1.0 V mode and lifts the loop
  gain by 1.6 dB. The light-load ring of the Cc loop (a complex pole pair near
  8 MHz) then left 5.05 dB of gain margin at ff_cold and 0.1 mA, 5.91 dB at no
  load, and 6.46 dB at tt and 0.1 mA (``signoff sim signoff/raslo.toml
  loopgain --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --schematic --at
  iload=0,1e-4,1e-2 --at mode=0,1``). In scratch copies at ff_cold, 0.1 mA
  and 1.0 V mode, a snubber of 16 kOhm with 1.5 pF gave 6.35 dB, 2 pF gave
  7.49 dB and 2.5 pF gave 8.43 dB, but every pF on VGATE raised the 1 us
  release peak at ss_hot (1.2575 V with 2.5 pF against the row's 1.26 V).
  Cc of 32 or 48 pF moved the margin by under 0.3 dB. The lever is the
  cascode XM6, whose gm damps the ring through the folding node: at 40u/1u
  it runs 20 uA in moderate inversion. At 80u/0.5u the margin came to
  10.06 dB with the old snubber, and a smaller snubber of 12 kOhm and 1 pF
  keeps 9.31 dB while it lowers the capacitance on VGATE. XM5 is sized like
  XM6. The worst 1 us release peak fell from 1.2512 to 1.2452 V (ss_hot) and
  the worst dip rose from 1.1573 to 1.1699 V (ff_hot), with the currents
  unchanged.

VOUT moved by +0.11 and -0.08 V before the soft start
  At the first enable, with the pass device still held off, VOUT rose to
  +0.106 V about 6 us after EN and fell to -0.083 V about 40 us after it at
  tt and 0.1 mA, and at no load it reached +0.263 and -0.174 V at ff_hot
  (scratch copy of the startup testbench, first enable only, 300 us). The
  tail of the error amplifier took its gate straight from ibias and turned
  on within a microsecond of EN, while the folding sinks and cascodes wait
  for their gate lines, filtered by 1 MOhm into 9 pF, and conduct only when
  those lines come within about 0.1 V of their final value, some 35 us after
  EN. In between, the 40 uA of the tail filled fold_a, fold_b and the tail
  up to VIN, and fold_b drove the floating VOUT (divider, bleed and load
  against 210 pF) through Cc. When the sinks came on they pulled fold_b down
  from 2.4 V to 0.46 V in about 6 us, which gave the negative swing. The
  tail gate now has its own filter of 2 MOhm of rhigh into about 9 pF of
  PMOS gate to VIN, twice the time constant of the sinks, so the sinks
  conduct first and fold_b rises with the cascode gate to its working point.
  The largest excursion from EN until ON rises is now 15.5 mV (ff_hot, no
  load) over the five corners at 0 and 0.1 mA, and 14.6 mV in 1.0 V mode
  (the new hold testbench, ``signoff sim signoff/raslo.toml hold --corner
  tt,ss_cold,ss_hot,ff_cold,ff_hot --schematic --at mode=0,1``). The filter draws no current,
  and its capacitor to VIN keeps the tail's gate-source voltage steady
  against VIN ripple.

Testbenches
-----------

The enable latch flipped in the scratch start-up
  In the scratch copy of the first enable (the startup testbench's reltol of
  1e-3 and 0.25 us step limit, the first amplifier), ON rose 8 us after EN
  at ss_cold with no load, 16 us after it at ss_cold and 21 us after it at
  ff_cold at 0.1 mA, far short of the 120 us set delay. At ff_cold with no
  load it rose at 130 us, fell 6 us later and rose again at 245 us. With
  a 50 ns step limit and the new amplifier it still rose 16 us after EN at
  tt with no load. In the two cases traced (ss_cold with no load, and a
  23 ns pulse of ON at EN at tt and 0.1 mA) ARMED was low, RESET was low,
  and Q went from 0 to VIN within a single step of 40 to 110 ns. With ARMED
  low the latch holds Q low by itself, and the ss_cold copy with a 10 ns
  step limit kept ON low for its whole 40 us. We read this as the
  integration stepping far past the latch's regeneration time, as met
  before in the quiescent testbench, but it was not proven, and the enable
  latch and the startup testbench are outside this work. READY also pulses
  high for about 0.1 us at EN (tt), while the bandgap's start-up current
  surges through the mirror. The excursion figures above take the last rise
  of ON as the start of the soft start and a 50 ns step limit.

Start-up stalled in an npn13G2 unit at the 1 us disable
  A scratch copy of the startup testbench on the extracted core (the
  reference filter from its schematic, the first error amplifier) stopped
  at 4.21021 ms at ff_hot_low with "Timestep too small", trouble with
  xdut.xbgc.x85, a unit of the large side. That is 0.21 us after EN falls
  for the 1 us disable at 10 mA. With the first amplifier it ran to its
  end at ss_bcs_hot. At that instant ON falls, the
  pass device is held off, and VOUT falls with the 120 Ohm of the VCO load
  across 210 pF, a time constant of 25 ns. VFB and the amplifier's tail
  follow it. The tail PMOS had its gate on ibias, so its gate-drain
  capacitance kicked the ibias line, which is the drain of the bandgap
  amplifier's output mirror, by 1.5 mV within 50 ns, while the off clamps
  took the bandgap's mirror gate to VIN and VBG fell from 1.04 to 0.56 V in
  about 12 ns (scratch deck that settles at 10 mA and disables for 1 us,
  ff_hot_low). With the tail gate filter the ibias line stays still until
  the bandgap turns off, and the same copy with the new amplifier ran to
  its end at ff_hot_low, ss_cold_high and ss_bcs_cold. The stall depends on the step
  sequence, because the first amplifier also ran through when the copy
  stopped at 4.2103 ms instead of 5.43 ms. The run of ``make crossings
  CROSSING_FLAGS=--schematic JOBS=3`` with the new amplifier then stopped
  the same way at fs_bcs_cold, at 3.51009 ms in unit xqa1 of the schematic
  core, 0.09 us after EN falls for the 100 us disable at 10 mA. So the
  kick on the bias line was not the cause. What both stalls share is the
  bandgap's off clamps collapsing the core within about 12 ns while VOUT
  falls through the resistive load. That is not mended.

The regulator never turned on at sf_bcs_hot
  In every transient at sf (2.75 V, 85 C, bcs) ON stayed low (``make
  crossings``). A scratch copy of the first enable at that corner shows
  VREFF at 15 mV, below the 30 mV trip, with EN_HV, READY and ibias_aux
  up, but the VREFF comparator's output in enable_shifter stays at 0.48 V,
  too low for its NMOS gain stage against the 0.1 uA PMOS load, so the
  discharged flag and the set delay never move. It lies outside the loop
  and is not mended.
