RASLO quiescent current with no load
.include ../ip/raslo.sp
.include vco_model.sp
.include frame.sp
.param iload=0

* supplies
* VIN rises from zero with EN low, so the run starts from the one state that has no supply.
* The ramp takes 10 us, the fastest VIN ramp of the startup testbench. A 5 us ramp stalled
* the npn13G2 model near VIN = 0.6 V at ss and -40 C, and with the looser reltol of 1e-3
* one step of 0.5 us crossed the READY edge at ff_cold and 2.25 V and left the ON latch
* balanced at its metastable point, drawing 104 uA more.
Vsup vsup 0 pwl(0 0 10u {vdd})
Rsup vsup vin 0.5
Vlogic vlogic 0 {vddd}
Rlogic vlogic vddd 10

* enable
Ven pinen 0 pwl(0 0 20u 0 20.001u {vddd})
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
