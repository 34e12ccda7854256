# RASLO

RASLO is an ultra-low-noise linear regulator hard macro on IHP SG13G2. It makes
1.200 V at up to 10 mA from a 2.25 to 2.75 V rail and supplies the VCO of a
radio synthesizer. Its output noise is set by the reference, so the bandgap tap
passes through an on-chip RC low-pass (3 MOhm of rhigh into about 100 pF of
cap_cmim stacked over sg13_hv MOS capacitance, a pole near 500 Hz) before it
reaches the error amplifier. A 4-bit trim moves the output by about 0.4% a step
over a range of -3% to +3%.

Every block is a hand-written SPICE subcircuit on the kit's devices, simulated
in ngspice. The bandgap core and the reference filter are drawn from the kit's
PCells and run extracted in every testbench of the regulator; the other blocks
are simulated from their schematics. A Verilog-A model with the macro's pins,
its parameters taken from the blocks at each corner, agrees with the
transistors at all 16 trim codes. The trim decoder has a self-checking
testbench and a reset test in Icarus and goes through the kit's OpenROAD flow.
The RASLO datasheet (in doc/) is what an SoC team reads before it places RASLO.

## Block diagram

```
VIN ──┬──────────────┬─────────────────────────┬──────────────────────┐
      │              │                         │                      │
 bandgap_amp ─VBG─ bandgap_core ─VTAP─ ref_filter ─VREFF─►(−) error_amp ─VGATE─ pass_device ─┬─ VOUT
 (start-up, IBIAS,  (npn 8:64)    0.6 V  (3 MOhm, 100 pF)       (+)◄─VFB─ feedback_ladder ◄──┤
  READY)                                   ▲ held at VSS                     ▲ SEL[15:0]   output_cap
                                           │ while ON is low                 │             (200 pF, bleed)
VDDD ─ EN ─ enable_shifter ─ EN_HV ─► bandgap                    TRIM[3:0] ─ trim_decoder
                 ▲ READY, VREFF  └─ ON, ONB ─► ref_filter, pass_device
```

ON is EN_HV and READY, and once ON falls it stays low until VREFF has read
below about 30 mV for about 120 us, which also lets the bandgap and the
amplifier bias settle. While ON is low, VREFF is held at VSS and VGATE
at VIN, so every start (a first enable, a short disable, a VIN ramp or dip) is
a soft start through the filter.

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

All figures come from one run of `.ci/run` on a clean clone of the commit
that gave the trim procedure and the model testbench one ladder formula
(18 min 6 s on 8 cores with an empty HOME; the spec check of `signoff run
signoff/raslo.toml` took 793 s of it and its fault check 241 s), at the
corners of the specification: tt (2.5 V, 27 C), ss_cold and ss_hot (2.25 V,
-40 and 85 C, wcs passives and npn), ff_cold and ff_hot (2.75 V, -40 and
85 C, bcs). The Worst column gives the worst value of all corners with the
corner that made it. Trim rows run 30 mismatch samples at tt. The sign-off's
own table calls every analog row "met on the schematic", because it sees the
regulator's top netlist; that netlist carries the extracted core.

The source column says what each figure was simulated on. "Extracted core"
means the whole regulator as transistors, with the bandgap core and the
reference filter from their extracted layouts and every other block from its
schematic with estimated wire loads (the core on Magic's netlist with npn
self-heating off). "Model" rows compare the Verilog-A model, with its
parameters taken at the same corner from the blocks (the bandgap core and the
reference filter extracted, the rest as schematics), with the same regulator
as transistors. The logic rows run the decoder's RTL and its
synthesised netlist; the flow rows its routed layout from the flow.

| Row | Limit | tt | Worst, where | Source | Status |
|---|---|---|---|---|---|
| Output noise, 10 kHz to 1 MHz, 10 mA (noise) | at most 80 uVrms | 28.9 uVrms | 33.2 uVrms, ss_hot | extracted core | met |
| Output after trim, 27 C, 2.5 V, 1 mA (trim) | 1.194 to 1.206 V | 1.1976 to 1.2024 V over 30 samples | same | extracted core | met |
| Lowest output at the trim code, 2.25 to 2.75 V, 0.1 to 10 mA (regulation) | at least 1.176 V | 1.1996 V (-40 C) | 1.1951 V, ss_cold | extracted core | met |
| Highest output at the trim code (regulation) | at most 1.224 V | 1.2020 V (85 C) | 1.2020 V, tt at 85 C | extracted core | met |
| Loop phase margin at 0.1 and 10 mA (loopgain) | at least 45 deg | 96.9 deg | 95.7 deg, ff_hot at 0.1 mA | extracted core | met |
| Loop phase margin with no load (loopgain) | at least 45 deg | 95.2 deg | 93.7 deg, ff_hot | extracted core | met |
| PSRR at 100 kHz, 10 mA (psrr) | at least 25 dB | 50.4 dB | 47.6 dB, ff_hot | extracted core | met |
| Start-up from enable to within 1%, 10 mA (startup) | at most 3 ms | 1.32 ms | 1.58 ms, ss_cold | extracted core | met |
| Quiescent current at no load (quiescent) | at most 200 uA | 182.7 uA | tt only | extracted core | met |
| Output at code 8 under 10 mA, typical (startup) | 1.194 to 1.206 V | 1.2015 V | tt only | extracted core | met |
| Output at code 8 under 10 mA, all corners (startup) | 1.164 to 1.236 V | 1.2015 V | 1.1965 V ff_cold, 1.2090 V ss_hot | extracted core | met |
| Highest output from enable and after disables of 0.3 us to 100 us, 0.1 and 10 mA (startup) | at most 1.26 V | 1.2019 V | 1.2095 V, ss_hot | extracted core | met |
| Highest output on 10 us and 1 ms VIN ramps with EN high, until settled (bgstart) | at most 1.26 V | 1.2019 V | 1.2094 V, ss_hot | extracted core | met |
| Bandgap tap after a slow supply ramp (bgstart) | 0.57 to 0.63 V | 0.6009 V | 0.5985 V ff_hot, 0.6045 V ss_hot | extracted core | met |
| Bandgap amplifier phase margin (bgloop) | at least 45 deg | 72.8 deg | 67.3 deg, ss_cold | extracted core | met |
| Model against transistors, worst of 16 codes, 1 mA (model, model_agreement) | at most 3 mV | 0.0148 mV | 0.8848 mV, ff_hot | model and extracted core | met |
| Self-checking logic testbench, failed checks (logic, logic_bench) | 0 | 0 of 2048 on the RTL and 2048 on the netlist | no corners | RTL and synthesised netlist | met |
| Outputs unknown after reset (logic, logic_reset) | 0 | 0, 23 checks on each | no corners | RTL and synthesised netlist | met |
| Worst setup slack, slow and fast corners, 5% derate (flow, flow_setup) | at least 0 ns | 2.4341 ns | the flow's corners | flow layout | met |
| Worst hold slack (flow, flow_hold) | at least 0 ns | 0.3697 ns | the flow's corners | flow layout | met |
| Routing violations after detailed routing (flow, flow_routing) | 0 | 0 | the flow's layout | flow layout | met |
| Output noise density at 10 kHz (noise, stretch) | at most 120 nV/rtHz | 54.3 nV/rtHz | 65.8 nV/rtHz, ff_hot | extracted core | met |
| PSRR at 1 MHz (psrr, stretch) | at least 20 dB | 34.9 dB | 33.3 dB, ss_hot | extracted core | met |
| Output at code 8 before trim (trim, stretch) | printed | 1.1778 to 1.2226 V | tt only | extracted core | printed |

Our own rows, beyond the specification's:

| Row | Limit | tt | Worst, where | Source |
|---|---|---|---|---|
| Mean trim step of the model, in percent of code 8 (model, model_trim_step) | 0.3 to 0.5% | 0.3980% | 0.3956% ss_hot, 0.4010% ff_cold | model |
| Lowest output on load steps to 10 mA from 0.1 and 0 mA, 1 us edges (loadstep) | at least 1.14 V | 1.1642 V | 1.1573 V, ff_hot | extracted core |
| Highest output on load steps from 10 mA to 0.1 and 0 mA, 1 us edges (loadstep) | at most 1.26 V | 1.2361 V | 1.2516 V, ss_hot | extracted core |
| Highest output on load steps, 1 ns edges (loadstep, stretch) | at most 1.5 V | 2.077 V | 2.099 V, ss_cold (unmet) | extracted core |
| Regulation over 10 mismatch samples at -40, 27 and 85 C (regulation) | 1.176 to 1.224 V | 1.1922 to 1.2036 V | tt only | extracted core |
| Quiescent current at no load, every corner, 2.25 and 2.75 V (quiescent) | at most 250 uA | 182.3 to 182.4 uA | 218.3 uA, ff_hot at 2.25 V | extracted core |
| VDDD rejection at 100 kHz, worst of codes 0, 8 and 15 (psrr) | at least 60 dB | 75.2 dB | 69.9 dB, ss_cold | extracted core |
| Bandgap tap after a 1 ms ramp, +3 sigma amplifier offset (bgoffset) | 0.57 to 0.63 V | 0.5938 V | 0.5923 V, ss_cold | extracted core |
| Bandgap tap after a 1 ms ramp, -3 sigma amplifier offset (bgoffset) | 0.57 to 0.63 V | 0.6003 V | 0.5989 V ss_cold, 0.6023 V ss_hot | extracted core |
| Highest output with VIN up and VDDD and EN at 0 V (bgstart) | at most 0.05 V | 1.0 mV | 1.1 mV, ff_hot | extracted core |
| Supply current with VIN up and VDDD and EN at 0 V (bgstart) | at most 1 uA | 0.1 nA | 16 nA, ff_hot | extracted core |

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
| `make plots` | runs the noise, psrr, loopgain, startup, loadstep and model testbenches at tt and draws the datasheet's curves into doc/ (3 min 40 s on a clean clone with an empty HOME, 8 cores) |
| `make records` | the model at 16 codes with its spectra from -40 to 85 C, and the load steps at edges from 1 ns to 1 us, written to doc/records_*.csv with their failures, outside CI (4 min 45 s on the same clone) |
| `make crossings` | each block's shortest testbench at six crossings of the specification's ranges (benches/crossings.toml), outside CI |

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

Every part of the specification is built. `signoff run` ends SIGNOFF PASS on
signoff/bandgap_core.toml and signoff/ref_filter.toml, and SIGNOFF PASS on
signoff/raslo.toml. The one open item in `signoff/pending` is the slew path:
with 1 ns load edges VOUT peaks at 2.0991 V (ss_cold) against the stretch
row's 1.5 V, and three recorded attempts (RASLO design notes, section "No slew
path for 1 ns edges") did not reach it, so the datasheet requires load edges of
1 us or slower. The four planted faults are [[fault]] entries, and each is
caught: a bleed resistor drawn a decimal place short (quiescent), trim steps
drawn half as wide (the model's trim step, model_trim_step), a joint of the
filter resistor left out of the drawing (LVS of the reference filter) and a
decoder that ignores EN (logic_bench). The crossings of the specification's
ranges (`make crossings`) and their results are in the RASLO crossings
document.

The design review of the plan and its fixes are in the RASLO design review,
and every failure met while designing is in the RASLO design notes (both in
doc/).
