RASLO bandgap amplifier loop, Middlebrook injection at vbg
.include ../ip/bandgap_core.sp
.include ../ip/bandgap_amp.sp
.include ../ip/ref_filter.sp
.param charge=0

* supply and enable
Vsupply supply 0 {vdd}
Rsupply supply vin 0.5
Venable enable_source 0 {vdd}
Renable enable_source en_hv 1k

* blocks under test
Xbgc vbg vtap va vb 0 bandgap_core
Xbga vin 0 en_hv va vb vbg_amp ibias_ea ibias_aux ready bandgap_amp

* loads as in the top cell
XMEA ibias_ea ibias_ea vin vin sg13_hv_pmos w=10u l=2u as=6p ad=6p ps=22u pd=22u $ error amplifier bias diode
XMAX ibias_aux ibias_aux vin vin sg13_hv_pmos w=2u l=2u as=1.2p ad=1.2p ps=5.2u pd=5.2u $ enable shifter bias diode

* filter, released, with the fast-charge switch closed when charge is 1
* The closed switch puts the 100 pF straight onto the tap, as during every soft start.
Vcharge charge_source 0 {vdd*(1-charge)}
Rcharge charge_source chargeb 1k
Xflt vtap vreff 0 chargeb vin 0 ref_filter

* loop injection
Vinject vbg vbg_amp dc 0 ac 1
Iinject 0 vbg dc 0 ac 0

.control
op
let vtap_v = v(vtap)
print vtap_v

* voltage injection
ac dec 20 10 100meg
let tv = -v(vbg_amp) / v(vbg)

* current injection
alter @vinject[acmag] = 0
alter @iinject[acmag] = 1
ac dec 20 10 100meg
let ti = i(vinject) / (1 - i(vinject))

* combined return ratio
let loop = (ac1.tv * ti - 1) / (ac1.tv + ti + 2)
let loop_mag = abs(loop)
let loop_phase = cph(loop) * 180 / pi
meas ac ugf_hz when loop_mag=1 fall=1
meas ac phase_ugf find loop_phase at=ugf_hz
let pm_deg = 180 + phase_ugf
let gain_db = db(loop_mag[0])
print pm_deg ugf_hz gain_db
.endc
.end
