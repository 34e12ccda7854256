RASLO supply rejection at 10 mA
.include ../ip/raslo.sp
.include vco_model.sp
.include frame.sp

* supplies
Vsup vsup 0 dc {vdd} ac 1
Rsup vsup vin 0.5
Vlogic vlogic 0 dc {vddd} ac 0
Rlogic vlogic vddd 10
Ven pinen 0 {vddd}
Ren pinen en 1k

* running state
* The enable latch is bistable in DC, and gmin stepping can land on its metastable point.
* A 0 V source from the latch output to VIN picks the running state. The latch holds that
* node at VIN by itself, so the source carries only leakage, which is printed.
Vlatch xdut.xen.q vin 0

.control
save v(vout) v(xdut.vreff) v(xdut.vtap) vlatch#branch
op
let vtap_v = v(xdut.vtap)
let latch_source_na = abs(i(vlatch)) * 1e9
print vtap_v latch_source_na
ac dec 20 10k 2meg
meas ac gain_100k find vdb(vout) at=100k
meas ac gain_1m find vdb(vout) at=1meg
meas ac reff_100k find vdb(xdut.vreff) at=100k
let psrr_100k_db = -gain_100k
let psrr_1m_db = -gain_1m
let vreff_rejection_100k_db = -reff_100k
print psrr_100k_db psrr_1m_db vreff_rejection_100k_db
* curve for the datasheet
let psrr_db = -vdb(vout)
set wr_singlescale
set wr_vecnames
wrdata psrr_vin.txt psrr_db
alter vsup acmag=0
alter vlogic acmag=1
ac dec 20 10k 2meg
meas ac logic_100k find vdb(vout) at=100k
let vddd_rejection_100k_db = -logic_100k
print vddd_rejection_100k_db

* VDDD rejection at the trim ends
* reset drops the alter of the AC sources, so both are set again. Values are carried in
* variables, because every analysis opens a new plot.
set logic_centre = "$&vddd_rejection_100k_db"

* code 0
alterparam code3=0
reset
alter vsup acmag=0
alter vlogic acmag=1
op
let latch_source_na = abs(i(vlatch)) * 1e9
print latch_source_na
ac lin 1 100k 100k
let vddd_rejection_code0_100k_db = -vdb(vout)
print vddd_rejection_code0_100k_db
set logic_code0 = "$&vddd_rejection_code0_100k_db"

* code 15
alterparam code3=1
alterparam code2=1
alterparam code1=1
alterparam code0=1
reset
alter vsup acmag=0
alter vlogic acmag=1
op
let latch_source_na = abs(i(vlatch)) * 1e9
print latch_source_na
ac lin 1 100k 100k
let vddd_rejection_code15_100k_db = -vdb(vout)
print vddd_rejection_code15_100k_db

* worst of the three codes
let ends = $logic_code0
let ends = (ends lt vddd_rejection_code15_100k_db) * ends + (ends ge vddd_rejection_code15_100k_db) * vddd_rejection_code15_100k_db
let centre = $logic_centre
let vddd_rejection_worst_100k_db = (ends lt centre) * ends + (ends ge centre) * centre
print vddd_rejection_worst_100k_db
.endc
.end
