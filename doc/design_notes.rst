Design notes
============

Each entry is a failure met while designing, with its cause and the fix.
Figures name the run and corner that showed them. Block figures came from
working decks of one block with stand-ins for its neighbours, run while the
block was designed. Those decks are not kept in the project, and their
figures are not repeated by any testbench here unless the entry says so.

Bandgap
-------

The flat-slope output of npn13G2 is near 1.04 V, not 1.2 V
  With Vbe at 0.65 V and 4.5 uA a branch, the output whose temperature
  slope is zero at 27 C sits at 1.043 V for this kit's npn13G2. We set
  R1/R3 = 7.15 for that slope and take 0.575 of VBG as the tap, so VTAP is
  still 0.600 V. The tap moves 0.7 mV from -40 to 85 C at tt (working
  deck of the core and amplifier alone, five temperatures).

Amplifier offset of 1.4 mV sigma
  The first NMOS mirror loads were 2 um by 8 um, with too much gm and too
  little area, and gave about 1.3% of VBG. Loads of 8 um by 40 um and an
  800 um2 input pair bring it to 0.205 mV sigma (working deck, 30 seeds of
  the MOS mismatch models alone, loop closed, tt). The bgoffset testbench
  uses three times this sigma.

Input pair out of saturation at 85 C
  With the wells on the common source and VA at only 0.56 V at 85 C, the
  pair had 0.13 V across it and VTAP moved 1.2% over VIN. The bandgap
  amplifier's wells now sit on VIN, which lifts the tail. This pair does
  not face VREFF, so the PSRR rule of the error amplifier does not apply.

Bandgap loop at 39.5 degrees at ss_cold
  Loads of 8 um by 80 um put a mirror pole near 300 kHz. Halving their
  length and 5 pF on the first stage give 67.3 degrees or more at every
  corner (bgloop in ``signoff run signoff/raslo.toml``).

False operating point at VBG = 0.69 V
  In one mismatch seed the first start-up detector, a 4 um by 2 um NMOS,
  released at 0.61 V, below the level where both npn sides conduct. The
  start-up is now an NMOS from the mirror gate line to VBG with its gate
  two Vgs up, so it feeds VBG until about 0.8 V at every corner and fades
  out smoothly.

Operating point failed in 4 of 30 supply and corner cases
  The sharp on and off of the first start-up switch defeated gmin and
  source stepping, and the transient fallback left VTAP near 0.48 V. The
  smooth start-up above converged in 30 of 30 cases (working deck of the
  core and amplifier, tt, ss_cold and ff_hot, VIN 2.25 to 2.75 V).

Transient stalled in the npn13G2 model
  Whole-regulator start-up runs stopped with "timestep too small", always
  reported in the same npn13G2 instance, at bandgap restarts and at edges
  of the enable latch. The standalone bandgap never stalled, at any
  corner, with the same enable pulses and VIN dips. Self-heating is now off
  on every npn (under 1 uW a unit, a few mK), which removed a NaN warning
  of the thermal network but not the stalls. Gear and trapezoidal
  integration, a larger gmin, rshunt, itl4 and a 100 pA abstol each moved
  the stall to another corner or edge, and trapezoidal integration rang
  from step to step on EN_HV. The start-up testbench now runs with
  reltol=1e-3 and a 0.25 us maximum step, which passes at all five
  corners (``signoff run signoff/raslo.toml``). The output at code 8 at
  ff_cold came to 1.194406 V in working copies of that deck at both
  tolerances, so the looser tolerance does not move the reading. The
  testbench also has fewer restarts at 0.1 mA, where it keeps the first
  enable and the 100 us disable.

Untrimmed spread at its budget
  The 8 against 64 pair gave 0.87% sigma from the npn alone, not the 0.7%
  of the plan, and VTAP spread by 0.90% sigma in all (working deck, 30
  seeds with every mismatch model, tt). In the whole regulator the 30
  samples of the trim testbench give VOUT at code 8 from 1.1731 to
  1.2174 V, a sigma of 0.80%, which is the budget itself, and every sample
  trims to within 0.21% (``signoff run signoff/raslo.toml``, tt). A 16
  against 128 pair would bring the npn part to about 0.55%.


Tap moved 1.1 mV when the resistors were split
  The drawing joins equal straight rppd segments in metal, so the schematic
  now has the same segments (R1 and R2 are seven segments each). Each extra
  segment brings two contact heads, which raise R1 against R3 by about 0.2%,
  and VTAP rose from 0.59973 V to 0.60085 V at tt (bandgap_core_vtap in
  ``signoff sim signoff/bandgap_core.toml`` on the old and the segmented
  schematic). We kept it, because the zero-slope point moves by under 0.2 mV
  at the tap and the trim takes out the offset.

Extracted npn units stalled the VIN ramp at ff_hot
  Magic writes each npn13G2 with we and le only, so the extracted units came
  back with the kit's default self-heating. The 40 dummies of the array sit
  at exactly zero bias, where the thermal network takes a NaN, and bgstart
  stopped with "timestep too small" 20 us into the run at ff_hot. The same
  netlist without the dummies, or with self-heating off, passed. The
  regulator now runs on Magic's netlist with selft=0 set on every unit by
  ``scripts/npn_isothermal.py`` (signoff's extracted key). A unit dissipates
  under 1 uW, a few mK of self-heating.

Stalls at bandgap edges in bgstart and quiescent
  With the segmented core, quiescent stalled at tt and bgstart at ff_cold in
  an npn13G2 unit, the same stall that the startup testbench met before.
  Both testbenches now run at reltol=1e-3, which moved their readings by
  under 0.1 mV at the corners where both tolerances ran.

DRC of the drawn core
  A single Via1 in a Metal1 to Metal3 stack is under the Metal2 minimum
  area (M2.d), so every such stack has 2 by 2 vias. The substrate-tie strips
  keep 0.6 um from the npn ring (pSD.b), and resistor segments of unequal
  length need a 1.82 um pitch to clear the salicide and EXTBlock rules.

Filter, error amplifier and pass device
---------------------------------------

Extracted filter pole 2 to 3% low
  The kit's Magic rules count the MOS gate area again as poly capacitance to
  the substrate, about 2.2 pF on VREFF on top of what the MOS model carries.
  A variant of the drawing without the MIM plates still extracted 2.27 pF
  from VREFF to VSS. The pole came to 497.5 Hz at tt against 508.9 Hz on the
  schematic, and 458.4 Hz against 472.5 Hz at ss_cold (ref_filter_pole in
  ``signoff sim signoff/ref_filter.toml``). We left it, because a lower pole
  is on the safe side for noise and the start-up still settles in 1.40 ms
  at ss_cold.

Junction areas given in square microns read as square metres
  Areas written as 0.34u are 0.34e-6 m2 to ngspice, so the filter showed
  355 pF and 632 pA of leakage. Areas are now given with the p suffix
  (0.34p is 0.34 um2).

The hv NMOS gate at 0.6 V is not in depletion
  It sits near threshold and gives 3.1 fF/um2 at tt (1.8 at ss_cold, 3.6
  at ff_hot), not the 1.0 to 1.5 fF/um2 of the plan. The stacked filter
  needs about 22,000 um2, and its pole moves from 480 Hz (ss_cold) to
  730 Hz (ff_hot) (working deck of the filter alone).

Loop unstable at no load
  With 20 pF of cascode compensation and no bleed, two poles near 3 MHz
  left -16 degrees of phase margin at no load (working deck of the loop
  with stand-ins, tt). The compensation is now 40 pF, and output_cap
  carries a 25 uA bleed. The whole regulator has 93.8 degrees or more at
  no load (loopgain in ``signoff run signoff/raslo.toml``).

Compensation path rang at light load
  VGATE, the pass device, VOUT, the compensation capacitor and the folding
  node form a loop that left only 2 to 4 dB of gain margin at light load.
  The cascode runs 5 to 10 uA at W/L = 40, and 2.2 kOhm in series with
  5.4 pF from VGATE to VIN damps it. The gain margin is now 9.8 dB or more
  (working deck of the loop with stand-ins, all corners).

Cascode bias noise reached the output
  Noise on the cascode gate bias moves the folding node, which drives VOUT
  through the compensation capacitor. The bias made 65% of the output noise
  (43 uVrms). Each NMOS bias line now has 1 MOhm of rhigh and about 9 pF of
  MOS capacitance, and the amplifier with its filter gives 27 uVrms
  (working deck, tt). The whole regulator gives 29.8 uVrms at tt (noise in
  ``signoff run signoff/raslo.toml``).

Folding nodes near triode
  A 39 kOhm bias resistor left the folding nodes at 0.34 V. At 150 kOhm
  they sit at 0.40 to 0.49 V.

Whole regulator
---------------

VOUT ran up to VIN when ON rose with the bias still settling
  READY rises within a microsecond of EN_HV, while the bandgap is still
  in its start-up state and the error amplifier's filtered NMOS bias is
  still settling. ON then rose about 5 us later, and at 0.1 mA the
  amplifier pulled VGATE low about 45 us after that, so VOUT reached
  2.25 V at ss_hot on the first enable and 2.28 V at ss_cold after the
  100 us disable (``signoff sim signoff/raslo.toml startup`` at both slow
  corners). The enable latch
  now sets only after VREFF has read low for about 120 us (0.1 uA into
  10 pF). With that delay the peak at tt, ss_cold and ss_hot is the
  settled output, and the start-up time grows by about 0.1 ms.

Metastable enable latch in DC
  The enable latch makes the regulator bistable in DC. Gmin stepping found
  the latch's metastable point, with VREFF at the 29 mV trip of the sense
  comparator and VOUT at zero (loopgain at no load, tt). Source stepping
  and ngspice's transient operating point did not converge, and nodesets
  did not help, because gmin stepping drops them. Nodesets on every net
  from a solved point worked without mismatch but not with the mismatch
  models. Every operating-point testbench now has a 0 V source from the
  latch output to VIN. In the running state the latch holds that node at
  VIN by itself, so the source carries only leakage, and each testbench
  prints that current (latch_source_na, or a 10 nA check in the trim and
  regulation commands) to show that the state is the circuit's own.

Global gmin of 10 pS broke operating points
  Raising gmin to 1e-11 let one start-up transient pass, but operating
  points then landed in the off state at two corners and one mismatch
  sample gave a singular matrix (``signoff run signoff/raslo.toml``).
  Gmin stays at its default, and every simulation uses gear integration,
  reltol=1e-4 and a 100 pA abstol. Without that abstol the loop-gain
  operating point at ff_cold and 10 mA failed.

Feedback ladder, decoder and enable
-----------------------------------

Sense comparator tripped at 86 to 90 mV
  The VREFF sense pair was loaded by an NMOS mirror whose diode sat at
  0.64 V, which left the ground-side PMOS about 15 mV of drain-source
  voltage, so it ran in triode and the trip moved far above 30 mV. The
  ground-side drain now goes straight to VSS, and the sense side is
  compared against an NMOS sink that carries half the tail current. The
  static trip is now 28.8 mV at tt (working deck, DC sweep of the
  comparator alone).

EN_HV followed a fast VIN ramp with VDDD absent
  With VDDD at 0 V and a 10 us VIN ramp, en_hv rose to 0.91 V (working
  deck of the shifter with stand-ins), because
  the weak 40 um long pull-up could not follow the ramp. A 16 um2 hv PMOS
  capacitor from the pull-up node to VIN now holds the node with VIN.
  It costs 0.1 to 0.3 us of disable delay.

Longer ladder switches leaked more
  The plan asked for a channel longer than the minimum to cut the leakage
  of the open switches at ff_hot. On this kit the lv NMOS shows a strong
  reverse short-channel effect, and the off current at ff_hot rises from
  0.84 nA/um at L = 0.13 um to 9.4 nA/um at L = 1 um. We kept
  L = 0.13 um. The leakage still moves VOUT by 0.10% at code 0 and
  0.018% at code 8 at ff_hot (working deck of the ladder), above the plan's 0.05% target at codes 0
  to 4. The trim procedure reads VOUT at the part's own code, so this
  stays inside the accuracy budget, but the target itself is not met.

Ladder ratio moved with the resistor corner
  With 4 um wide steps the contacts made up 17 Ohm of each 96 Ohm step,
  and contact resistance does not follow the rppd sheet corner or
  temperature, so code 0 moved by 2.2 mV across corners (working deck of
  the ladder). The steps are now 16 um wide (4 Ohm of contact), which
  leaves 0.55 mV.

Yosys found undriven nets after mapping
  ``check -assert`` failed because the kit cells were unknown to Yosys
  after ABC mapping. The script now reads the Liberty file with
  ``read_liberty -lib`` first.

Layout rule script
------------------

Two drawings at once removed each other's cell code
  ``make -j4`` stopped in one of the two drawing scripts with a missing
  via_stack_code_pre.py in /tmp. The kit's cell library writes its
  preprocessed code to that fixed name in the temporary folder and deletes
  it after loading, so two drawings at once race. Each drawing now runs
  with a temporary folder of its own under build/layout/tmp.

The wide-metal check found nothing at first
  With shielding on, the wide line's own edge shielded every gap beside it,
  so the check found no violation even in its failing test layouts. It now
  runs without shielding, and the tests have layouts just inside and just
  outside each limit.

The kit's deck passes some wide-metal gaps
  A test layout with a 0.2 um gap between two 0.5 um Metal1 lines gave no
  marker in the shielded form of the check that the kit's deck uses, and two
  in the transparent form (a KLayout deck of our own, run outside the
  project). Our own rows are what catch such gaps on the drawn cells.

Our collector-to-base straps broke M1.e beside the npn13G2 emitter
  The Metal1 strap of ours that ties each unit's collector pad to its base
  pad lay 0.2 um from the PCell's 0.7 um emitter strap over 1.555 um, 144
  gaps under the 0.22 um of M1.e in the 72 biased units (the dummies' bar
  from emitter to base cuts the run below 1.0 um; the script of 8c5991b on
  the drawing of 77c42fc). The rule script counted
  every gap inside the bipolar device marker apart, our own shapes with the
  kit's, so no gating row saw them. A lone npn13G2 from the kit's PCell,
  drawn in a scratch layout and run through the script, has no such gap.
  The straps now start 0.25 um from the emitter strap, and the script
  counts a gap apart only where the kit's bipolar cells make it alone: 0
  gaps of either kind (``signoff sim signoff/bandgap_core.toml
  bandgap_core_rules``, one layout for every corner).

Testbenches
-----------

Operating points failed in some mismatch samples
  In some samples both gmin and source stepping failed, and the transient
  fallback either stalled in an npn or settled with VOUT at 8 mV and 153 uA
  through the latch source. The latch check refused every such point, so
  nothing passed falsely, but 5 of 30 runs of the mismatch regulation rows
  gave no reading, and the trim row lost sample 4 on the release before this
  one. A failed point is now solved once more from the design values (VBG
  1.04 V, VTAP and VREFF 0.6 V, VOUT 1.2 V) and must pass the same checks.
  The trim and regulation testbenches then read every sample. The loadstep
  operating point at ff_cold needed the same nodeset.

A coarse time step misread the load step
  The loop rings near 7 MHz after each edge, and gear integration damps the
  ring when the step is coarse. At tt with 1 us edges a 20 ns step limit gave
  a dip of 1.1357 V, a 1 ns limit 1.1342 V, and trtol=0.2 with no limit
  1.1343 V in 11 s instead of 185 s (copies of the loadstep deck). The
  testbench uses trtol=0.2.

The quiescent testbench stalled at two crossings
  At ss and -40 C with wcs passives at 2.75 V, and with bcs passives at
  2.25 V, the timestep fell to 1.25e-18 s in an npn13G2 unit of the core
  about 1.1 us into the 5 us VIN ramp, with EN low and the bandgap still
  off (``make crossings``). On copies of the deck, reltol=1e-4, a 100 ns
  step limit (5.5 min instead of seconds) and a 50 us ramp all ran through,
  while rshunt and a smaller gmin did not. The ramp now takes 10 us, the
  fastest VIN ramp of the startup testbench.

The enable latch sat at its metastable point in a transient
  With the 10 us ramp, the new row quiescent_corners read 288.1 uA at
  ff_cold and 2.25 V against 183.8 uA at 2.75 V (``.ci/run``). Both outputs
  of the latch in enable_shifter stood at 1.05 V from 37 us on. One step of
  0.5 us had crossed the rising edge of READY, and gear integration with
  steps far longer than the latch's regeneration time holds a balanced latch
  where it lands. Read from the netlist, the circuit has no choice there:
  while RESET is high Q is low and QB is the inverse of ARMED, low until the
  set delay has run, so QB is high and holds Q low when RESET falls. The
  mend therefore belongs in the testbench, not in the latch. At reltol=1e-4
  the npn13G2 stall came back at ff, 85 C and 2.75 V with bcs passives
  (``make crossings``). The testbench now uses the startup testbench's
  settings, reltol=1e-3 with a 0.25 us step limit. Copies of all 23 decks of
  quiescent_corners (the five corners and the six crossings, each at 2.25
  and 2.75 V, and tt) ran through, and ff_cold at 2.25 V reads 183.9 uA.
  Each run takes about a minute.

bgstart read its peak before the soft start ended
  Both ramps now run until VOUT has settled (3 ms after the 10 us ramp, 4 ms
  after the 1 ms ramp). A 6 ms run at ss_cold and ff_hot rose monotonically
  and was within 0.2 mV of its final value at those times.

Load transients
---------------

The 1 us release peaked at 1.33 V
  Only the 10 uA PMOS load of the output branch pulls VGATE up on a
  release, and the 5.4 pF snubber was most of the capacitance on VGATE. The
  release from 10 to 0 mA with 1 us edges peaked at 1.3322 V and the step
  up dipped to 1.1080 V at ss_hot (loadstep in
  ``signoff run signoff/raslo.toml``). The snubber is now 8 kOhm and
  1.5 pF, and the tail, folding sinks, cascodes and mirror loads carry twice
  their current. The worst peak is 1.2516 V (ss_hot) and the worst dip
  1.1573 V (ff_hot) (``signoff sim signoff/raslo.toml loadstep`` at each
  corner). Removing the snubber wholly left 2.1 dB of gain margin at
  0.1 mA, and a resistor in series with Cc made the loop unstable (working
  decks at tt). Quiescent current rose from 142 to 182.7 uA at tt, and the
  gain margin at light load fell to 6.8 dB at ff_cold.

No slew path for 1 ns edges
  Three slew paths were simulated on copies of the sign-off netlists, and
  none is in the circuit. With a mirror ratio of 20 the loop rang after a
  1 ns load-on step (0.59 V dip at tt). With a ratio of 10 the 1 ns peak was
  1.53 to 1.57 V, but in one of three mismatch seeds at ss_cold the path put
  15 uA on VGATE during the soft start. A larger variant with a ratio of 15
  rang down to 0.72 V. With the ratio-10 variant in the top cell, the noise
  and psrr testbenches at ff_cold started from an operating point with
  VOUT at zero, for a reason not found. The 1 ns peak is 2.04 to 2.10 V
  without it.

Trim decoder testbench and flow
-------------------------------

The reset test saw no unknown output on the RTL
  Icarus ignores a write to ``sel[trim]`` while TRIM is unknown, so the RTL
  shows clean zeros where gates would give X. With the planted fault (the
  enable test left out) the reset test found no unknown output on the RTL
  and 30 on the synthesised netlist. Both testbenches therefore run on the
  RTL and on the netlist with the kit's cell models.

Icarus warns on the kit's cell models
  Every cell's specify block gives a "sorry: ifnone with an edge-sensitive
  path" line. The delays are zero and the run is unaffected, so the
  testbench goes by the exit codes of iverilog and vvp and by its own check
  counts, which must equal the planned number of checks.

Setup repair reported a miss at floorplan
  Before buffering, the 0.35 pF load of a ladder switch gate gave
  -1.7 ns at the slow corner and the flow printed RSZ-0062. The later
  repair inserts buf_8 drivers, and the routed decoder has 2.43 ns of setup
  slack at the slow corner and 0.38 ns of hold slack at the fast one
  (``signoff sim signoff/raslo.toml flow --corner tt``).

The flow's hold slack differs from one corner at a time
  With both corners loaded in one session, the flow reports 0.3697 ns of
  hold slack at the fast corner, and our own timing with only the fast
  library loaded reads 0.3808 ns on the same database and parasitics. The
  net capacitance of the worst path differs (11.7 fF against 13.2 fF), for
  a reason not found. The bench first printed the one-corner figure only.
  It now reads the flow's final report too and prints the lower slack of
  the two timings, 0.3697 ns (``make flow``, which runs the flow bench).

Verilog-A model and its records
-------------------------------

The transistors' 16-code sweep stopped at a code step
  A DC sweep that changes a trim pin takes some 300 Newton iterations from
  the previous code, past ngspice's default limit for a sweep point. The
  model testbench sets itl2 to 400, and its sweep follows a Gray path from
  code 8 and back, one pin a step, and must read the same at both ends.

The cold corners' 16-code sweep made CI run past 30 minutes
  A clean-clone CI run took 30 min 2 s. At ss_cold and ff_cold the DC
  sweep of the transistors fell back to gmin stepping at 9 and 3 of its 16
  code steps, and the model testbench took 7.5 and about 5 minutes there.
  Sweeping the trim pins in quarter and tenth steps did not help (ss_cold
  working decks: 11 and 12 gmin fallbacks, 405 s at tenth steps against
  249 s at whole steps), so the fault is at the logic threshold, not in the
  size of the step. The testbench now steps the trim pins in time, each code
  held 20 us with 20 ns edges, and reads each code at the end of its hold,
  where it must have moved less than 1 uV in the last 5 us. At ss_cold this
  took 53 s and read the same codes as the DC sweep to 0.7 uV. With 200 ns
  and 2 us edges the stepped run stopped with "timestep too small" at a
  code change, and at ff_cold its operating point needs the running state's
  design values (working decks at each corner). The DC sweep stays as the
  fallback after both stepped runs. The next clean-clone run of ``.ci/run``
  took 17 min 39 s, with the stepped run reading all 16 codes at every
  corner.

A ragged table was reported as a value that is not a number
  The table reader of the model testbench read a short row as a bad number,
  which a new test of a garbled table showed. It now checks the row lengths
  first and names them.

The flow's final report repeats its power metrics
  The first read of the flow's own final timing (6_report.json) refused the
  file, because the flow writes some power metrics twice with different
  values. The flow bench now takes only the two slack metrics from that
  report, and still fails if either of them is given twice.

The trim procedure and the model held two ladder formulas
  The production trim procedure put the 3 Ohm switch in series with the
  ladder, while the model testbench and the Verilog-A model put it across
  the code + 1 steps beneath it, as drawn. The two differed by about 1 uV at
  the output. There is now one formula, in the trim procedure, and the model
  testbench takes it with the resistors it reads at each corner. In the trim
  testbench at tt (``signoff sim signoff/raslo.toml trim --corner tt``, a
  working run) the 30 samples chose the same codes and read the same trimmed
  outputs as before; the largest gap between prediction and simulation went
  from 0.050 to 0.051 mV.

Datasheet curves
----------------

A start-up excursion at 0.1 mA, not analysed
  The 0.1 mA curve of the start-up testbench at tt shows VOUT at +0.104 V
  about 5 us after EN rises and at -0.083 V about 40 us after it, before the
  soft start (``signoff sim signoff/raslo.toml startup --corner tt``). No row
  measures it and its cause has not been looked for. The datasheet states it.

Output mode
-----------

These entries cover the 1.0 V output mode from the MODE pin to the ladder.
Each gives what was seen, its cause and the fix, with the run that showed it.
Block figures come from working decks of one block, with an ideal amplifier
holding VFB at 0.6 V for the ladder and the decoder's output inverter driving
the level shifter. Those decks are not kept in the project.

R_top short
~~~~~~~~~~~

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
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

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

Trim prediction in 1.0 V mode off by up to 1 mV
  Over the 30 mismatch samples the trimmed output in 1.0 V mode differed
  from the trim procedure's prediction by up to 0.980 mV, against 0.082 mV
  in 1.2 V mode and our own row's 0.5 mV (trim testbench in the clean-clone
  run of ``.ci/run`` on 4b97d83, worst at sample 23). Every sample still
  trimmed to 0.9985 to 1.0017 V. We split each sample's error by putting the
  probed ladder into the formula one part at a time, in copies of the run
  folders' decks (same seed, so the same mismatch draws). The parts add up
  to the simulated error.

  ==============================  ==================  ==================
  Part, 30 samples at tt          2 um, worst/sigma   6 um, worst/sigma
  ==============================  ==================  ==================
  Shorted segment against R1+R2   0.778 / 0.357 mV    0.250 / 0.118 mV
  R_top against the bottom leg    0.341 / 0.124 mV    0.111 / 0.039 mV
  Bottom leg and leakage          0.059 / 0.019 mV    0.041 / 0.015 mV
  Ron of the short (11.8-12.4)    0.019 / 0.007 mV    0.019 / 0.006 mV
  Total                           0.979 / 0.389 mV    0.316 / 0.128 mV
  ==============================  ==================  ==================

  The reading at code 8 puts every ratio error down to VREFF. That holds in
  1.2 V mode, but the 1.0 V ratio uses two of the three segments, and a
  change of R_top over the bottom leg moves the 1.0 V output by 0.4 of its
  size instead of 0.5. The 2 um by 30.7 um segments had 0.21% sigma each in
  the kit's rppd model, so resistor mismatch was the cause. The formula
  itself reads 0.0022 mV without mismatch.

  Fix (first attempt): the three R_top segments are 6 um by 92.2225 um and
  R_fix 6 um by 261.6685 um, the same 4.000 and 11.328 kOhm at tt, so the
  formula's constants are unchanged. R_fix keeps the segments' width so that
  the contact heads are the same share of both legs. ``signoff sim
  signoff/raslo.toml trim --corner tt --at mode=1 --samples 30`` reads 0.0017
  to 0.3161 mV (trimmed 0.99872 to 1.0016 V, no miss), and 0 to 0.0458 mV in
  1.2 V mode. The ladder's capacitance to the substrate grows from about
  43 fF to 320 fF, some 105 fF of it at VFB, a pole near 250 MHz. At tt in
  both modes (loopgain, psrr and noise) no figure moved by more than 0.5 dB
  or 0.25 degree. The gain margin at ff_cold, 0.1 mA, went from 9.32 to
  9.36 dB in 1.0 V mode.

Mode level shifter
~~~~~~~~~~~~~~~~~~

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
~~~~~~~~~~~~~~~~~~~~~~~~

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
~~~~~

The enable fault no longer applied
  ``git apply --check tests/faults/trim_enable_dropped.patch`` failed after
  the decoder gained its high output, because the patch's context ended at
  ``endmodule``. The patch now carries the new context. On a copy with the
  patch applied, the testbench finds 4096 failures on the RTL and 4096 on
  the netlist, and the reset test 3 failures on each and 46 unknown outputs
  on the netlist (``python3 benches/logic.py`` after ``make logic`` in the copy).


Fast charge of the reference filter
-----------------------------------

The fast-charge switch is an sg13_hv_nmos of 4 um by 0.5 um across the rhigh
chain, from VTAP to VREFF, with VREFF on its shared middle drain. A CMOS
inverter on VIN at the tap end of ref_filter drives its gate from chargeb, so
the gate sits at VSS whenever the switch is open and no VIN wiring comes near
the plates. In enable_shifter a 0.1 uA unit of the ibias_aux mirror charges
10 pF while ON is high, and an NMOS empties it at once while ON is low. A
long-channel inverter reads the node, and chargeb is the NAND of ON and that
inverter's output. The switch therefore closes as ON rises, opens once the
node crosses the threshold, is open whenever ON is low, and closes again only
after ON has fallen and risen.

The entries below are failures and findings met while the path was built,
with the run that showed each.

Timer and release
~~~~~~~~~~~~~~~~~

Timer length over the corners
  The switch stays closed 101 us at tt, 137 us at ss_cold and 77 us at
  ff_hot (t_charge_us in ``signoff sim signoff/raslo.toml startup`` at each
  corner, 1.2 V mode). Through the closed switch VREFF comes within 0.2%
  of its final value in 41 to 48 us (charge_settle in ``signoff run
  signoff/ref_filter.toml``), so the shortest timer still leaves a margin
  of 1.6. At the release VREFF reads 0.0067% below the unloaded tap at
  ff_hot, 0.0006% at tt and 0.0004% at ss_cold.

Release step and leakage
  The channel charge moves VREFF by 0.09 to 0.10 mV as the switch opens,
  against 0.5 mV allowed, and the open switch and the hold-down leak
  0.0002% of VREFF through the 3 MOhm at ff_hot, against 0.05%
  (ref_filter_pole in ``signoff run signoff/ref_filter.toml``).

Drawing
~~~~~~~

VREFF spine left 20 nm short of the chain
  The Metal2 run down to the switch's drain stopped at the segment's edge
  while the spine began 20 nm above it, so LVS found the drain on a net of
  its own (``signoff extract signoff/ref_filter.toml ref_filter``). The run
  now overlaps the spine by 0.5 um.

Testbenches
~~~~~~~~~~~

Enable latch set early by a long timestep
  At ss_cold and ff_hot, 10 mA, ON rose 15 us after EN instead of about
  120 us later, with the delay node still at 0 V (``signoff sim
  signoff/raslo.toml startup`` at both corners). The set-reset latch is
  bistable from the release of reset until the delay fills, and a 0.25 us
  step let Newton land on the set state, once on the READY edge at ff_hot
  and once 3.5 us after it, during the bandgap start, at ss_cold. With a
  5 ns step the latch held (working deck from the run folder at ff_hot).
  After a VDDD drop at ss_cold and 0.1 mA the same slip skipped the wait,
  the switch charged VREFF while the bias was still settling, and VOUT rose
  to 1.333 V. A slower release of reset (0.1 us) cured the READY edge but
  not the later slip. The latch is now held reset while armed is low, and
  the delay keeps charging while ON is high, so the running state is held
  by the 10 pF of the delay rather than by a bistable pair. The delay's
  clear is 4 um wide, so that a reset of 30 ns or more empties it and the
  next start waits in full.

False overshoot from the default truncation error
  At ss_cold and 0.1 mA the first enable read 1.229 V with reltol=1e-3, a
  0.25 us step and trtol=3, and 1.211 V with the default trtol of 7, where
  trtol=1 and a 0.1 us step both read 1.205 V (working decks from the run
  folder of ``signoff sim signoff/raslo.toml startup --corner ss_cold``).
  The startup and VIN ramp testbenches now set trtol=1.

Timestep too small at bandgap restarts
  The startup testbench stopped now and then with "timestep too small" on
  an npn13G2 of the extracted core, at a disable, at a bandgap restart, as
  ON rose or during the 10 us VIN ramp, and which case stopped moved with
  every change of tolerance (``signoff sim signoff/raslo.toml startup`` at
  the five corners in both modes). The unit named is always the first one
  on the failing node (vbe_b or va), so the core's nodes as a whole do not
  converge, not one device. Each of these only moved the stop: itl4 of 50,
  vntol of 10 uV, a junction gmin of 10 pS, a 1 TOhm shunt on every node,
  trapezoidal integration, the KLU solver, reltol of 1e-4, slower off
  clamps in the bandgap amplifier (20 and 40 um channels on its mirror and
  stage clamps), and the 40 all-VSS dummy units left out of the netlist
  (working decks from the run folders at tt and ff_cold, and runs of all
  five corners in both modes for the shunt, trapezoidal integration and
  the current tolerance). The kit's default
  current tolerance (abstol of 1 pA instead of the sign-off's 0.1 nA)
  cleared ss_cold, ss_hot and ff_hot but not tt or ff_cold. The core's
  units run at about 70 nA each and fall to pA within some 10 ns when the
  bandgap turns off or restarts, and the second-order gear formula then
  rejects every step. First-order integration (maxord=1) with the 1 pA
  tolerance and trtol=1 ran the two stopping corners (tt and ff_cold) in
  both modes through their cases in working decks from the run folders,
  where second order had stopped. With the default trtol of 7, first
  order stopped once (ff_cold, the first enable at 10 mA) and read the
  highest output at ss_cold as 1.2047 V against 1.2048 V at second order.
  The startup, VIN ramp, quiescent and hold testbenches set maxord=1, 1 pA,
  trtol=1 and the 1 TOhm shunt. First order takes about three times the
  steps of the second, so a startup run costs about 15 CPU minutes, which
  sets the CI time in the README. The cause inside the kit's model was not
  found, and whether every case passes at every corner is shown by the
  sign-off run named in the README.

Output before the soft start
  Between EN and ON, VOUT rose to 0.16 V at 0.1 mA and 0.26 V at no load
  at ff_hot (vout_before_start_v, startup at ff_hot). The switch is open
  while ON is low, so the fast-charge path plays no part in it. The cause
  was the error amplifier's tail, see "VOUT moved by +0.11 and -0.08 V
  before the soft start" below. The row hold_excursion now holds it with
  VIN rising 5 us before EN, and fails at no load at tt, ss_cold and
  ff_cold with VIN settled before EN.



Regulation loop in both modes
-----------------------------

Each entry is a failure met while reworking the regulation loop for the 1.0 V
mode, with its cause and the fix. Figures name the run and corner that showed
them. Scratch decks are copies of the sign-off's own run folders with one
subcircuit swapped, and are not kept in the project.

Error amplifier
~~~~~~~~~~~~~~~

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
  The filter draws no current, and its capacitor to VIN keeps the tail's
  gate-source voltage steady against VIN ripple. With VIN rising 5 us
  before EN, the largest excursion from EN until ON rises is now 15.5 mV
  (ff_hot, no load) over the five corners at 0 and 0.1 mA, and 14.6 mV in
  1.0 V mode (the new hold testbench, ``signoff sim signoff/raslo.toml
  hold --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --schematic --at
  mode=0,1``). With VIN settled before EN the fix does not hold. Away from
  the hot corners, leakage then leaves fold_b at VIN while EN is low, and
  the sinks still pull it down through Cc after EN, so VOUT at no load
  falls below VSS by more than 50 mV (see "Output before the soft start"
  above).

Testbenches
~~~~~~~~~~~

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
  falls through the resistive load. The testbenches now integrate these
  edges at first order, see "Timestep too small at bandgap restarts" under
  the fast charge above.

The regulator never turned on at sf_bcs_hot
  In every transient at sf (2.75 V, 85 C, bcs) ON stayed low (``make
  crossings``). A scratch copy of the first enable at that corner shows
  VREFF at 15 mV, below the 30 mV trip, with EN_HV, READY and ibias_aux
  up, but the VREFF comparator's output in enable_shifter stays at 0.48 V,
  too low for its NMOS gain stage against the 0.1 uA PMOS load, so the
  discharged flag and the set delay never move. The gain stage is now
  16 um wide instead of 4 um, and ON rises 97 us after EN there (``signoff
  sim benches/crossings.toml hold --corner sf_bcs_hot --samples 0``, 15.0
  and 8.9 mV before the soft start at 0 and 0.1 mA).

Regulation operating point held by its forcing source
  In the clean-clone run of 4b97d83 the point at 2.5 V and 10 mA of
  mismatch sample 2 (tt, 85 C) carried 131 uA in the testbench's 0 V source
  from the latch output to VIN, and the retry from the running state's
  nodeset stopped with "timestep too small". Plain Newton, gmin stepping
  and source stepping had failed, and ngspice had returned the last point of
  its 10 us transient fallback as the operating point. There the set delay
  was still at 0.031 V, so the latch was held reset and the source fought
  it, with VREFF at 0.21 V and VOUT at 0.43 V. The circuit has one DC state
  with EN and READY high: with Q low, ONB holds VREFF down, so the delay
  charges in any case, and once ARMED is high Q is no longer reset. The
  fault was in how the testbench solved the point, and enable_shifter is
  unchanged. A second 0 V source now holds the delay node at VIN, checked
  against the same 10 nA, and ngspice's note "Transient op started" counts
  as a failure, so such a point is solved again from the running state's
  design values. Holding both nodes alone was not enough: with gmin
  stepping off, the fallback returned VOUT = 0.4257 V with 20 and 103 pA in
  the two sources. ``signoff sim signoff/raslo.toml regulation --corner tt
  --samples 10 --at temp=-40,27,85`` then ran all 36 runs without a retry,
  sample 2 at 85 C reading 1.203964 to 1.204594 V at code 6, and the
  readings that ran before agree to the printed 1 uV. The six held points
  of each run are now one DC sweep along a path of steps of at most 50 mV
  and 0.5 mA, each step starting from the one before, which cut a run from
  59 to 12 to 20 s of CPU.

Model testbench's loop block at a transient snapshot
  In the clean-clone run of f5e1074 the model testbench failed at ff_cold,
  "the loop block's output rises with load" (0.113 V at 1 mA, 1.197 V at
  10 mA), so model_agreement and model_trim_step had no value there and the
  planted ladder fault could not be judged. The loop block's operating point
  at 1 mA had failed gmin and source stepping, and ngspice returned the end
  of its 10 us transient fallback, before the error amplifier's filtered
  tail had settled. The deck now starts from nodesets of VOUT, VFB and
  VGATE, as the loop-gain testbench does, goes straight to gmin stepping,
  and a transient fallback is a failure. ``signoff sim signoff/raslo.toml
  model`` at the five corners then met both rows (0.0012 to 0.885 mV, steps
  0.3954 to 0.4013%).

Second-order integration tried again
  We tried once more to bring the start-up testbench back to second order,
  because first order sets the CI time (about 1000 to 1230 s a run in the
  clean-clone run of 4b97d83). A copy of its first enable at 10 mA, tt,
  reproduces the stop in 18 s: at second order the run stops at 130.27 us
  in xdut.xbgc.x85, a unit on vbe_b. That is 20 ns after the fast-charge
  switch closes. Its gate rises within 0.2 ns, VTAP falls from 0.58 to
  0.01 V within 1 ns, and VBG sags from 1.045 to 0.93 V as the upper tap
  leg charges VREFF. First order runs the copy through in 76 s (7194
  accepted and 5151 rejected steps), second order in about 20 s (1376 and
  568) wherever it runs through.

  In that copy the stop went away with any of these: qco, rci, gamm or
  hrcf set to zero in a scratch copy of the kit's npn13G2 model (for the
  test only, the project uses the kit's model), pivrel=0.1, abstol of
  1e-14 or 1e-15, or a 1 to 100 pF load on the switch's gate. An abstol of
  1e-9 stopped at 0.76 us, the sign-off's 1e-10 at 126.8 us and KLU at
  25.8 us. So we ran the whole testbench at second order at the five
  corners in both modes, from copies of the run folders of the clean-clone
  run:

  ======================  =======  =======  ==============================
  Options, second order   Started  Ended    Stopped
  ======================  =======  =======  ==============================
  as now, no maxord=1     10       8        ff_cold and tt, both modes
  kit model with qco=0    5        0        ff_cold, 1.0 V mode
  abstol=1e-14            10       10       ff_cold, both modes, and tt
  pivrel=0.1              10       1        ff_cold, both modes
  ======================  =======  =======  ==============================

  Runs still going were killed once their row showed a stop, so
  the runs without a stop are not all shown to reach their end.

  Most stops follow fast edges: the switch's gate rises in 0.2 ns and the
  bandgap's off clamps empty the core in about 12 ns. So we slowed both in
  copies of the cell netlists, 1 MOhm and 1 pF on the bandgap amplifier's
  enable input and 20 pF on the switch's gate (a 0.7 us ramp), and ran the
  four stopping runs again at second order. tt ran through in both modes,
  but ff_cold stopped 1.5 us after ON rose, while the switch was still
  closing, and again at the next closing (0.64 ms). Slower edges did not
  remove the stop, so they were not built.

  The stops fall at the switch's closing (four), at bandgap restarts after
  a disable or the VDDD drop (four) and on the first VIN ramp (one). Where
  second order ran through, the highest output agreed with first order
  within 26 uV (ff_cold 1.197407 V against 1.197433 V). So every change
  only moved the stop again, and none is a fix. The same symptom, switched
  npn13G2 transients that stop with "timestep too small", is an open report
  in the kit's public issue list ("Convergence issues in transient
  simulation with switched HBT devices"). The testbenches keep first order,
  and the CI time stays over its 25 minute target.

Every operating point runs gmin stepping
  Each operating point of the whole regulator takes dynamic gmin stepping,
  about 2900 iterations and 11.5 s of CPU at tt (copy of the loopgain deck
  at 10 mA). Plain Newton did not converge even with all 645 circuit nodes
  set by .nodeset to the converged solution, nor with itl1=2000, pivrel=0.1,
  abstol=1e-8, vntol=1e-4 or reltol=1e-3. ngspice solves the operating
  point again before every AC or noise analysis, so an AC testbench costs
  about 12 s of CPU for each op, ac or noise command it runs. Skipping the
  plain Newton attempt (.option noopiter) took the same operating point in
  1695 iterations and 7.3 s, so frame.sp and the loop-gain testbench now
  set it. ``signoff sim signoff/raslo.toml noise psrr loopgain modechange
  regulation --corner tt`` read the figures of the wider ladder's runs
  without it to their two decimals (noise 26.71 uVrms, PSRR at 100 kHz
  46.21 dB, gain margin 11.53 dB, phase margin 92.26 deg at 0.1 mA).

Start-up testbench in a third of the time
  The start-up testbench took 945 to 1153 s of CPU a run in the clean-clone
  run of a18f67e, ten runs of the 18,400 s of that CI. In a copy of its
  run folder at tt, cut to the first enable at 10 mA (0.41 ms), three
  quarters of the steps fall in the microseconds after the VIN ramp, the EN edge, the READY edge, the
  rise of ON and the release of the switch, where the logic nodes of
  enable_shifter and of the decoder swing in 0.1 to 3 ns and every step
  moves them by 20 to 40 mV. Those steps are set by the truncation error
  of the node charges, where the sign-off's charge tolerance of 1 fC
  (chgtol=1e-15) rules over reltol on fF nodes. Copies of the run folders
  of that CI run, at the five corners in both modes, gave:

  ===================================  ======  =========  ================
  Options, first order                 Runs    Stopped    CPU a run
  ===================================  ======  =========  ================
  trtol=1, 1 fC, 0.25 us (as before)   10      0          945 to 1153 s
  trtol=1, 10 fC, 0.25 us              10      0          545 to 620 s
  trtol=2, 10 fC, 0.5 us               10      0          333 to 422 s
  trtol=3, 10 fC, 0.5 us               10      0          293 to 328 s
  trtol=7, 10 fC, 0.25 us              10      7          not compared
  trtol=7, 10 fC, abstol 1 nA          10      10         not compared
  ===================================  ======  =========  ================

  The CPU times are each run's own, with six to eight runs at a time on
  the 8 cores. With trtol=3, 10 fC (ngspice's default, chgtol=1e-14) and a
  0.5 us step limit, every peak read within 0.19 mV of the old set, every
  start-up time within 0.7 us, every output before the soft start within
  0.14 mV, and the switch's release within 0.01 us (trtol=2: 0.12 mV,
  0.6 us and 0.1 mV). The bgstart testbench kept trtol=1 and took 10 fC:
  its ten runs read the same within 0.061 mV in 0.56 of the CPU time,
  where trtol=2 stopped at ff_hot in 1.0 V mode. The hold testbench took
  10 fC and ends 240 us after EN instead of 290 us (ON rises at most 193
  us after EN, at the crossings): its ten runs read VOUT within 1 uV and
  ON within 0.05 us. It keeps its 50 ns step: with 0.25 us it stopped at
  tt and ff_cold as ON rose.

  At the ten crossings of the specification's ranges in both modes
  (``signoff sim benches/crossings.toml startup bgstart hold --samples 0``
  on 768c568) the trtol=3 set stopped the timestep in six of the twenty
  start-up runs (ss_bcs_cold, sf_wcs_cold and ff_wcs_cold in 1.2 V mode,
  ff_wcs_cold, fs_bcs_cold and sf_bcs_hot in 1.0 V mode), and the hold
  testbench at 10 fC in one of its twenty (fs_wcs_hot, 0.1 mA). The bgstart
  testbench ran all twenty through. So the cheaper sets are no fix: they
  only move the stop. The startup and hold testbenches are now command
  testbenches (raslo.transient) that run the deck at its own tolerances
  and, if ngspice stops the timestep, once more at the tight set that the
  deck marks (trtol=1, 1 fC and 0.25 us for start-up, 1 fC for hold). Any
  other failure, or a stop at the tight set too, fails the run, and the
  figure tight_set tells which set gave the figures. At the five corners
  the cheaper sets ran through in the runs above, so there CI runs each
  deck once.

Where the start-up stop sits
  In a copy of the first enable at 10 mA, tt, 1.0 V mode, from the run
  folder of the clean-clone run of a18f67e, with trtol=7 and 10 fC, the run
  stops at 25.796 us as READY rises, "trouble with"
  xdut.xbgc.x85, one of the 64 units on vbe_b. The stop came at the same
  time, to the step, with each of these in a scratch copy of the kit's
  npn13G2 model (for the test only): no thermal node, the quasi-saturation
  terms off (qco, gamm and vo zero), rci zero, the substrate transistor
  off, the side-wall capacitances off, avalanche off, and every series
  resistance zero; and with itl4 of 50 and of 100. An abstol of 1 nA ran
  that copy through but stopped all ten runs of the whole testbench. The
  named unit is where ngspice's current test of the VBIC model fails: it
  compares each branch current with its linear prediction, after the
  node-voltage test has passed. So the steps up to the stop do not depend
  on the units' model, and the unit is the first place where that test
  catches a Newton iteration that does not settle. At the crossings one
  stop (ff_wcs_cold, 1.0 V mode, trtol=3, crossings run of 768c568) named the node xdut.xen.enb of
  the enable logic instead. What keeps the iteration from settling is
  still not found.

The start-up stop moved with the bandgap core's straps
  With the collector-to-base straps 0.25 um from the emitter strap, the
  extracted capacitance from vbe_b to VSS fell from 127.8 to 118.5 fF
  (``make layout`` on 77c42fc and on 8c5991b), and
  in the clean-clone run of b157809 (8 cores, slower per core) the start-up
  testbench stopped the timestep at its own set at ss_cold, ff_cold and
  ff_cold in 1.0 V mode, in the unit xdut.xbgc.x85 as before, where the
  run of 73c23e3 ran all ten runs through. The tight set ran 28 minutes at
  ff_cold in 1.0 V mode, ending as the sign-off's 30 minute time-out
  stopped the command, and had not ended at the other two, so the
  regulator's spec check ended in error and the run exited 2 after 3781 s.
  Copies of those three run folders with trtol=2 appended (10 fC, 0.5 us)
  ran through in 12 to 13 minutes each, six runs at a time, and at ff_cold
  in 1.0 V mode read the peak within 0.09 mV, the start-up time within
  0.17 us and the output before the soft start within 0.05 mV of the
  tight set. The deck now marks trtol=2 as a second set, which
  raslo.transient tries before the tight set; second_set and tight_set
  tell which set gave the figures. In the clean-clone run of 2b2b505 the
  three runs took their figures from the second set, and every worst
  figure of the start-up rows read as in the run of 73c23e3 to the digits
  quoted. The hold testbench stopped at its own set at ff_cold at no load,
  in that run and in the one of b157809, and ran through at its tight set.
  What keeps the iteration from settling is still not found.

Quiescent current from the running operating point
  The quiescent testbench ran a 0.8 ms transient from the VIN ramp to read
  the current at no load, 78 to 102 s of CPU for each of its 12 runs. It
  is now a command testbench (benches/quiescent.py) that solves the running
  operating point with the latch and its delay held to VIN, as the
  regulation testbench does, and refuses a source carrying over 10 nA or a
  transient fallback. ``signoff sim signoff/raslo.toml quiescent`` on the
  tree of f058fa9 read every run within 0.05 uA of the transient of the clean-clone run of
  a18f67e (183.10 against 183.08 uA at tt, 218.77 against 218.75 uA at
  ff_hot and 2.25 V), in about 5 s a run. The start from zero is still
  run by the startup and bgstart testbenches.

Datasheet curves
----------------

A missed row stopped make before the last curves
  ``make plots`` runs each testbench with ``signoff sim``, which exits
  non-zero on a missed row as well as on a failed run, so the trim run's
  missed trim_prediction_1v0 (before the wider ladder) stopped make. The
  run rule now prints the status and keeps the run, and scripts/plots.py
  stops on any curve or figure that a failed run left out.

The mode change curve has no MODE trace
  The modechange testbench saves VOUT, the latch source and the two DC
  levels of the MODE pin, and a wrdata of a vector that is not saved would
  void the run. The curve marks the MODE edges at 20 and 220 us from the
  testbench's PWL instead.
