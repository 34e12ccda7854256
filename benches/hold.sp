RASLO output while the pass device is held off after the first enable
.include ../ip/raslo.sp
.include vco_model.sp
.include frame.sp
.param iload=0.1m

* supplies
Vsup vsup 0 pwl(0 0 5u {vdd})
Rsup vsup vin 0.5
Vlogic vlogic 0 {vddd}
Rlogic vlogic vddd 10
Ven pinen 0 pwl(0 0 10u 0 10.001u {vddd})
Ren pinen en 1k

* tolerance
* The startup testbench's reltol. Its 0.25 us step limit let the enable latch jump to
* its set state within one step, so the step limit here is 50 ns. First order, 1 pA and
* ngspice's default charge tolerance of 10 fC as in the startup testbench; with 10 fC the ten
* runs read VOUT within 1 uV and ON within 0.05 us of the sign-off's 1 fC. 10 fC stopped the
* timestep at one of the twenty runs at the crossings, so raslo.transient runs this deck once
* more at 1 fC if ngspice stops the timestep (RASLO design notes, "Start-up testbench in a third
* of the time").
.option reltol=1e-3 abstol=1e-12 maxord=1 chgtol=1e-14
* tight: .option chgtol=1e-15

.control
save v(vout) v(xdut.on)
* ON rises 95 to 162 us after EN at the five corners and up to 193 us at the crossings of
* the specification's ranges, so the run ends 240 us after EN.
tran 0.1u 250u 0 50n

* from EN until the soft start, which begins at the last rise of ON
meas tran t_on when v(xdut.on)=1.2 rise=last
let held = (time gt 10u) * (time lt t_on)
let vout_hold_mv = vecmax(abs(v(vout)) * held) * 1e3
let t_on_us = (t_on - 10u) * 1e6
print t_on_us vout_hold_mv
.endc
.end
