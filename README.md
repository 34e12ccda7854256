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
4b97d83 (8 cores, empty HOME), read from its run folders while its sign-off
of signoff/raslo.toml was still under way (the commits after it change only
documents and the open items), at the corners of the specification: tt
(2.5 V, 27 C), ss_cold and ss_hot (2.25 V, -40 and 85 C, wcs passives and
npn), ff_cold and ff_hot (2.75 V, -40 and 85 C, bcs). The last line of that
sign-off, its planted faults and its time had not been reached when this was
written (see Status). The Worst column gives the worst corner.

"Extracted core" means the whole regulator as transistors, with the bandgap
core and the reference filter from their extracted layouts and every other
block from its schematic with estimated wire loads. "Schematic" means every
block from its schematic.

| Row | Limit | tt | Worst, where | Source |
|---|---|---|---|---|
| Output noise, 10 kHz to 1 MHz, 10 mA (noise) | at most 80 uVrms | 26.7 uVrms | 29.7 uVrms, ff_hot | extracted core |
| Output noise density at 10 kHz (noise, stretch) | at most 120 nV/rtHz | 55.0 nV/rtHz | 66.9 nV/rtHz, ff_hot | extracted core |
| PSRR at 100 kHz, 10 mA (psrr) | at least 25 dB | 46.2 dB | 44.5 dB, ss_hot | extracted core |
| PSRR at 1 MHz (psrr, stretch) | at least 20 dB | 32.3 dB | 31.6 dB, ss_hot | extracted core |
| VDDD rejection at 100 kHz, codes 0, 8 and 15 (psrr, own) | at least 60 dB | 75.2 dB | 69.9 dB, ss_cold | extracted core |
| Loop phase margin at 0.1 and 10 mA (loopgain) | at least 45 deg | 92.5 and 93.8 deg | 91.5 deg, ff_hot at 0.1 mA | extracted core |
| Loop phase margin with no load (loopgain) | at least 45 deg | 90.9 deg | 89.6 deg, ff_hot | extracted core |
| Loop gain margin at 0, 0.1 and 10 mA (loopgain, own) | at least 6 dB | 11.6 dB | 10.9 dB, ff_cold at 0.1 mA | extracted core |
| Quiescent current at no load (quiescent) | at most 200 uA | 183.1 uA | tt only | extracted core |
| Quiescent current, every corner, 2.25 and 2.75 V (quiescent, own) | at most 250 uA | 182.8 to 183.1 uA | 218.7 uA, ff_hot at 2.25 V | extracted core |
| Highest output on 10 us and 1 ms VIN ramps with EN high (bgstart) | at most 1.26 V | 1.2020 V | 1.2102 V, ss_hot | extracted core |
| Bandgap tap after a slow supply ramp (bgstart) | 0.57 to 0.63 V | 0.6009 V | 0.5985 V ff_hot, 0.6045 V ss_hot | extracted core |
| Bandgap amplifier phase margin (bgloop) | at least 45 deg | 72.9 deg | 67.3 deg, ss_cold | extracted core |
| Start-up to within 1%, 10 mA (startup, and own row startup_fast at most 0.5 ms) | at most 3 ms | 0.153 ms | 0.192 ms, ss_cold | extracted core |
| Output at code 8 under 10 mA (startup, function_typical and function_corners) | 1.194 to 1.206 V (tt), 1.164 to 1.236 V | 1.2013 V | 1.1968 V ff_hot, 1.2082 V ss_hot | extracted core |
| Highest output over every start case, 0, 0.1 and 10 mA (startup) | at most 1.26 V | 1.2019 V | 1.2090 V, ss_hot | extracted core |
| 1 us load steps, lowest and highest (loadstep, own) | 1.14 to 1.26 V | 1.1763 and 1.2316 V | 1.1700 V ff_hot, 1.2453 V ss_hot | extracted core |
| 1 ns load steps, highest (loadstep, own stretch) | at most 1.5 V | 2.0126 V | 2.0330 V, ss_cold (unmet) | extracted core |
| Mode change with EN high at 0 and 10 mA, lowest and highest (modechange, own) | 0.95 to 1.26 V | 0.9979 and 1.2034 V | 0.9861 V ff_cold, 1.2100 V ss_hot | extracted core |
| Mode change, settled within 1% (modechange, own) | at most 100 us | 0.82 us | 1.22 us, ss_hot | extracted core |

Rows of the 1.0 V mode and the trim, from the same clean-clone run:

| Row | Limit | Figure | Run |
|---|---|---|---|
| Gain margin at 0, 0.1 and 10 mA, 1.0 V mode (gain_margin_1v0) | at least 6 dB | 9.32 dB worst, ff_cold | clean-clone run |
| Phase margin at 0, 0.1 and 10 mA, 1.0 V mode (phase_margin_1v0) | at least 45 deg | 89.1 deg worst, ff_hot | clean-clone run |
| PSRR at 100 kHz, 1.0 V mode (psrr_100k_1v0) | at least 25 dB | 50.7 dB worst | clean-clone run |
| Noise, 10 kHz to 1 MHz, 1.0 V mode (noise_rms_1v0) | at most 80 uVrms | 22.6 uVrms tt, 25.2 worst, ss_hot | clean-clone run |
| 1 us load steps, 1.0 V mode (load_step_low_1v0, load_step_high_1v0) | 0.95 to 1.05 V | 0.9708 V ff_hot, 1.0423 V ss_hot | clean-clone run |
| Quiescent current at tt, 1.0 V mode (quiescent_1v0) | at most 200 uA | 178.8 uA | clean-clone run |
| Largest output before the soft start, 0 and 0.1 mA (hold_excursion) | at most 50 mV | 10.2 mV tt, 15.4 mV worst, ff_hot, no load | clean-clone run |
| Highest output on VIN ramps, 1.0 V mode (ramp_overshoot_1v0) | at most 1.05 V | 1.0028 V tt, 1.0110 V ss_hot | clean-clone run |
| Start-up to within 1% in 1.0 V mode, 10 and 0.1 mA (startup_fast_1v0) | at most 0.5 ms | 0.153 ms tt, 0.191 ms ss_cold | clean-clone run |
| Output at code 8 under 10 mA, 1.0 V mode (function_typical_1v0, function_corners_1v0) | 0.995 to 1.005 V (tt), 0.97 to 1.03 V | 1.0017 V tt, 0.9978 V ff_cold to 1.0079 V ss_hot | clean-clone run |
| Highest output over every start case, 1.0 V mode (startup_overshoot_1v0) | at most 1.05 V | 1.0278 V ss_hot, 1.0135 V ss_cold (the other corners had not ended when this was written; 1.0175 V at tt in a working deck) | clean-clone run |
| Output after trim, 30 samples, 1.2 V mode (trim, trimmed_output) | 1.194 to 1.206 V | 1.1978 to 1.2025 V (before trim 1.1855 to 1.2286 V) | clean-clone run |
| Output after trim, 30 samples, 1.0 V mode (trimmed_output_1v0) | 0.995 to 1.005 V | 0.9985 to 1.0017 V, no miss | clean-clone run |
| Trim prediction error, 30 samples (trim_prediction, trim_prediction_1v0) | at most 0.5 mV | 0.082 mV in 1.2 V mode, 0.980 mV in 1.0 V mode (unmet, open item) | clean-clone run |
| Output at the 1.0 V code over supply, load and temperature (regulation_low_1v0, regulation_high_1v0) | 0.98 to 1.02 V | 0.9971 to 1.0022 V | clean-clone run |
| Bandgap loop phase margin, fast-charge switch closed (bandgap_phase_margin_charging) | at least 45 deg | 73.2 deg tt, 68.4 deg worst, ss_cold | clean-clone run |

- clean-clone run: the run folders of the `.ci/run` named above, extracted core.

The figures of the first release's other rows (trim over 30 samples,
regulation, model agreement, logic and flow) are in the RASLO datasheet with
their runs; they are rerun by the sign-off of this commit.

## Drawn blocks

The bandgap core and the reference filter are drawn by `layout/draw.py`
(`make layout`) from the kit's PCells and signed off on their own, each with
the tt, ss_cold and ff_hot corners, in the same `.ci/run`.

| Cell | Area | DRC, LVS | Own rows |
|---|---|---|---|
| bandgap_core | 8277.7 um2 (150.0 by 55.2 um) | clean, match | tap with the amplifier as schematic, 0.57 to 0.63 V; our own LU.b and wide-metal counts, 0 |
| ref_filter | 30294 um2 (218.1 by 138.9 um) | clean, match | filter pole 300 to 1000 Hz; our own LU.b and wide-metal counts, 0 |

The npn pair of the core is one array of 14 by 8 units, eight 3 by 3 tiles
each with a small-side unit in the middle, inside a ring of 40 dummies and
substrate ties (`doc/bandgap_core_layout.png`). The filter's MIM plates
cover the hv NMOS rows, with the rhigh segments below them
(`doc/ref_filter_layout.png`). Our own rule script
(`scripts/layout_rules.py`) also counts 144 gaps under M1.e as worded inside
the kit's own npn13G2 cells. We cannot change that device and the kit's deck
passes it, so a stretch row prints the count and gates nothing. The planted
layout fault, a filter resistor joint left out of the drawing, is caught by
LVS of the reference filter.

## Production trim

The tester reads VOUT at code 8 in 1.2 V mode (27 C, 2.5 V, 1 mA) and asks the
trim procedure for a code for each mode. It uses the exact ladder ratio, with
R_top of 12 kOhm (8 kOhm and the 12 Ohm R_top short in 1.0 V mode), R_fix of
11.328 kOhm, steps of 96 Ohm, a 3 Ohm switch across the steps beneath it and
the open switches' leakage at 27 C, and predicts the residual error of each
mode. The SoC stores both codes and drives TRIM[3:0] with the code of the mode
that MODE selects.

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
the fast-charge path of the filter with its drawing, the mode-change and
hold testbenches, the gain-margin rows and the crossings with sf and fs
transistors are built. `signoff run` ended SIGNOFF PASS on
signoff/bandgap_core.toml and signoff/ref_filter.toml in the clean-clone run
of 4b97d83. Its sign-off of signoff/raslo.toml had not ended when this was
written, and its start-up testbench runs for about 15 CPU minutes a corner
with first-order integration, so that run takes well over the 25 minutes
aimed at for CI on 8 cores. The open items in `signoff/pending` are the slew
path (1 ns load edges, a stretch row), the model's modes (the Verilog-A
model has no MODE pin yet), the trim prediction in 1.0 V mode (0.980 mV
against 0.5 mV), and the regulation rows over mismatch, whose operating point
failed at one of 30 runs (sample 2, tt, 85 C). That run of `.ci/run` took
3639 s and its sign-off of signoff/raslo.toml ended SIGNOFF FAIL on these
three rows, which are now open items; its three planted faults were caught.
The crossings were not run again after the last
changes (RASLO crossings document).

The design review of the plan and its fixes are in the RASLO design review,
and every failure met while designing is in the RASLO design notes (both in
doc/).
