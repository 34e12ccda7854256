Notes on the datasheet curves
=============================

Each entry is a problem met while drawing the datasheet's curves in both
output modes, with its cause and the fix. Figures name the run that showed
them.

Runs
----

A second run with ``--at mode=1`` repeated the 1.0 V cases
  ``signoff sim signoff/raslo.toml startup --corner tt`` already runs the
  1.0 V mode (run folder ``tt_mode_1``), because our own rows such as
  startup_fast_1v0 are set at mode 1. A run of the same bench with
  ``--at mode=1`` started in parallel gave a third ngspice run of the same
  case, in a folder named ``tt_mode_1.0``, and was stopped. ``make plots``
  now runs every bench once without ``--at``, and reads both modes from
  that run.

The start-up bench's 0.1 mA run takes about 24 minutes
  The 0.1 mA run simulates all nine cases (3.6 ms at a 0.25 us step with
  first-order integration), and the tt run of both modes took from 11:14
  to 11:38 with two runs at once (``signoff sim signoff/raslo.toml startup
  --corner tt -j 2 --out build/plots/startup``). Each bench now has its own
  run folder under build/plots, which make keeps while the benches, blocks
  and configuration are unchanged, so the curves can be drawn again without
  that run.

Command benches print to command.log
  The trim bench's figures of each sample are in ``command.log`` of the
  sample's folder (``tt_sample_N`` and ``tt_mode_1_sample_N``), not in
  ``run.log``. Our .gitignore drops every ``*.log``, so the test input
  with those lines is kept as ``tests/cases/plots_trim_command.txt``.

Curves
------

The start-up curve ends before the 0.5 ms limit
  Each case of the start-up bench lasts 0.4 ms from its EN edge, and the
  10 mA run stops after the first case. The curves end at 0.4 ms after EN,
  and the limit is drawn beyond them. Every curve is within 1% of its
  final value by 0.154 ms (startup testbench, tt, both modes and loads).

A missed row stopped make before the last benches ran
  The trim run exits 1 because trim_prediction_1v0 is missed (0.9796 mV
  at sample 23 in 1.0 V mode, 6 of 30 samples over 0.5 mV, ``signoff sim
  signoff/raslo.toml trim --corner tt -j 2 --out build/plots/trim``), a
  row already listed as open. signoff sim gives the same exit status for a
  missed row and for a failed run, so the run rule no longer stops there. It
  prints the status and keeps the run, and scripts/plots.py stops on any
  curve or figure that a failed run left out.

The mode change curve has no MODE trace
  The modechange bench saves VOUT, the latch source and the two DC levels
  of the MODE pin, not the pin itself, and a wrdata of a vector that is not
  saved would void the run. The curve marks the MODE edges at 20 and 220 us
  from the bench's PWL instead.
