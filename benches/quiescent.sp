RASLO quiescent current with no load
.include ../ip/raslo.sp
.include vco_model.sp
.include frame.sp
.param iload=0

* supplies
* VIN rises from zero with EN low, so the run starts from the one state that has no supply.
* The ramp takes 10 us, the fastest VIN ramp of the startup testbench.
Vsup vsup 0 pwl(0 0 10u {vdd})
Rsup vsup vin 0.5
Vlogic vlogic 0 {vddd}
Rlogic vlogic vddd 10

* enable
Ven pinen 0 pwl(0 0 20u 0 20.001u {vddd})
Ren pinen en 1k

* tolerance
* As in the startup testbench, reltol=1e-4 can stall the npn13G2 model while the bandgap
* starts (ff, 85 C, 2.75 V with bcs passives), and with 1e-3 and a 1 us step limit one step
* crossed the READY edge and left the enable latch at its metastable point (ff_cold, 2.25 V).
* The shunt, the truncation error, the first order and the 1 pA current tolerance are those
* of the startup testbench, without which the bandgap start stopped the timestep at tt,
* 2.75 V, in 1.0 V mode.
.option reltol=1e-3 trtol=1 rshunt=1e12 abstol=1e-12 maxord=1

.control
save i(vsup) i(vlogic) v(vout)
* The fast-charge switch has opened and both timer nodes have reached VIN by 0.6 ms.
tran 0.1u 0.8m 0 0.25u
meas tran isup avg i(vsup) from=0.7m to=0.8m
meas tran ilogic avg i(vlogic) from=0.7m to=0.8m
meas tran vout_idle avg v(vout) from=0.7m to=0.8m
let iq_ua = -(isup + ilogic) * 1e6
print iq_ua
.endc
.end
