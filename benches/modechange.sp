RASLO output mode changed both ways with EN high
.include ../ip/raslo.sp
.include vco_model.sp
.include frame.sp
.param iload=0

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
.nodeset v(xdut.vbg)=1.04 v(xdut.vtap)=0.6 v(xdut.vreff)=0.6 v(vout)={1.2-0.2*mode}

* levels of the MODE pin, read by the control section
Vlevel_low level_low 0 {vddd*mode}
Vlevel_high level_high 0 {vddd*(1-mode)}

.option trtol=0.2

.control
save v(vout) i(vlatch) v(level_low) v(level_high)

* MODE pin to the other mode at 20 us and back at 220 us, 1 ns edges
* The pin's source in frame.sp is DC. alter gives it a PWL but takes plain numbers,
* so the two levels are read from the sources above after an operating point.
op
let low = v(level_low)
let high = v(level_high)
alter @vmode[pwl] = [ 0 $&low 20u $&low 20.001u $&high 220u $&high 220.001u $&low ]
tran 10n 420u 0 1u
meas tran latch_a find i(vlatch) at=0

* levels before and after each change
meas tran vout_first_v avg v(vout) from=10u to=20u
meas tran vout_other_v avg v(vout) from=210u to=220u
meas tran vout_back_v avg v(vout) from=410u to=420u

let window = (time gt 20u) * (time lt 220u)
let outside = abs(v(vout) - vout_other_v) gt 0.01 * vout_other_v
let t_settle_first_us = (vecmax(outside * window * time) - 20u) * 1e6
let window = time gt 220u
let outside = abs(v(vout) - vout_back_v) gt 0.01 * vout_back_v
let t_settle_back_us = (vecmax(outside * window * time) - 220u) * 1e6
let t_settle_us = (t_settle_first_us gt t_settle_back_us) * t_settle_first_us + (t_settle_first_us le t_settle_back_us) * t_settle_back_us

let after = time gt 20u
let vout_max_v = vecmax(v(vout) * after)
let vout_min_v = -vecmax(-v(vout) * after - 10 * (1 - after))
let latch_source_na = abs(latch_a) * 1e9
print vout_first_v vout_other_v vout_back_v t_settle_first_us t_settle_back_us t_settle_us vout_min_v vout_max_v latch_source_na
set wr_singlescale
set wr_vecnames
wrdata modechange.txt v(vout)
.endc
.end
