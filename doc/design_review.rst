Design review
=============

The plan was broken on paper before any circuit was drawn, and a second reading
of the plan and the specification added two start-up cases. Each row gives the
failing case, how bad it is, what we changed, and the run that now covers it.
Figures of these runs are in the README, each with its command.

.. list-table::
   :header-rows: 1
   :widths: 5 40 9 26 20

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - EN is taken low and high again 100 us later at 10 mA. The filter
       still holds about 0.45 V while VOUT has fallen to zero, so the error
       amplifier drives VGATE to its floor and VOUT runs up towards VIN.
     - serious
     - VREFF is held at VSS and VGATE at VIN while ON is low, and ON is
       EN_HV and READY, so every start is a soft start.
     - startup bench, second enable 100 us after a disable at 0.1 and
       10 mA, row startup_overshoot.
   * - R2
     - VIN ramps with EN high. The pass device conducts from about 0.6 V of
       VIN while the bandgap amplifier works only above about 1.7 V, so
       VGATE is undriven for much of a 1 ms ramp and is pulled low by charge
       sharing on a 10 us ramp.
     - serious
     - The same hold on VGATE and VREFF until READY. The level shifter gives
       EN_HV low whenever VDDD is absent.
     - bgstart bench with 10 us and 1 ms ramps, row ramp_overshoot, and
       its run with VDDD at 0 V (rows no_logic_output and no_logic_current).
   * - R3
     - 30 mismatch samples at tt with a 1:8 npn pair. The kit gives each
       npn13G2 instance its own 10% area sigma, and the bandgap multiplies
       the delta-Vbe error by about 9, so the untrimmed spread is near 2%
       sigma and several samples fall outside the trim range.
     - serious
     - 8 unit npn instances against 64, each a separate instance, and an
       amplifier input pair of at least 400 um2 a device.
     - trim bench over 30 seeds, rows trimmed_output and untrimmed_spread
       (vtap_v is printed for every sample).
   * - R4
     - Capacitance from a node that follows VIN onto the 100 pF VREFF node
       reaches VOUT as 2 Cp/Cf. A large input pair with its wells on VIN
       fails 25 dB of PSRR at 100 kHz.
     - moderate
     - Input-pair wells on their common source, no VIN wiring near VREFF.
     - psrr bench, VREFF rejection printed at every corner.
   * - R5
     - Ripple on VDDD moves the ladder switch resistance and so VOUT, about
       50 uV per Ohm. A 48 Ohm switch lets 20 mVrms of ripple add tens of
       uVrms of output noise.
     - moderate
     - Switches under 5 Ohm at ss_hot with VDDD at 1.08 V.
     - psrr bench, row vddd_rejection: the worst of codes 0, 8 and 15 at
       100 kHz, at every corner.
   * - R6
     - The first block diagram put VREFF on the amplifier input that raises
       VGATE, which latches VOUT near VIN.
     - moderate
     - VFB takes the input that raises VGATE.
     - startup bench (vout_v) and the loopgain operating point.
   * - R7
     - A fast load release from 10 to 0.1 mA lands about 124 pC on 210 pF
       before VGATE can rise, and VOUT peaks far above 1.26 V.
     - moderate
     - None yet. A first load-step run (10 to 0.1 mA in 1 us, tt, a
       working deck of the loop with stand-ins for the bandgap and ladder,
       not kept in the project) peaked at 1.283 V, so the case holds.
       The datasheet must give the slowest VCO current ramp that keeps
       VOUT under 1.26 V, or VGATE needs a dynamic pull-up.
     - loadstep bench, rows load_step_low and load_step_high (1 us edges,
       met at every corner) and the stretch row load_step_fast (1 ns edges,
       unmet, on the pending list as the slew path). The edge record of
       ``make records`` gives 1 us as the shortest edge that holds.
   * - R8
     - With no load only the divider current flows, the output pole falls
       to about 1 MHz and the phase margin drops to 45 degrees or less.
     - moderate
     - A bleed current at the output, or a lower unity-gain frequency.
     - loopgain bench at iload = 0, row phase_margin_no_load.
   * - R9
     - Readings taken from long transients would cost about 10 CPU hours.
     - moderate
     - Static readings from .op with the trim code changed inside one run.
       Transients only for start-up, quiescent current and bandgap start.
     - the CI time of a whole sign-off run, given in the README.
   * - R10
     - A linear 0.4% a step ladder is 2.3 mV off at code 0.
     - minor
     - The trim procedure uses the exact ladder ratio with the switch
       resistance.
     - trim tests at codes 0 and 15; the model bench, rows model_agreement
       (all 16 codes) and model_trim_step, at every corner.
   * - R11
     - The noise budget left out the rhigh's own thermal noise and the
       rppd flicker noise of the divider.
     - minor
     - Both are in the budget, and the divider legs are at least 1 um wide.
     - noise bench at every corner.
   * - S1
     - EN is low for only 0.5 us. VOUT collapses but VREFF barely moves
       through a weak hold-down, IBIAS has not decayed, and ON returns at
       once, so the amplifier again sees a large error and slams VGATE low.
       A short loss of VIN is similar. A bench that waits 100 us before the
       second enable cannot see it.
     - serious
     - Once ON falls it is latched low until VREFF has been sensed below
       about 30 mV for about 120 us. The wait also lets the bandgap and the
       amplifier bias settle before VGATE is released.
     - startup bench with second enables after 0.3, 1, 3, 10 and 100 us
       and a short VIN interruption, row startup_overshoot.
   * - S2
     - The bandgap start-up stops injecting while the tap resistors still
       carry current but neither npn conducts. The amplifier inputs are
       then equal but for its offset, and with the wrong polarity VBG is
       held down and READY never rises.
     - serious
     - The start-up device feeds VBG until VBG is about one Vgs up (0.8 to
       0.9 V at every corner), where both npn sides conduct even at -40 C,
       and fades out smoothly there.
     - bgoffset bench with a 3-sigma amplifier offset of both polarities
       at every corner, rows bandgap_offset_high and bandgap_offset_low.

Review of the first release
---------------------------

The first transistor-level release was read again block by block, its
testbenches were rerun and a few cases were added around the top cell. Every
locked row held at every corner. Three findings changed the plan, and the
reading of the load-transient and layout plan that followed added four more.

.. list-table::
   :header-rows: 1
   :widths: 5 40 9 26 20

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R7
     - Measured: the load steps from 0.1 to 10 mA and back, with the loop
       started from its operating point. With 1 us edges VOUT dipped to
       1.136 V and peaked at 1.281 V at tt. With 1 ns edges it dipped to
       0.852 V and peaked at 2.489 V, because only the 10 uA PMOS load of
       the output branch pulls VGATE up (a working deck of the first release
       at tt; the loadstep testbench in ``signoff run signoff/raslo.toml``
       gives 1.1365 V and 1.2836 V there).
       The VCO on VOUT is built from lv devices.
     - serious
     - A smaller gate snubber (8 kOhm and 1.5 pF) and twice the amplifier's
       tail and folding currents carry the 1 us case. The slew path for the
       1 ns case is not in the circuit (see the review of the load-transient
       change below), so the 1 ns peak is 2.04 to 2.10 V.
     - loadstep at every corner, rows load_step_low, load_step_high and
       the stretch row load_step_fast.
   * - R12
     - bgstart read its peak 390 us after the 10 us ramp and 0.4 ms after
       the 1 ms ramp, while the soft start was still under way (VOUT at
       1.139 V at tt). A peak at the end of the soft start, where the loop
       takes over, was never seen.
     - moderate
     - Both ramps run until VOUT has settled, and the testbench prints the
       settled output of each.
     - bgstart, row ramp_overshoot.
   * - R13
     - The regulation rows trimmed and held one nominal part. Mismatch also
       moves the bandgap's temperature slope, which a trim at 27 C does not
       remove, and no run showed a mismatched part across temperature.
     - moderate
     - The regulation testbench also runs over 10 mismatch samples at tt at
       -40, 27 and 85 C.
     - rows regulation_low_mismatch and regulation_high_mismatch, next to
       the locked rows, which keep every corner.
   * - R14
     - A slew device referenced to VIN with its gate coupled to VOUT. Above
       the coupling corner its gate is quiet while its source follows VIN,
       so VIN ripple enters VGATE at its gm, and PSRR at 100 kHz falls to
       about 12 dB. Each coupled gate's bias resistor also adds about
       110 nV/rtHz at 10 kHz.
     - serious
     - The slew path senses against VSS with an NMOS and drives VGATE
       through a PMOS mirror referenced to VIN, and it has no pull-down
       half.
     - psrr and noise at every corner with the slew path in.
   * - R15
     - A pull-down slew device through a VIN interruption or a 10 us VIN
       ramp. Its gate follows VOUT down through the coupling capacitor and
       sits about 1 V above its source when VIN returns, while only the
       small VGATE hold of pass_device works against it. VOUT runs to VIN.
     - serious
     - No pull-down half. The slew path is held off while ON is low, and the
       VGATE hold stays stronger than anything left on VGATE.
     - startup (short disables and the VIN interruption), bgstart (10 us
       ramp), rows startup_overshoot and ramp_overshoot.
   * - R16
     - The 1 us load step with a path that acts only on fast errors. The
       peak is set by the main loop, so doubling the pull-up current moves
       it by about 2 mV, and a VCO switched fully off (10 to 0 mA) is worse.
     - serious
     - Less capacitance on VGATE and the main loop's own gain carry the
       1 us case. The loadstep testbench also steps from 0 to 10 mA and back.
     - loadstep at every corner, rows load_step_low and load_step_high;
       loopgain at 0, 0.1 and 10 mA with the gain margin printed.
   * - R17
     - The extracted bandgap core. Magic writes each npn13G2 with we and le
       only, so every extracted unit comes back with the kit's default
       self-heating, which the schematic had turned off because its thermal
       node stalls the transient while the bandgap is disabled.
     - serious
     - See the bandgap core in the design notes.
     - startup, bgstart, bgoffset and quiescent on the extracted core at
       every corner.

Review of the load-transient change
-----------------------------------

The plan of the change (a gate snubber of 8 kOhm and 1.5 pF, and a slew
path that senses VOUT through 1 pF onto an NMOS with a current dead zone and
mirrors ten times its excess onto VGATE) was read by a fresh reviewer who had
only the specification, the plan and the landed netlists. The reviewer built
both changes in decks of its own with the kit's models and worked them at
the five corners. A prototype of the slew path in our own working deck found
one more case (T5).

.. list-table::
   :header-rows: 1
   :widths: 5 40 9 26 20

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T1
     - The smaller snubber alone. The release from 10 to 0 mA with 1 us
       edges peaks at 1.2690 V at ss_hot, over the 1.26 V row.
     - serious
     - The amplifier's tail goes from 20 to 40 uA and the folding sinks to
       40 uA, with Cc kept at 40 pF. The worst peak is now 1.2516 V (ss_hot)
       and the worst dip 1.1573 V (ff_hot).
     - loadstep at every corner, rows load_step_low and load_step_high;
       loopgain (gain margin 6.8 dB at worst, ff_cold at 0.1 mA).
   * - T2
     - The slew path with 1 ns edges. The sense device needs 345 to 467 mV
       more on its gate for 1 mA, only 0.73 of VOUT reaches that gate, and
       the mirror input must fall about 1 V before the output device
       conducts, so VOUT peaks at 1.57 to 1.62 V instead of 1.4 V.
     - moderate
     - Not fixed. Three variants were simulated and none was kept (T3 to
       T5 and the design notes). The 1 ns row is a stretch row and stays
       unmet at 2.10 V at worst.
     - loadstep, stretch row load_step_fast; the open item slew_path.
   * - T3
     - The dead zone of the slew path. Drain-induced barrier lowering puts
       the sense device at 3.3 to 3.7 uA against 5 uA, the worst of 100
       mismatch seeds at ff_cold leaves 12 mV of gate margin, and every soft
       start lifts the sense gate by about 20 mV, so the path acts during
       the start-up ramp.
     - minor
     - Not built, see T2. One variant with a 10 uA dead zone still put
       15 uA on VGATE during a soft start in one of three mismatch seeds at
       ss_cold.
     - the open item slew_path.
   * - T4
     - The startup testbench stalled at ff_cold with the smaller snubber
       alone, at the restart after the 1 us disable.
     - moderate
     - The circuit that landed (snubber and doubled tail) completes the
       whole startup testbench at all five corners.
     - startup at every corner, rows startup_time and startup_overshoot.
   * - T5
     - A 1 ns load-on step with the slew path in. The recovery overshoot
       after the dip fires the slew path, which pulls VGATE up, VOUT falls
       again, and the loop rings between about 0.6 and 1.36 V for about
       1 us (working deck at tt, mirror ratio 20).
     - serious
     - Not built, see T2. A mirror ratio of 10 stopped the ring in the
       working deck.
     - the open item slew_path.

Review of the modes and fast-charge plan
----------------------------------------

The plan of the 1.0 V mode, the fast-charge path and the model's repair was
read by a fresh reviewer with the specification, the plan and the landed
netlists, and its cases were worked by hand. These five findings shaped the
circuits that were then planned in detail (next table).

.. list-table::
   :header-rows: 1
   :widths: 5 40 9 26 20

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R18
     - A mode switch gated by EN. When EN falls in 1.0 V mode the decoder
       opens the short within a nanosecond, the target becomes 1.16 V and
       the amplifier lifts VOUT to 1.08 to 1.16 V in the 0.1 to 0.3 us
       before ON falls. An EN glitch shorter than that, or a VDDD collapse
       with EN high, does the same without turning the regulator off.
     - serious
     - The short is never gated by EN and is closed (the 1.0 V ratio)
       without a valid request, so a disable, a glitch or a loss of VDDD
       can only lower the target.
     - startup in 1.0 V mode with its disables, EN glitches and VDDD drop,
       row startup_overshoot_1v0 (at most 1.05 V); the logic testbench and
       reset test check that high follows MODE whatever EN is.
   * - R19
     - A fast-charge release sensed as VREFF within 1% of VTAP. The closed
       switch ties the two nodes, so the path releases at once, or 9.5% low
       with a weak switch, and leaves the last percent to the 3 MOhm. With
       ON low and the switch closed, the hold-down and the tap fight and ON
       never returns.
     - serious
     - An RC timer alone releases the switch, and the switch is forced open
       whenever ON is low.
     - startup at every corner in both modes, rows startup_fast and
       startup_fast_1v0 (at most 0.5 ms); the filter's own rows.
   * - R20
     - The 1.0 V mode made by resistance below the ladder. Steps shrink to
       0.21% and the range to -1.64% to +1.55%, so a part 2.4% low (3 sigma)
       trims only to -0.89%. The 30 seeds would all pass.
     - moderate
     - The R_top short, with steps of about 0.32% and a range of about
       -2.4% to +2.4%.
     - trim in 1.0 V mode over 30 samples (rows trimmed_output_1v0,
       trim_misses_1v0); the trim procedure's tests of the range.
   * - R21
     - The model's 1 us load step with one pass-device transconductance
       taken at 10 mA. VGATE moves half as far as on the transistors and
       the model's dip is about 20 mV against 43 mV.
     - moderate
     - A large-signal law of the pass device in the model.
     - not built yet; on the open items as the model's pin behaviour.
   * - R22
     - Rows and benches in 1.0 V mode. The VCO model draws iload over 1.2 V,
       so 10 mA is 8.3 mA at 1.0 V, the absolute limits of the 1.2 V rows
       cannot hold, and the light-load gain margin falls to about 5.2 dB.
     - minor
     - Own rows with 1.000 V limits of the same percentages, a current
       source as the VCO's bias in 1.0 V mode, and the gain margin as a row
       in both modes.
     - every bench once per mode through its parameter mode; rows
       gain_margin and gain_margin_1v0.

Review of the modes and fast-charge circuits
--------------------------------------------

The circuits planned against R18 to R22 (the R_top short and its level
shifter, a discharge pulse for the change to 1.0 V, the fast-charge switch
and its timer, and the trim of both modes) were read by one more fresh
reviewer with only the specification and the plan of the change. It worked
the cases by hand and with a few single-device decks of its own. Its four
findings, and the repairs that the first runs of the change asked for, are
below.

.. list-table::
   :header-rows: 1
   :widths: 5 40 9 26 20

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - M1
     - The change from 1.2 to 1.0 V at no load with the planned discharge
       pulse. The plan's discharge times were 1000 times too long: 42 pC
       leaves 210 pF through the divider and bleed in 0.5 us, not 0.5 ms.
       A 330 Ohm pulse would pull VOUT through 0.95 V within about 16 ns,
       before the pass device can take the current over, and its end would
       be a fast 3 mA release.
     - serious
     - No pulse was built. The loop alone moves VOUT to the new level.
     - modechange at every corner at 0 and 10 mA, rows mode_change_low,
       mode_change_high and mode_change_settle.
   * - M2
     - One TRIM input for two codes. A step is 0.40% in 1.2 V mode and
       0.32% in 1.0 V mode, so the 1.2 V code leaves +0.69% in 1.0 V mode
       for a part whose VREFF is 2.5% high.
     - moderate
     - The trim procedure gives a code for each mode, the SoC stores both
       and writes the code of the mode with MODE (Integration in the
       datasheet).
     - trim in both modes over 30 samples, rows trimmed_output_1v0,
       trim_prediction_1v0 and trim_misses_1v0; the trim procedure's test of
       a reading that misses in 1.0 V mode only.
   * - M3
     - CI time. Every bench runs once per mode and the start-up testbench
       gains cases, which by hand comes to 36 minutes on 8 cores.
     - moderate
     - Every start case is 0.4 ms with the fast charge, and the start-up,
       VIN ramp and quiescent transients were cut to what their readings
       need (9.3 ms of start-up transient became 4.4 ms). First order made
       that 48 minutes (clean-clone run of a18f67e); the start-up and VIN ramp testbenches then took
       ngspice's default charge tolerance, the start-up one trtol=3 and a
       0.5 us step limit, the quiescent current came from the running
       operating point, and the model testbench runs its two transistor
       decks side by side (design notes, Start-up testbench in a third of
       the time).
     - the CI time in the README.
   * - M4
     - The Verilog-A model has no MODE pin and would read 1.200 V where the
       transistors give 1.000 V.
     - moderate
     - The model testbench compares the model with the transistors in
       1.2 V mode. The model's modes are open.
     - the open item model_modes.
   * - M5
     - Before the soft start at 0.1 mA, VOUT swung to +0.106 V some 6 us
       after EN and to -0.083 V some 40 us after it (+0.263 and -0.174 V at
       no load, ff_hot). The amplifier's tail turned on within a
       microsecond while the folding sinks waited for their filtered gate
       lines, so the tail filled fold_b up to VIN and fold_b drove the
       floating VOUT through Cc.
     - moderate
     - The tail gate has its own filter of twice the sinks' time constant,
       so the sinks conduct first.
     - hold at every corner at 0 and 0.1 mA, row hold_excursion (at most
       50 mV).
   * - M6
     - "Timestep too small" in an npn13G2 of the core at bandgap restarts,
       disables and VIN ramps, at several corners once the fast charge and
       the modes were in, with every stop moving when a tolerance moved.
     - serious
     - The start-up, VIN ramp and hold testbenches integrate with first
       order and the kit's default current tolerance (design notes, Fast
       charge of the reference filter), and the quiescent current is read
       from the running operating point. What keeps the iteration from
       settling was not found: second order with other tolerances, model
       terms or slower edges still stopped at ff_cold and tt (design
       notes, Second-order integration tried again), and the stop does not
       move with any term of the units' model (design notes, Where the
       start-up stop sits). The start-up testbench runs at a charge
       tolerance of 10 fC and trtol=3, read against the tight set at every
       corner, and the start-up and hold testbenches run once more at
       their tight sets wherever ngspice stops the timestep, as it did at
       seven of forty runs at the crossings (design notes, Start-up
       testbench in a third of the time).
     - startup, bgstart and hold at every corner in both modes (the
       sign-off run named in the README) and at the ten crossings in both
       modes (RASLO crossings document).
   * - M7
     - The regulator never turned on at the crossing of sf transistors with
       bcs passives at 2.75 V and 85 C. The VREFF comparator's output only
       reached 0.48 V, too little for its NMOS gain stage against its
       0.1 uA load, so the enable wait never began.
     - serious
     - A gain stage four times as wide.
     - hold and startup at the crossings (``make crossings``, RASLO
       crossings document).
   * - M8
     - With VIN settled before EN, fold_b rests at VIN at tt, ss_cold and
       ff_cold, and the sinks pull VOUT at no load over 50 mV below VSS
       through Cc.
     - minor
     - No change, documented as failing.
     - the open item hold_vin_settled
