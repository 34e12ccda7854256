Fast charge of the reference filter
===================================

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
-----------------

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
-------

VREFF spine left 20 nm short of the chain
  The Metal2 run down to the switch's drain stopped at the segment's edge
  while the spine began 20 nm above it, so LVS found the drain on a net of
  its own (``signoff extract signoff/ref_filter.toml ref_filter``). The run
  now overlaps the spine by 0.5 um.

Testbenches
-----------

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
  The startup testbench stops now and then with "timestep too small" on an
  npn13G2 of the extracted core, at a disable, at a bandgap restart or as
  ON rises, and which case stops moves with every change of tolerance
  (``signoff sim signoff/raslo.toml startup`` at tt, ss_cold and ff_hot in
  both modes). Raising itl4 to 50 or vntol to 10 uV did not help, and a
  slower gate drive of the switch did not either (working decks from the
  run folders). A shunt of 1 TOhm from every node to VSS (rshunt=1e12)
  with trtol=1 let ss_cold and ff_hot pass in 1.2 V mode and ff_hot in
  1.0 V mode, and the startup, quiescent and VIN ramp testbenches set both.
  The shunt draws 1 pA a volt, which no reading can see. A junction gmin
  of 10 pS let tt pass in 1.2 V mode but stopped ff_hot, so it is not used.
  With these options the startup runs still stop at tt in both modes
  (1.2 V mode at 1.39 ms, as ON rises after the glitches, 1.0 V mode at
  0.41 ms, the first disable), at ss_cold in 1.0 V mode (2.98 ms, as ON
  rises after the 10 us disable) and at ff_cold in 1.2 V mode (0.9 us into
  the VIN ramp), and the VIN ramp testbench stops at tt (0.13 ms). With the
  tolerance of the first release alone (reltol=1e-3) ff_cold stopped at
  1.1 us and the VIN ramp testbench at 9.8 us, both during the 10 us VIN
  ramp. The extracted core is the same as before. In a working deck of
  the VIN ramp testbench at tt (from its run folder, 60 us), the enable
  shifter of the first release with chargeb held at VIN ramps through,
  the enable shifter with the timer alone stops at 1.7 us, and the
  present one stops at 9.8 us. Without the timer's 10 pF the ramp passes,
  but with an MOS capacitor in its place it stops at 2.4 us, so the stop
  follows small changes anywhere in the circuit rather than one device,
  although none of the new devices carries current during the ramp. No
  cure has been found, and until one is, the start-up and ramp rows cannot
  be judged at those corners.

Output before the soft start
  Between EN and ON, VOUT rises to 0.16 V at 0.1 mA and 0.26 V at no load
  at ff_hot (vout_before_start_v, startup at ff_hot), against the 0.05 V of
  the own row output_before_start. The switch is open while ON is low, so
  the fast-charge path plays no part in it. VREFF itself read 0.09 V 5 us
  after EN with the hold-down on (working deck from the run folder at
  ff_hot, 10 mA), so the error amplifier's input side is where to look.
  The row stands unmet until that is mended.
