# RASLO

RASLO is an ultra-low-noise linear regulator hard macro on IHP SG13G2. It makes
1.200 V, or 1.000 V with MODE high, at up to 10 mA from a 2.25 to 2.75 V rail
and supplies the VCO of a radio synthesizer. Its output noise is set by the reference, so the bandgap tap
passes through an on-chip RC low-pass (3 MOhm of rhigh into about 100 pF of
cap_cmim stacked over sg13_hv MOS capacitance, a pole near 500 Hz) before it
reaches the error amplifier. At every start a switch across the rhigh chain
charges the filter from the tap for about 100 us, so the start-up takes about
0.15 ms instead of 1.3 ms. A 4-bit trim moves the output by about 0.4% a step
over a range of -3% to +3% (0.32% a step over about -2.4% to +2.4% in 1.0 V
mode).

Every block is a hand-written SPICE subcircuit on the kit's devices, simulated
in ngspice. The bandgap core and the reference filter are drawn from the kit's
PCells and run extracted in every testbench of the regulator; the other blocks
are simulated from their schematics. A Verilog-A model with the macro's pins,
its parameters taken from the blocks at each corner, agrees with the
transistors at all 16 trim codes in 1.2 V mode (it has no MODE pin yet). The trim decoder has a self-checking
testbench and a reset test in Icarus and goes through the kit's OpenROAD flow.
The RASLO datasheet (in doc/) is what an SoC team reads before it places RASLO.

## Block diagram

```
VIN ──┬──────────────┬─────────────────────────┬──────────────────────┐
      │              │                         │                      │
 bandgap_amp ─VBG─ bandgap_core ─VTAP─ ref_filter ─VREFF─►(−) error_amp ─VGATE─ pass_device ─┬─ VOUT
 (start-up, IBIAS,  (npn 8:64)    0.6 V  (3 MOhm, 100 pF)       (+)◄─VFB─ feedback_ladder ◄──┤
  READY)                                   ▲ held at VSS                     ▲ SEL[15:0]   output_cap
                                           │ while ON is low,                │ SHORT       (200 pF, bleed)
                                           │ tied to VTAP ~100 us after ON   │
VDDD ─ EN ─ enable_shifter ─ EN_HV ─► bandgap       mode_shifter ◄─ HIGH ─ trim_decoder ◄─ TRIM[3:0], MODE
                 ▲ READY, VREFF  └─ ON, ONB, CHARGEB ─► ref_filter, pass_device
```

ON is EN_HV and READY, and once ON falls it stays low until VREFF has read
below about 30 mV for about 120 us, which also lets the bandgap and the
amplifier bias settle. While ON is low, VREFF is held at VSS and VGATE
at VIN, so every start (a first enable, a short disable, a VIN ramp or dip) is
a soft start through the filter. When ON rises, the timer in enable_shifter
closes the fast-charge switch of ref_filter (VTAP to VREFF) for about 100 us
(77 us at ff_hot, 137 us at ss_cold), and it closes again only after ON has
fallen and risen.

The decoder raises HIGH (1.2 V requested) whenever MODE is low, whatever EN
is. mode_shifter carries it to VIN level, and its output SHORT closes the hv
NMOS across the 4 kOhm of R_top next to VFB unless 1.2 V is requested with
VDDD present. So the divider's default is the 1.0 V ratio, and a disable or
a loss of VDDD can only lower the target.

## Pins

| Pin | Direction | Level | Function |
|---|---|---|---|
| VIN | supply | 2.25 to 2.75 V | input rail |
| VSS | ground | 0 V | analog and control ground |
| VOUT | output | 1.200 or 1.000 V, 0 to 10 mA | regulated supply to the VCO, 200 pF on chip |
| VDDD | supply | 1.08 to 1.32 V | supply of the trim decoder and ladder switches |
| EN | input | VDDD CMOS | regulator on when high |
| TRIM[3:0] | input | VDDD CMOS | trim code, 8 is the centre, higher codes give a higher output |
| MODE | input | VDDD CMOS | output level, low for 1.200 V, high for 1.000 V |

The top cell is `ip/raslo.sp` (`.subckt raslo vin vss vout vddd en trim3 trim2
trim1 trim0 mode`). Its parameter `loop_break` is for the loop-gain testbench only
and must stay 0 in a design.

## Results

The figures below come from the run of `.ci/run` on a clean clone of commit
73c23e3 (8 cores, empty HOME), at the corners of the specification: tt
(2.5 V, 27 C), ss_cold and ss_hot (2.25 V, -40 and 85 C, wcs passives and
npn), ff_cold and ff_hot (2.75 V, -40 and 85 C, bcs). The Worst column gives
the worst corner. Every figure is on transistors: the whole regulator with
the bandgap core and the reference filter from their extracted layouts and
every other block from its schematic with estimated wire loads.

| Row | Limit | tt | Worst, where |
|---|---|---|---|
| Output noise, 10 kHz to 1 MHz, 10 mA (noise) | at most 80 uVrms | 26.7 uVrms | 29.7 uVrms, ff_hot |
| Output noise density at 10 kHz (noise, stretch) | at most 120 nV/rtHz | 54.5 nV/rtHz | 66.5 nV/rtHz, ff_hot |
| PSRR at 100 kHz, 10 mA (psrr) | at least 25 dB | 46.2 dB | 44.4 dB, ss_hot |
| PSRR at 1 MHz (psrr, stretch) | at least 20 dB | 32.3 dB | 31.6 dB, ss_hot |
| VDDD rejection at 100 kHz, codes 0, 8 and 15 (psrr, own) | at least 60 dB | 75.2 dB | 69.9 dB, ss_cold |
| Loop phase margin at 0.1 and 10 mA (loopgain) | at least 45 deg | 92.3 and 93.6 deg | 91.3 deg, ff_hot at 0.1 mA |
| Loop phase margin with no load (loopgain) | at least 45 deg | 90.6 deg | 89.4 deg, ff_hot |
| Loop gain margin at 0, 0.1 and 10 mA (loopgain, own) | at least 6 dB | 11.5 dB | 10.9 dB, ff_cold at 0.1 mA |
| Quiescent current at no load (quiescent) | at most 200 uA | 183.1 uA | tt only |
| Quiescent current, every corner, 2.25 and 2.75 V (quiescent, own) | at most 250 uA | 182.8 uA | 218.8 uA, ff_hot at 2.25 V |
| Start-up to within 1%, 10 mA (startup; own row startup_fast at most 0.5 ms) | at most 3 ms | 0.154 ms | 0.192 ms, ss_cold |
| Output at code 8 under 10 mA (startup, function_typical and function_corners) | 1.194 to 1.206 V (tt), 1.164 to 1.236 V | 1.2013 V | 1.1964 V ff_cold, 1.2086 V ss_hot |
| Highest output over every start case, 0, 0.1 and 10 mA (startup) | at most 1.26 V | 1.2019 V | 1.2094 V, ss_hot |
| Largest output before the soft start, VIN rising 5 us before EN, 0 and 0.1 mA (hold, own) | at most 50 mV | 10.2 mV | 15.4 mV, ff_hot, no load |
| Highest output on 10 us and 1 ms VIN ramps with EN high (bgstart) | at most 1.26 V | 1.2019 V | 1.2105 V, ss_hot |
| Bandgap tap after a slow supply ramp (bgstart) | 0.57 to 0.63 V | 0.6009 V | 0.5985 V ff_hot, 0.6045 V ss_hot |
| Bandgap amplifier phase margin, switch open and closed (bgloop) | at least 45 deg | 72.9 and 73.2 deg | 67.3 deg, ss_cold, switch open |
| Output after trim, 30 samples (trim) | 1.194 to 1.206 V | 1.1978 to 1.2024 V | tt only |
| Output at the trim code over supply, load and temperature (regulation) | 1.176 to 1.224 V | 1.1997 to 1.2019 V | 1.1951 V, ss_cold, -40 C |
| The same, 10 mismatch samples at tt (regulation, own) | 1.176 to 1.224 V | 1.1899 to 1.2041 V | tt only |
| 1 us load steps, lowest and highest (loadstep, own) | 1.14 to 1.26 V | 1.1763 and 1.2316 V | 1.1698 V ff_hot, 1.2457 V ss_hot |
| 1 ns load steps, highest (loadstep, own stretch) | at most 1.5 V | 2.0169 V | 2.0375 V, ss_cold (unmet) |
| Mode change with EN high at 0 and 10 mA, lowest and highest (modechange, own) | 0.95 to 1.26 V | 0.9984 and 1.2034 V | 0.9855 V ff_cold, 1.2103 V ss_hot |
| Mode change, settled within 1% (modechange, own) | at most 100 us | 0.82 us | 1.22 us, ss_hot |

With VIN settled before EN rises, the own row hold_excursion fails at no load
at tt, ss_cold and ff_cold, where VOUT is pulled below VSS by more than 50 mV
before the soft start. No testbench of the project runs that case, so it
stands in `signoff/pending` as hold_vin_settled.

Rows of the 1.0 V mode, from the same run:

| Row | Limit | tt | Worst, where |
|---|---|---|---|
| Noise, 10 kHz to 1 MHz (noise_rms_1v0) | at most 80 uVrms | 22.6 uVrms | 25.2 uVrms, ss_hot |
| Noise density at 10 kHz (noise_10k_1v0, stretch) | at most 120 nV/rtHz | 44.9 nV/rtHz | 54.9 nV/rtHz, ff_hot |
| PSRR at 100 kHz (psrr_100k_1v0) | at least 25 dB | 54.7 dB | 50.7 dB, ss_hot |
| PSRR at 1 MHz (psrr_1m_1v0, stretch) | at least 20 dB | 40.8 dB | 38.0 dB, ss_hot |
| Phase margin at 0, 0.1 and 10 mA (phase_margin_1v0) | at least 45 deg | 90.5 deg | 88.9 deg, ff_hot, no load |
| Gain margin at 0, 0.1 and 10 mA (gain_margin_1v0) | at least 6 dB | 10.0 dB | 9.36 dB, ff_cold at 0.1 mA |
| Quiescent current (quiescent_1v0) | at most 200 uA | 178.8 uA | tt only |
| Start-up to within 1%, 10 and 0.1 mA (startup_fast_1v0, startup_fast_light_1v0) | at most 0.5 ms | 0.154 ms | 0.192 ms, ss_cold |
| Output at code 8 under 10 mA (function_typical_1v0, function_corners_1v0) | 0.995 to 1.005 V (tt), 0.97 to 1.03 V | 1.0017 V | 0.9975 V ff_cold, 1.0081 V ss_hot |
| Highest output over every start case (startup_overshoot_1v0) | at most 1.05 V | 1.0177 V | 1.0279 V, ss_hot |
| Highest output on VIN ramps (ramp_overshoot_1v0) | at most 1.05 V | 1.0028 V | 1.0113 V, ss_hot |
| Bandgap tap after a slow supply ramp (bandgap_startup_1v0) | 0.57 to 0.63 V | 0.6009 V | 0.5985 V ff_hot, 0.6045 V ss_hot |
| Output after trim, 30 samples (trimmed_output_1v0) | 0.995 to 1.005 V | 0.9987 to 1.0016 V | tt only |
| Output at the trim code over supply, load and temperature (regulation_low_1v0, regulation_high_1v0) | 0.98 to 1.02 V | 0.9970 to 0.9993 V | 1.0024 V, ss_cold, 85 C |
| 1 us load steps (load_step_low_1v0, load_step_high_1v0) | 0.95 to 1.05 V | 0.9764 and 1.0297 V | 0.9706 V ff_hot, 1.0426 V ss_hot |

The trim procedure's own rows, over the same 30 samples at tt: its prediction
was within 0.0458 mV of the trimmed output in 1.2 V mode and 0.3161 mV in
1.0 V mode (at most 0.5 mV), and no sample missed in either mode. The model
testbench's rows are in the RASLO datasheet.

## Drawn blocks

The bandgap core and the reference filter are drawn by `layout/draw.py`
(`make layout`) from the kit's PCells and signed off on their own, each with
the tt, ss_cold and ff_hot corners, in the same `.ci/run`.

| Cell | Area | DRC, LVS | Own rows |
|---|---|---|---|
| bandgap_core | 8277.7 um2 (150.0 by 55.2 um) | clean, match | tap with the amplifier as schematic, 0.57 to 0.63 V; our own LU.b and wide-metal counts, 0 |
| ref_filter | 31127 um2 (224.1 by 138.9 um) | clean, match | filter pole 300 to 1000 Hz; fast-charge settling, release step and open-switch offset; our own LU.b and wide-metal counts, 0 |

The npn pair of the core is one array of 14 by 8 units, eight 3 by 3 tiles
each with a small-side unit in the middle, inside a ring of 40 dummies and
substrate ties (`doc/bandgap_core_layout.png`). The filter's MIM plates
cover the hv NMOS rows, with the rhigh segments below them
(`doc/ref_filter_layout.png`). Our own rule script
(`scripts/layout_rules.py`) counts every gap beside wide metal that a shape
of ours makes, and counts apart only a gap that the kit's npn13G2 cells make
alone, which we cannot change. A stretch row prints that second count and
gates nothing. The planted layout fault, a filter resistor joint left out of
the drawing, is caught by LVS of the reference filter.

## Production trim

The tester reads VOUT at code 8 in 1.2 V mode (27 C, 2.5 V, 1 mA) and asks the
trim procedure for a code for each mode. It uses the exact ladder ratio, with
R_top of 12 kOhm (8 kOhm and the 12 Ohm R_top short in 1.0 V mode), R_fix of
11.328 kOhm, steps of 96 Ohm, a 3 Ohm switch across the steps beneath it and
the open switches' leakage at 27 C, and predicts the residual error of each
mode. The SoC stores both codes and drives TRIM[3:0] with the code of the mode
that MODE selects. The reading cannot see the mismatch of the shorted
segment against the rest of the ladder, so R_top's three segments and R_fix
are 6 um wide rppd, which holds the 1.0 V prediction within 0.32 mV over the
30 mismatch samples.

```
$ python3 -m raslo.trim 1.19
code_1v2 = 10
vout_predicted_1v2_v = 1.199669
residual_1v2_pct = -0.0276
code_1v0 = 10
vout_predicted_1v0_v = 0.998739
residual_1v0_pct = -0.1261
```

A part whose predicted residual is beyond 0.5% in either mode is a miss: the
procedure prints the codes, names each miss and exits with code 1 (a reading
of 1.15 V, for example, leaves -1.33% at code 15 in 1.2 V mode). A missing or
garbled reading, or one outside 0.6 to 2.4 V, is refused with exit code 2.

## Building and checking

The project needs the IHP SG13G2 kit in `$PDK_ROOT`, ngspice 45, Yosys with
read_slang, Icarus Verilog, OpenVAF, the kit's OpenROAD flow in `$FLOW_HOME`,
KLayout's Python module in `$PYTHON_EXE`, Python 3 with numpy and pytest
(matplotlib for `make plots`), and the sign-off command `signoff`, which the
project needs and does not contain. The
sign-off judges every row of the specification over the corners and mismatch
samples. Its last line is its verdict, and only SIGNOFF PASS means signed off.
SIGNOFF OPEN means that every failing item is on the list of open items
(`signoff/pending`).

| Command | What it does |
|---|---|
| `make` | synthesises the trim decoder onto the kit's standard cells, draws the bandgap core and the reference filter, extracts the core, and compiles the Verilog-A model |
| `make model` | compiles `model/raslo.va` with OpenVAF into build/model/raslo.osdi |
| `make logic-bench` | the decoder's self-checking testbench and reset test in Icarus, on the RTL and the netlist |
| `make flow` | the decoder through the kit's OpenROAD flow into build/flow, timed at the slow and fast corners |
| `make layout` | draws the two analog cells into build/layout/ and writes the core's extracted netlist with npn self-heating off |
| `make pictures` | renders the two drawn cells into the PNG pictures in doc/ |
| `make sim` | runs the start-up testbench at tt and prints its figures |
| `make check` | the test command of CI: builds, runs the unit tests, then `signoff run` on every configuration in signoff/ |
| `make plots` | runs the noise, psrr, loopgain, startup, loadstep, model, modechange and trim testbenches at tt, each in its own run folder under build/plots that is kept while its inputs are unchanged, and draws the datasheet's curves in both modes into doc/ (23 minutes from scratch with `make -j2 plots JOBS=2` on 8 cores shared with a crossings run, most of it the start-up testbench) |
| `make records` | the model at 16 codes with its spectra from -40 to 85 C, and the load steps at edges from 1 ns to 1 us, written to doc/records_*.csv with their failures, outside CI (4 min 45 s on the same clone) |
| `make crossings` | each block's shortest testbench at ten crossings of the specification's ranges (benches/crossings.toml), outside CI |

`.ci/run` installs what the checks use, runs `make check` and prints the open
items.

## Files

| Folder | Contents |
|---|---|
| ip/ | one subcircuit per block, and the top cell |
| model/ | the Verilog-A model of the macro |
| rtl/ | the trim decoder in SystemVerilog |
| flow/ | the decoder's settings and constraints for the kit's OpenROAD flow, and our own timing script |
| layout/ | the drawing script of the bandgap core and the reference filter |
| scripts/ | the decoder's Yosys script and netlist writer, our own layout rule script, the npn self-heating edit of the extracted core, the layout picture, the datasheet's curves and the record writers |
| benches/ | ngspice testbenches, the command testbenches (trim, regulation, model, logic, flow) and the records' testbenches |
| raslo/ | the production trim procedure and its ladder ratio, the bench driver, the model testbench's readings, and the reader of what `signoff sim` leaves in its run folder |
| signoff/ | the sign-off configuration, the specification's limits and the open items |
| tests/ | unit tests, and planted faults in tests/faults |
| doc/ | the datasheet with its curves and records, the design review, the design notes, the crossings and the pictures of the drawn cells |

## Status

The 1.0 V mode (MODE pin, R_top short, level shifter, trim of both modes),
the fast-charge path of the filter with its drawing, the mode-change and hold
testbenches, the rows of the 1.0 V mode and the gain-margin rows are built.
The run of `.ci/run` on a clean clone of 990e6c5 (8 cores, empty HOME) took
1213 s (20.2 minutes) and exited 0. The one of 73c23e3, whose figures the
tables above give, took 1173 s, and the two runs printed the same figures.
The run on a clean clone of ee2f3a5, whose sources differ from 990e6c5 only
in documents and the open items, exited 0 with every configuration at
SIGNOFF PASS, and its noise, phase margin, start-up peak and stretch rows,
the ones compared, read as the tables above. It took 1934 s (32.2 minutes),
over the 25 minute target (regulator rows 1614 s, planted faults 236 s), on
an 8-core machine that was slower per core. There `signoff sim
signoff/raslo.toml startup --corner tt` alone took 1041 s of CPU for its two
runs, where the design notes give 293 to 328 s a run with six to eight runs
at a time. At that speed a 2-core machine would take about three times as
long, about 97 minutes, which was not run.
The run on a clean clone of 2b2b505, after the bandgap core's
collector-to-base straps moved to 0.25 um from the npn emitter strap (M1.e),
exited 0 in 2372 s (39.5 minutes) on that slower machine, with every
configuration at SIGNOFF PASS (regulator rows 61 of 61 in 2032 s, planted
faults 3 of 3 in 248 s, 346 unit tests), and every worst figure of the
tables above read the same to the digits quoted. Its run folders add up to
about 14,800 s, so a 2-core machine that slow would take about 145 minutes,
over the 120 minute limit; one as fast as the machine of the earlier runs,
about 90 minutes. Neither was run.
In the run of 990e6c5 the sign-off of each configuration,
signoff/bandgap_core.toml, signoff/ref_filter.toml and signoff/raslo.toml,
ended SIGNOFF PASS, with all 61 rows of the regulator met (1010 s) and its
three planted faults caught (150 s). The open items in
`signoff/pending` are the slew path (1 ns load edges, a stretch row), the
model's modes (the Verilog-A model has no MODE pin yet), the npn13G2
timestep stop, whose cause is not found, the output before the soft start
with VIN settled before EN, and the time of `.ci/run`, over its 25 minute
target.

The simulations of the run of 990e6c5 took about 7,900 s of CPU by the run
folders' times. A 2-core machine as fast takes about three times as long,
about an hour, which was not run. The start-up, VIN
ramp and hold transients integrate at first order, because the kit's
npn13G2 model stops the timestep at second order at some corners, and the
start-up one at trtol=3 with a 10 fC charge tolerance, which reads within
0.19 mV of the tight set (RASLO design notes, "Start-up testbench in a third
of the time"). Wherever ngspice stops the timestep, the start-up testbench
runs a deck once more at a second set (trtol=2) and then at its tight set,
and the hold testbench at its tight set. In that run no deck needed it; in
the run of 2b2b505 the start-up runs at ss_cold, ff_cold and ff_cold in
1.0 V mode took their figures from the second set, and the hold run at
ff_cold at no load from the tight set.
At the crossings of the specification's ranges, in both modes, every row
that runs there is met and every transient ran to its end, seven of them at
the tight set (RASLO crossings document). The quiescent testbench, now an
operating point, was not run again at the crossings. What keeps ngspice's
iteration from settling at those stops is not found.

The design review of the plan and its fixes are in the RASLO design review,
and every failure met while designing is in the RASLO design notes (both in
doc/).
