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

The kit's npn13G2 cell breaks M1.e as worded
  Its 0.7 um emitter strap lies 0.2 um from its Metal1 ring over 1.555 um,
  which gives 144 markers in the bandgap core, all inside the bipolar device
  marker. We cannot change the kit's device, and the kit's deck passes it,
  so the script counts those gaps apart (wide_metal_in_devices) and a
  stretch row prints them.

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
