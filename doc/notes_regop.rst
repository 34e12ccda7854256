Notes on the regulation testbench's operating points
====================================================

The regulation testbench reads VOUT at the centre code (27 C, 2.5 V, 1 mA),
chooses the trim code from it, and then reads VOUT at that code at 2.25,
2.5 and 2.75 V with 0.1 and 10 mA. Every reading is a DC operating point of
the whole regulator, solved in ngspice by raslo/bench.py. Each entry below
is a failure or an attempt, with its cause and the result, and names the run
that showed it.

The scratch runs below used copies of the header and cell netlist of the
clean-clone sign-off run of 4b97d83 (its folders under
build/signoff/raslo/spec/regulation), with the decks of this worktree.

Failure at mismatch sample 2, tt, 85 C
--------------------------------------

The point held the latch only through its source
  In the clean-clone run, the point at 2.5 V and 10 mA of sample 2 (tt,
  85 C, code 6) carried 131 uA in the 0 V source from the latch output to
  VIN, and the retry from the running state's nodeset stopped with
  "Transient op failed, timestep too small". Plain Newton, dynamic and true
  gmin stepping and source stepping had all failed, and ngspice had taken
  its last resort, a transient of 10 us in 100 ns steps whose last point it
  returns as the operating point. That point is not a DC state:

  ==========  ==========  =============================================
  Node        Volts       Why
  ==========  ==========  =============================================
  dly         0.031       0.1 uA into 10 pF for a few us, far from full
  armed       0.000       the delay is below the inverter threshold
  reset       0.000       EN_HV and READY are both high
  ready       2.498       the bandgap mirror runs
  q           2.498       held by the 0 V source only
  qb          0.000
  vreff       0.210       the filter is still charging
  vbg         0.897       the bandgap is still starting
  vout        0.426
  ==========  ==========  =============================================

  With armed low the latch is held reset, so the source fought XMqn3. The
  same deck with a 20 us fallback ends at dly = 0.140 V, VREFF = 0.232 V
  and VOUT = 0.465 V, so the state moves with the length of the fallback.
  With only a nodeset of dly at VIN and no source at all, gmin stepping
  converges to the running state (VOUT = 1.203992 V, dly and q at VIN). All
  three were scratch runs of that sample's deck.

The circuit has one DC state with EN and READY high
  The delay charges whenever dly_en is low, and dly_en is
  not (reset_b and (low or q)). With q low, ONB holds VREFF down, so low is
  high and the delay charges anyway. Once armed is high, qb is pulled low
  and q is simply not reset. So there is no second state with EN high, and
  ip/enable_shifter.sp is unchanged. The fault was in how the testbench
  solved the point. The earlier latch could be set by the 0 V source at any
  level of dly, so a solution from an empty delay looked sound. The latch is
  now held reset until the delay fills, so such a solution fails the check.

Fix: hold the delay at VIN as well, and reject the transient fallback
  A second 0 V source now runs from dly to VIN, and its current is checked
  against the same 10 nA as the latch's. In the running state the delay's
  PMOS switch holds dly at VIN, so this source carries leakage only (8.5 pA
  at most over the 36 runs of the mismatch check below). With it, sample 2
  converges at the first attempt in dynamic gmin stepping.

  Holding both nodes is not enough. With gmin stepping turned off
  (.option gminsteps=0) on the same deck, source stepping failed and the
  transient fallback returned VOUT = 0.4257 V, with 20 pA in the latch
  source and 103 pA in the delay source. Both checks passed on a point that
  is not a DC state. The testbench now treats ngspice's note "Transient op
  started" as a failure and solves the point again from the running state's
  design values. No point of the clean-clone run other than the failing ones
  used the fallback, so this costs nothing elsewhere.

Result over mismatch
  ``signoff sim signoff/raslo.toml regulation --corner tt --samples 10
  --at temp=-40,27,85 -j 2 --out build/runs/regop_mismatch`` ran all 36
  runs (30 samples and the six tt rows of both modes) with no retry and no
  gmin stepping failure. Sample 2 at 85 C now reads 1.203964 to 1.204594 V
  at code 6. The rows read 1.190489 V lowest (sample 5, -40 C) and
  1.204594 V highest (sample 2, 85 C) against 1.176 and 1.224 V. The 35 runs
  that also ran in the clean-clone run agree with it to the printed 1 uV.

Result at the corners
  ``signoff sim signoff/raslo.toml regulation --samples 0 -j 2 --out
  build/runs/regop_corners`` ran the five corners at -40, 27 and 85 C in
  both modes (30 runs) with no retry and at most 26 pA in either source.
  regulation_low reads 1.195021 V (ss_cold, -40 C), regulation_high
  1.201928 V (tt, 27 C), regulation_low_1v0 0.997123 V (tt, -40 C) and
  regulation_high_1v0 1.002194 V (ss_cold, 85 C). All 30 runs agree with
  the clean-clone run to the printed 1 uV.

Cost
----

One sweep for the six held points
  Each operating point took about 1 s to read the deck and 4 to 8 s of
  dynamic gmin stepping (about 1400 to 2300 Newton iterations of 3.5 ms),
  and a second op in one session after alter starts from scratch again (5.8
  s each, scratch run at sample 2, 85 C). A DC sweep keeps each solution as
  the next one's start, but a nested sweep of supply and load jumped back at
  every wrap. A 10 mA load step took more than the 50 iterations of a sweep
  step and fell back to gmin stepping (1600 iterations), while steps of
  about 1 mA took three.

  The six held points are therefore one DC sweep of a path variable. VIN is
  a B source that follows a pwl table of the path. The load is the VCO model
  at 1 A on a copy of VOUT, scaled by a second pwl table. Its current is
  exactly that of the model at the point's load in either mode, and the
  frame's own load is set to zero. The path visits 2.25, 2.5 and 2.75 V at
  0.1 mA and then 2.75, 2.5 and 2.25 V at 10 mA, in steps of at most 50 mV
  and 0.5 mA (40 steps), and only its first point is solved from scratch.
  Every point's two sources are checked as before, and the sweep must
  report all of its steps. Plain Newton from scratch had failed at every
  point of the clean-clone run, so the decks set ``.option noopiter``, which
  saves about 100 iterations an op.

  The centre point stays a run of its own. The code of the held points
  comes from its reading, it runs at 27 C rather than the run's
  temperature, and a second op in the same session would start from
  scratch anyway.

CPU time before and after
  Measured with /usr/bin/time around ``python3 benches/regulation.py``, one
  run at a time, on the clean-clone run's header and cells:

  =====================  ==========  ==========
  Run                    Before (s)  After (s)
  =====================  ==========  ==========
  tt, 27 C               58.7        19.6
  tt, 85 C, sample 1     59.9        12.0
  =====================  ==========  ==========

  Before is commit c66df24 and after is this change. The time after
  depends on how long gmin stepping takes at the two points solved from
  scratch. The readings agree point by point to the printed 1 uV in both
  runs (at tt, 1.201878 to 1.201928 V at 0.1 mA and 1.201518 to 1.201573 V
  at 10 mA). In the sign-off's mismatch
  check above, 36 runs on two workers took 893 s of CPU in all, about 25 s a
  run with signoff's own work, against about 75 s a run in the clean-clone
  run.

Nodesets from the centre point did not help
  We tried to start the held path from the centre's solution, with a
  nodeset on each of its 648 plain nodes (tt, 85 C, sample 1, scratch run).
  Plain Newton still failed in its 100 iterations, since the internal nodes
  of the kit's devices cannot be given a nodeset, and gmin stepping ran as
  before (1455 iterations for the whole path, 18.6 s). The held path
  therefore starts from scratch, like the centre point.
