RASLO bandgap start-up on a slow supply ramp with the amplifier offset at +3 and -3 sigma
.include ../ip/bandgap_core.sp
.include ../ip/bandgap_amp.sp

* The input offset sigma of bandgap_amp is 0.205 mV, the spread of v(vb) - v(va) over
* 30 seeds of mos_tt_mismatch with the loop closed at tt.
.param offset=0.615m

* supply ramp, enable follows
Vsupply supply 0 pwl(0 0 1m {vdd})
Rsupply supply vin 0.5
Venable enable_source 0 pwl(0 0 1m {vdd})
Renable enable_source en_hv 1k

* blocks under test
Xbgc vbg vtap va vb 0 bandgap_core
Voffset vb_amp vb dc {offset}
Xbga vin 0 en_hv va vb_amp vbg ibias_ea ibias_aux ready bandgap_amp

* loads as in the top cell
XMEA ibias_ea ibias_ea vin vin sg13_hv_pmos w=10u l=2u as=6p ad=6p ps=22u pd=22u $ error amplifier bias diode
XMAX ibias_aux ibias_aux vin vin sg13_hv_pmos w=2u l=2u as=1.2p ad=1.2p ps=5.2u pd=5.2u $ enable shifter bias diode
XRF vtap vreff 0 rhigh w=1u l=2027u $ 3 MOhm filter resistor
XCF vreff 0 cap_cmim w=258u l=258u $ 100 pF filter capacitor

.control
save v(vtap)
tran 1u 1m 0 1u
meas tran vtap_pos_v find v(vtap) at=1m

alterparam offset=-0.615m
reset
tran 1u 1m 0 1u
meas tran vtap_neg_v find v(vtap) at=1m
.endc
.end
