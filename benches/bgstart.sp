RASLO VIN ramps with EN high, and VIN with VDDD absent
.include ../ip/raslo.sp
.include vco_model.sp
.include frame.sp
.param iload=0.1m tramp=10u logic=1

* supplies
Vsup vsup 0 pwl(0 0 {tramp} {vdd})
Rsup vsup vin 0.5
Vlogic vlogic 0 {vddd*logic}
Rlogic vlogic vddd 10
Ven pinen 0 {vddd*logic}
Ren pinen en 1k

* tolerance
* As in the startup testbench, the npn13G2 model can stall the timestep at a bandgap edge with
* reltol=1e-4 (bgstart at ff_cold, and the quiescent testbench at tt with a 5 us VIN ramp).
* At 1e-3 the readings move by under 0.1 mV. The truncation error is held at trtol=1 and
* every node has 1 TOhm to VSS, with the startup testbench's first-order integration and 1 pA.
* ngspice's default charge tolerance of 10 fC (the sign-off's is 1 fC) read the same to 0.1 mV
* at the five corners in both modes, in 0.56 of the CPU time (RASLO design notes, "Start-up
* testbench in a third of the time").
.option reltol=1e-3 trtol=1 rshunt=1e12 abstol=1e-12 maxord=1 chgtol=1e-14

.control
save v(vout) v(xdut.vtap) i(vsup)

* ramps
* Each ramp runs until VOUT has settled, so that the peak also covers the end of the
* soft start. The fast charge settles VREFF within about 0.4 ms of the bandgap start,
* and the switch has opened by then at every corner.

* 10 us ramp
tran 0.1u 0.8m 0 1u
meas tran vtap_v find v(xdut.vtap) at=0.8m
meas tran vout_peak_v max v(vout)
meas tran vout_settled_10us_v avg v(vout) from=0.7m to=0.8m

* 1 ms ramp
alterparam tramp=1m
reset
tran 0.1u 1.8m 0 1u
meas tran vtap_v find v(xdut.vtap) at=1.8m
meas tran vout_peak_v max v(vout)
meas tran vout_settled_1ms_v avg v(vout) from=1.7m to=1.8m

* VDDD absent
alterparam tramp=10u
alterparam logic=0
reset
tran 0.1u 200u 0 1u
meas tran vout_no_logic_v max v(vout)
meas tran isup_no_logic avg i(vsup) from=150u to=200u
let iq_no_logic_ua = -isup_no_logic * 1e6
print iq_no_logic_ua
.endc
.end
