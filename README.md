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
are simulated from their schematics. The Verilog-A model, the logic testbench
and flow of the trim decoder, and the datasheet are not built yet (see Status).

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
| VOUT | output | 1.200 V, 0 to 10 mA | regulated supply to the VCO, 200 pF on chip |
| VDDD | supply | 1.08 to 1.32 V | supply of the trim decoder and ladder switches |
| EN | input | VDDD CMOS | regulator on when high |
| TRIM[3:0] | input | VDDD CMOS | trim code, 8 is the centre, higher codes give a higher output |

The top cell is `ip/raslo.sp` (`.subckt raslo vin vss vout vddd en trim3 trim2
trim1 trim0`). Its parameter `loop_break` is for the loop-gain testbench only
and must stay 0 in a design.

## Results

All figures come from the schematic of every block, in one run of
`signoff run signoff/raslo.toml` (6 min 43 s on 8 cores; the whole of `.ci/run`
on a clean clone took 5 min 52 s and 6 min 29 s in two runs), at the corners of the specification: tt (2.5 V, 27 C), ss_cold and ss_hot (2.25 V,
-40 and 85 C, wcs passives and npn), ff_cold and ff_hot (2.75 V, -40 and
85 C, bcs). The tt column is the typical corner, and the last column gives the
worst value of all corners with the corner that made it. Trim rows run 30
mismatch samples at tt.

| Row | Limit | tt | Worst, where | Status |
|---|---|---|---|---|
| Output noise, 10 kHz to 1 MHz, 10 mA (noise) | at most 80 uVrms | 29.8 uVrms | 34.1 uVrms, ss_hot | met |
| Output after trim, 27 C, 2.5 V, 1 mA (trim) | 1.194 to 1.206 V | 1.1975 to 1.2021 V over 30 samples | same | met |
| Lowest output at the trim code, 2.25 to 2.75 V, 0.1 to 10 mA (regulation) | at least 1.176 V | 1.1977 V (-40 C) | 1.1977 V, tt at -40 C | met |
| Highest output at the trim code (regulation) | at most 1.224 V | 1.1995 V (27 C) | 1.2023 V, ss at 85 C | met |
| Loop phase margin at 0.1 and 10 mA (loopgain) | at least 45 deg | 97.0 deg | 96.1 deg, ff_hot at 0.1 mA | met |
| Loop phase margin with no load (loopgain) | at least 45 deg | 95.0 deg | 93.8 deg, ff_hot | met |
| PSRR at 100 kHz, 10 mA (psrr) | at least 25 dB | 46.0 dB | 43.1 dB, ff_hot | met |
| Start-up from enable to within 1%, 10 mA (startup) | at most 3 ms | 1.29 ms | 1.53 ms, ss_cold | met |
| Quiescent current at no load (quiescent) | at most 200 uA | 142.0 uA | tt only | met |
| Output at code 8 under 10 mA, typical (startup) | 1.194 to 1.206 V | 1.1992 V | tt only | met |
| Output at code 8 under 10 mA, all corners (startup) | 1.164 to 1.236 V | 1.1992 V | 1.1940 V ff_hot, 1.2066 V ss_hot | met |
| Highest output from enable and after disables of 0.3 us to 100 us, 0.1 and 10 mA (startup) | at most 1.26 V | 1.1996 V | 1.2071 V, ss_hot | met |
| Highest output on 10 us and 1 ms VIN ramps with EN high (bgstart) | at most 1.26 V | 1.1387 V | 1.1778 V, ff_hot | met |
| Bandgap tap after a slow supply ramp (bgstart) | 0.57 to 0.63 V | 0.5958 V | 0.5939 V, ff_hot | met |
| Bandgap amplifier phase margin (bgloop) | at least 45 deg | 73.0 deg | 67.3 deg, ss_cold | met |
| Output noise density at 10 kHz (noise, stretch) | at most 120 nV/rtHz | 59.4 nV/rtHz | 70.4 nV/rtHz, ff_hot | met |
| PSRR at 1 MHz (psrr, stretch) | at least 20 dB | 34.0 dB | 32.4 dB, ss_hot | met |
| Output at code 8 before trim (trim, stretch) | printed | 1.1731 to 1.2174 V, sigma 0.80% | tt only | printed |
| Model against transistors, 16 codes | at most 3 mV | | | not built |
| Logic testbench, reset test, flow slack and routing | 0 failures, 0 unknowns, slack 0 ns, 0 violations | | | not built |

Our own rows, beyond the specification's:

| Row | Limit | tt | Worst, where |
|---|---|---|---|
| Bandgap tap after a 1 ms ramp, +3 sigma amplifier offset (bgoffset) | 0.57 to 0.63 V | 0.5927 V | 0.5916 V, ss_cold |
| Bandgap tap after a 1 ms ramp, -3 sigma amplifier offset (bgoffset) | 0.57 to 0.63 V | 0.5992 V | 0.5980 V, ss_cold |
| Highest output with VIN up and VDDD and EN at 0 V (bgstart) | at most 0.05 V | 0.9 mV | 1.0 mV, ff_hot |
| Supply current with VIN up and VDDD and EN at 0 V (bgstart) | at most 1 uA | 0.1 nA | 15.7 nA, ff_hot |

The same run prints figures that no row judges. VREFF sees VIN ripple at
100 kHz at least 64 dB down (ff_hot) and VOUT sees VDDD ripple at least 71 dB
down (ss_cold). The bandgap tap over the 30 mismatch samples has a mean of
0.5988 V and a sigma of 5.0 mV (0.84%), and the trim picked codes 4 to 13. The
0 V source that holds the enable latch in its running state in the
operating-point testbenches carries at most 11 pA.

## Production trim

The tester reads VOUT at code 8 (27 C, 2.5 V, 1 mA) and asks the trim
procedure for the code. It uses the exact ladder ratio, with R_top of
12 kOhm, R_fix of 11.328 kOhm, steps of 96 Ohm and a 3 Ohm switch, and
predicts the residual error.

```
$ python3 -m raslo.trim 1.19
code = 10
vout_predicted_v = 1.199671
residual_pct = -0.0274
```

A missing or garbled reading, or one outside 0.6 to 2.4 V, is refused with
exit code 2.

## Building and checking

The project needs the IHP SG13G2 kit in `$PDK_ROOT`, ngspice 45, Yosys with
read_slang, Python 3 with pytest, and the sign-off command `signoff`. The
sign-off judges every row of the specification over the corners and mismatch
samples. Its last line is its verdict, and only SIGNOFF PASS means signed off.
SIGNOFF OPEN means that every failing item is on the list of open items
(`signoff/pending`).

| Command | What it does |
|---|---|
| `make` | synthesises the trim decoder onto the kit's standard cells and writes its transistor-level netlist |
| `make sim` | runs the start-up testbench at tt and prints its figures |
| `make check` | the test command of CI: builds, runs the unit tests, then `signoff run signoff/raslo.toml` |

`.ci/run` installs what the checks use, runs `make check` and prints the open
items.

## Files

| Folder | Contents |
|---|---|
| ip/ | one subcircuit per block, and the top cell |
| rtl/, scripts/ | the trim decoder in SystemVerilog, its Yosys script and the netlist writer |
| benches/ | ngspice testbenches and the two command testbenches (trim, regulation) |
| raslo/ | the production trim procedure and the bench driver |
| signoff/ | the sign-off configuration, the specification's limits and the open items |
| tests/ | unit tests, and planted faults in tests/faults |
| doc/ | the design review and the design notes |

## Status

The regulator is built at transistor level. The bandgap core and the
reference filter are drawn, and `signoff run` on signoff/bandgap_core.toml and
signoff/ref_filter.toml ends SIGNOFF PASS (DRC clean, LVS match). The own
load-step rows are not met yet (worst 1.1080 V and 1.3322 V at ss_hot with
1 us edges, from `signoff run signoff/raslo.toml`), and are listed in
`signoff/pending`. `signoff run signoff/raslo.toml` ends SIGNOFF OPEN: the
open items are those two rows and the parts not built yet, each listed in
`signoff/pending` with its reason. Not built yet are the slew path and the
smaller gate snubber, the Verilog-A model, the logic testbench and flow of the
trim decoder, the datasheet, and two of the four planted faults. Two planted
faults are in place: a bleed resistor drawn a decimal place short, which the
quiescent row catches, and a joint of the filter resistor left out of the
drawing, which LVS of the reference filter catches. The crossings of the
specification's ranges (`make crossings`) have not been run yet.

The design review of the plan and its fixes are in `doc/design_review.rst`,
and every failure met while designing is in `doc/design_notes.rst`.
