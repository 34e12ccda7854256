RASLO quiescent current with no load
.include ../ip/raslo.sp
.include vco_model.sp
.include frame.sp
.param iload=0

* supplies
* VIN rises from zero with EN low, so the run starts from the one state that has no supply.
Vsup vsup 0 pwl(0 0 5u {vdd})
Rsup vsup vin 0.5
Vlogic vlogic 0 {vddd}
Rlogic vlogic vddd 10

* enable
Ven pinen 0 pwl(0 0 10u 0 10.001u {vddd})
Ren pinen en 1k

.control
save i(vsup) i(vlogic) v(vout)
tran 0.1u 2.2m 0 1u
meas tran isup avg i(vsup) from=2.0m to=2.2m
meas tran ilogic avg i(vlogic) from=2.0m to=2.2m
meas tran vout_idle avg v(vout) from=2.0m to=2.2m
let iq_ua = -(isup + ilogic) * 1e6
print iq_ua
.endc
.end
