RASLO loop gain
* The top cell splits the feedback net at the amplifier input when loop_break=1.
* Tian's method: one run injects a series voltage, the other a shunt current, at the same point.

.include ../ip/raslo.sp
.include vco_model.sp
.param iload=10m mode=0

* straight to gmin stepping, as in frame.sp
.option noopiter

* Supplies and pins
vground vss 0 dc 0
vsupply supply vss dc {vdd}
rsupply supply vin 0.5
vdigital digital vss dc {vddd}
rdigital digital vddd 1k
renable digital en 1k
rtrim3 digital trim3 1k
rtrim2 trim2 vss 1k
rtrim1 trim1 vss 1k
rtrim0 trim0 vss 1k

vmode modepin vss dc {vddd*mode}
rmode modepin mode 1k
Xdut vin vss vout vddd en trim3 trim2 trim1 trim0 mode raslo loop_break=1
Xvco vout vss vco_model iload={iload} mode={mode}

* running state
* The enable latch is bistable in DC, and gmin stepping can land on its metastable point.
* A 0 V source from the latch output to VIN picks the running state. The latch holds that
* node at VIN by itself, so the source carries only leakage, which is printed.
Vlatch xdut.xen.q vin 0
.nodeset v(vout)=1.2 v(xdut.vreff)=0.6 v(xdut.vfb)=0.6 v(xdut.vfb_amp)=0.6
* Without a hint on the gate the no-load point fails gmin and source stepping.
.nodeset v(xdut.vgate)={vdd-0.6-50*iload}

* Injection between the ladder output and the amplifier input
vinject xdut.vfb_amp xdut.vfb dc 0 ac 0
iinject vss xdut.vfb_amp dc 0 ac 0

.control
save v(xdut.vtap) v(xdut.vfb) v(xdut.vfb_amp) vinject#branch vlatch#branch
op
let vtap_v = v(xdut.vtap)
let latch_source_na = abs(i(vlatch)) * 1e9
print latch_source_na

alter vinject acmag=1
ac dec 40 1 1g
let vamp_voltage = v(xdut.vfb_amp)
let iamp_voltage = -vinject#branch
alter vinject acmag=0
alter iinject acmag=1
ac dec 40 1 1g
let vamp_current = v(xdut.vfb_amp)
let iamp_current = -vinject#branch

* Loop gain from the two runs, positive at DC for negative feedback
let vb = ac1.vamp_voltage
let ib = ac1.iamp_voltage
let loop = (-iamp_current*vb - vb*vb)/(vb*vb + vamp_current*ib)
let loop_db = db(loop)
let loop_phase = 180/pi*cph(loop)
* curve for the datasheet
set wr_singlescale
set wr_vecnames
wrdata loop_gain.txt loop_db loop_phase

meas ac ugf_hz when loop_db=0 fall=1
meas ac phase_ugf find loop_phase when loop_db=0 fall=1
meas ac f180 when loop_phase=-180 fall=1
meas ac gain_f180 find loop_db at=f180
let pm_deg = 180 + phase_ugf
let gm_db = abs(gain_f180)

echo "pm_deg = $&pm_deg"
echo "ugf_hz = $&ugf_hz"
echo "gm_db = $&gm_db"
echo "vtap_v = $&op1.vtap_v"
.endc

.end
