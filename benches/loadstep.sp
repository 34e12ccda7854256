RASLO load steps between light load and 10 mA, 1 us and 1 ns edges
.include ../ip/raslo.sp
.include vco_model.sp
.include frame.sp
.param iload=0.1m

* supplies
Vsup vsup 0 {vdd}
Rsup vsup vin 0.5
Vlogic vlogic 0 {vddd}
Rlogic vlogic vddd 10
Ven pinen 0 {vddd}
Ren pinen en 1k

* running state
* A 0 V source from the latch output to VIN picks the running state of the enable latch
* at the operating point. The latch holds that node at VIN by itself, so the source
* carries only leakage, which is printed.
Vlatch xdut.xen.q vin 0
* Gmin and source stepping fail at ff_cold, so the search starts from the design values.
.nodeset v(xdut.vbg)=1.04 v(xdut.vtap)=0.6 v(xdut.vreff)=0.6 v(vout)=1.2

* load steps on top of the VCO at iload
* 1 us edges at 2 and 14 us, 1 ns edges at 26 and 38 us, each level held 12 us
Istep vout 0 pwl(0 0 2u 0 3u {10m-iload} 14u {10m-iload} 15u 0
+ 26u 0 26.001u {10m-iload} 38u {10m-iload} 38.001u 0)

* time step
* The loop rings near 7 MHz after every edge, and gear integration damps that ring at
* coarse steps, so a 20 ns step cap read the 1 us dip 1.6 mV high. A tight truncation
* tolerance puts short steps only where VOUT moves and reads within 0.2 mV of a 1 ns cap.
.option trtol=0.2

.control
save v(vout) i(vlatch)

* VCO at 0.1 mA
tran 10n 50u 0 1u
meas tran latch_100ua find i(vlatch) at=0
meas tran dip_100ua_1us_v min v(vout) from=2u to=26u
meas tran peak_100ua_1us_v max v(vout) from=2u to=26u
meas tran dip_100ua_1ns_v min v(vout) from=26u to=50u
meas tran peak_100ua_1ns_v max v(vout) from=26u to=50u
set dip_light = "$&dip_100ua_1us_v"
set peak_light = "$&peak_100ua_1us_v"
set fast_light = "$&peak_100ua_1ns_v"
set latch_light = "$&latch_100ua"
* curve for the datasheet
set wr_singlescale
set wr_vecnames
wrdata loadstep_100ua.txt v(vout)

* VCO off
alterparam iload=0
reset
tran 10n 50u 0 1u
meas tran latch_0ua find i(vlatch) at=0
meas tran dip_0ua_1us_v min v(vout) from=2u to=26u
meas tran peak_0ua_1us_v max v(vout) from=2u to=26u
meas tran dip_0ua_1ns_v min v(vout) from=26u to=50u
meas tran peak_0ua_1ns_v max v(vout) from=26u to=50u
wrdata loadstep_0ua.txt v(vout)

* worst of both
let light = $dip_light
let vout_min_1us_v = (light lt dip_0ua_1us_v) * light + (light ge dip_0ua_1us_v) * dip_0ua_1us_v
let light = $peak_light
let vout_max_1us_v = (light gt peak_0ua_1us_v) * light + (light le peak_0ua_1us_v) * peak_0ua_1us_v
let light = $fast_light
let vout_max_1ns_v = (light gt peak_0ua_1ns_v) * light + (light le peak_0ua_1ns_v) * peak_0ua_1ns_v
let light = abs($latch_light)
let latch_source_na = ((light gt abs(latch_0ua)) * light + (light le abs(latch_0ua)) * abs(latch_0ua)) * 1e9
print vout_min_1us_v vout_max_1us_v vout_max_1ns_v latch_source_na
.endc
.end
