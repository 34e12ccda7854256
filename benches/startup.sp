RASLO start-up from enable, short disables and a VIN interruption
.include ../ip/raslo.sp
.include vco_model.sp
.include frame.sp

* supplies
* VIN rises from zero with EN low, so the run starts from the one state that has no supply.
Vsup vsup 0 pwl(0 0 5u {vdd} 5.124m {vdd} 5.125m 0 5.127m 0 5.128m {vdd})
Rsup vsup vin 0.5
Vlogic vlogic 0 {vddd}
Rlogic vlogic vddd 10

* enable, then disables of 100, 0.3, 1, 3 and 10 us
Ven pinen 0 pwl(0 0 10u 0 10.001u {vddd}
+ 3.51m {vddd} 3.510001m 0 3.61m 0 3.610001m {vddd}
+ 3.91m {vddd} 3.910001m 0 3.9103m 0 3.910301m {vddd}
+ 4.21m {vddd} 4.210001m 0 4.211m 0 4.211001m {vddd}
+ 4.511m {vddd} 4.511001m 0 4.514m 0 4.514001m {vddd}
+ 4.814m {vddd} 4.814001m 0 4.824m 0 4.824001m {vddd})
Ren pinen en 1k

* tolerance
* The npn13G2 model stalls the timestep at some bandgap restarts and latch edges with
* reltol=1e-4 or a 0.5 us step (ff_cold). With 1e-3 and a 0.25 us step they pass, and
* the settled output at code 8 reads the same as at 1e-4.
.option reltol=1e-3


.control
save v(vout) v(xdut.vreff)

* 10 mA: first enable, every short disable and the VIN interruption
tran 0.1u 5.43m 0 0.25u
meas tran vout_v avg v(vout) from=3.4m to=3.5m
let late = (abs(v(vout) - vout_v) gt 0.01 * vout_v) * (time gt 10u) * (time lt 3.5m)
let t_settle_ms = (vecmax(late * time) - 10u) * 1e3
let vout_peak_v = vecmax(v(vout))
let pick = (time gt 3.51m) * (time lt 3.91m)
let peak_100us_v = vecmax(v(vout) * pick)
let pick = (time gt 3.91m) * (time lt 4.21m)
let peak_0p3us_v = vecmax(v(vout) * pick)
let pick = (time gt 4.21m) * (time lt 4.511m)
let peak_1us_v = vecmax(v(vout) * pick)
let pick = (time gt 4.511m) * (time lt 4.814m)
let peak_3us_v = vecmax(v(vout) * pick)
let pick = (time gt 4.814m) * (time lt 5.124m)
let peak_10us_v = vecmax(v(vout) * pick)
let pick = time gt 5.124m
let peak_vin_dip_v = vecmax(v(vout) * pick)
print t_settle_ms vout_peak_v
print peak_100us_v peak_0p3us_v peak_1us_v peak_3us_v peak_10us_v peak_vin_dip_v
* curve for the datasheet
set wr_singlescale
set wr_vecnames
wrdata startup_10ma.txt v(vout)

* 0.1 mA: first enable and the 100 us disable
alterparam iload=0.1m
reset
tran 0.1u 3.91m 0 0.25u
meas tran vout_light_v avg v(vout) from=3.4m to=3.5m
let late = (abs(v(vout) - vout_light_v) gt 0.01 * vout_light_v) * (time gt 10u) * (time lt 3.5m)
let t_settle_ms = (vecmax(late * time) - 10u) * 1e3
let vout_peak_v = vecmax(v(vout))
print t_settle_ms vout_peak_v
wrdata startup_100ua.txt v(vout)
.endc
.end
