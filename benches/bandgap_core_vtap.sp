RASLO bandgap core tap voltage at its operating point, with the amplifier as schematic
.include ../ip/bandgap_amp.sp

* supply and enable
Vsupply supply 0 {vdd}
Rsupply supply vin 0.5
Venable enable_source 0 {vdd}
Renable enable_source en_hv 1k

* block under test and its amplifier
Xbgc vbg vtap va vb 0 bandgap_core
Xbga vin 0 en_hv va vb vbg ibias_ea ibias_aux ready bandgap_amp

* loads as in the top cell
XMEA ibias_ea ibias_ea vin vin sg13_hv_pmos w=10u l=2u as=6p ad=6p ps=22u pd=22u $ error amplifier bias diode
XMAX ibias_aux ibias_aux vin vin sg13_hv_pmos w=2u l=2u as=1.2p ad=1.2p ps=5.2u pd=5.2u $ enable shifter bias diode
XRF vtap vreff 0 rhigh w=1u l=2027u $ 3 MOhm filter resistor
XCF vreff 0 cap_cmim w=258u l=258u $ 100 pF filter capacitor

.control
op
let vtap_v = v(vtap)
let vbg_v = v(vbg)
let branch_offset_mv = (v(vb) - v(va)) * 1e3
print vtap_v vbg_v branch_offset_mv
.endc
.end
