RASLO reference filter, pole and settling from the bandgap tap
.include ../ip/ref_filter.sp

* bandgap tap
* The tap is the bandgap's own rppd divider from a 1.04 V VBG, 85 kOhm seen from VTAP.
Vbg vbg 0 dc 1.04 ac 1
XRT vbg vtap 0 rppd w=1u l=573u
XRB vtap 0 0 rppd w=1u l=776u

* hold-down control, released at 10 us
Vonb onb_source 0 dc 0 pwl(0 {vdd} 10u {vdd} 10.001u 0)
Ronb onb_source onb 1k

* error amplifier input, one device of the pair on about half the tail current
Vamp amp_supply 0 {vdd}
XRtail amp_supply tail 0 rppd w=1u l=385u
XMin fold vreff tail tail sg13_hv_pmos w=500u l=2u ng=20 as=150p ad=150p ps=520u pd=520u
Vfold fold 0 0.5

* fast-charge switch, open unless a case closes it
.param tclose=1 topen=2
Vcharge chargeb_source 0 pwl(0 {vdd} {tclose} {vdd} {tclose+1n} 0 {topen} 0 {topen+1n} {vdd})
Rcharge chargeb_source chargeb 1k

Xdut vtap vreff onb chargeb amp_supply 0 ref_filter

.control
op
let vtap_v = v(vtap)
let vreff_v = v(vreff)
* leakage of the open switch and the hold-down through the 3 MOhm
let vreff_offset_pct = abs(vtap_v - vreff_v) / vtap_v * 100
print vtap_v vreff_v vreff_offset_pct

ac dec 50 1 100k
let gain_db = vdb(vreff) - vdb(vbg)
meas ac gain_low_db find gain_db at=1
let drop_db = gain_low_db - gain_db
meas ac filter_pole_hz when drop_db=3 cross=1
meas ac filter_10k_db find drop_db at=10k
print filter_pole_hz filter_10k_db

noise v(vreff) vbg dec 10 1k 10k
setplot noise1
let vreff_noise_10k_nv = onoise_spectrum[length(onoise_spectrum) - 1] * 1e9
print vreff_noise_10k_nv
setplot ac1

save v(vreff)
tran 2u 5m 0 10u
meas tran vreff_final_v find v(vreff) at=5m
let target = vreff_final_v * 0.99
meas tran t_settle when v(vreff)=target cross=1
let filter_settle_ms = (t_settle - 10u) * 1e3
print filter_settle_ms

* closed switch: the tap charges the capacitor directly
* The enable latch's timer keeps the switch closed for about 100 us at tt.
alterparam tclose=10u
alterparam topen=150u
reset
save v(vreff)
tran 0.1u 300u 0 0.25u
meas tran vreff_closed_v find v(vreff) at=149u
let target = vreff_closed_v * 0.998
meas tran t_charged when v(vreff)=target cross=1
let charge_settle_us = (t_charged - 10u) * 1e6
meas tran vreff_open_v find v(vreff) at=155u
let charge_step_mv = abs(vreff_open_v - vreff_closed_v) * 1e3
print charge_settle_us charge_step_mv
.endc
.end
