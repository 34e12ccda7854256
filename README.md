# RASLO

RASLO is an ultra-low-noise linear regulator hard macro on IHP SG13G2. It makes
1.200 V at up to 10 mA from a 2.25 to 2.75 V rail and supplies the VCO of a
radio synthesizer. Its output noise is set by the reference, so the bandgap tap
passes through an on-chip RC low-pass (3 MOhm of rhigh into about 100 pF of
cap_cmim stacked over sg13_hv MOS capacitance, a pole near 500 Hz) before it
reaches the error amplifier. A 4-bit trim moves the output by about 0.4% a step
over a range of -3% to +3%.

Every block is a hand-written SPICE subcircuit on the kit's devices, simulated
in ngspice from its schematic. The layout, the Verilog-A model, the logic
testbench and flow of the trim decoder, and the datasheet are not built yet
(see Status).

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

ON is EN_HV and READY, and once ON falls it stays low until VREFF has been
discharged below about 30 mV. While ON is low, VREFF is held at VSS and VGATE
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

RESULTS_TABLE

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

STATUS_TEXT
