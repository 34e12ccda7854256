RASLO start-up from enable, after disables, EN glitches, a VDDD drop and a VIN interruption
.include ../ip/raslo.sp
.include vco_model.sp
.include frame.sp

* cases
* One case a segment, so that each starts from a settled output. A start takes the bandgap
* start, the 120 us enable wait and the fast charge, and the switch opens 77 to 137 us after
* ON rises, so a segment of 0.4 ms also covers the release. Every case runs at 0.1 mA,
* where the output rises highest, and the first enable also at 10 mA and with no load.
.param seg=0.4m t0=10u
.csparam seg={seg}
.csparam t0={t0}

* supplies
* VIN rises from zero with EN low, so the run starts from the one state that has no supply.
* The last case interrupts VIN for 2 us.
Vsup vsup 0 pwl(0 0 5u {vdd} {t0+8*seg} {vdd} {t0+8*seg+1u} 0 {t0+8*seg+3u} 0 {t0+8*seg+4u} {vdd})
Rsup vsup vin 0.5
* VDDD drops for 10 us in the fifth case with EN held high.
Vlogic vlogic 0 pwl(0 {vddd} {t0+4*seg} {vddd} {t0+4*seg+1u} 0 {t0+4*seg+11u} 0 {t0+4*seg+12u} {vddd})
Rlogic vlogic vddd 10

* enable
* First enable, then disables of 100 and 0.3 us, glitches of 0.05, 0.1, 0.2 and 0.3 us
* 20 us apart in one case, and disables of 1, 3 and 10 us. The glitches are shorter than
* the disable delay of 0.1 to 0.3 us, so most of them leave ON high. One that turns ON off
* restarts the regulator, and the longer glitches then fall into that restart.
Ven pinen 0 pwl(0 0 {t0} 0 {t0+1n} {vddd}
+ {t0+seg} {vddd} {t0+seg+1n} 0 {t0+seg+100u} 0 {t0+seg+100u+1n} {vddd}
+ {t0+2*seg} {vddd} {t0+2*seg+1n} 0 {t0+2*seg+0.3u} 0 {t0+2*seg+0.3u+1n} {vddd}
+ {t0+3*seg} {vddd} {t0+3*seg+1n} 0 {t0+3*seg+0.05u} 0 {t0+3*seg+0.05u+1n} {vddd}
+ {t0+3*seg+20u} {vddd} {t0+3*seg+20u+1n} 0 {t0+3*seg+20.1u} 0 {t0+3*seg+20.1u+1n} {vddd}
+ {t0+3*seg+40u} {vddd} {t0+3*seg+40u+1n} 0 {t0+3*seg+40.2u} 0 {t0+3*seg+40.2u+1n} {vddd}
+ {t0+3*seg+60u} {vddd} {t0+3*seg+60u+1n} 0 {t0+3*seg+60.3u} 0 {t0+3*seg+60.3u+1n} {vddd}
+ {t0+5*seg} {vddd} {t0+5*seg+1n} 0 {t0+5*seg+1u} 0 {t0+5*seg+1u+1n} {vddd}
+ {t0+6*seg} {vddd} {t0+6*seg+1n} 0 {t0+6*seg+3u} 0 {t0+6*seg+3u+1n} {vddd}
+ {t0+7*seg} {vddd} {t0+7*seg+1n} 0 {t0+7*seg+10u} 0 {t0+7*seg+10u+1n} {vddd})
Ren pinen en 1k

* tolerance
* reltol=1e-3, the kit's default current tolerance of 1 pA, and 1 TOhm from every node to VSS
* (rshunt, 1 pA a volt). At second order the npn13G2 units of the extracted core stop the
* timestep at some fast-charge closings, bandgap restarts and VIN ramps, and every tolerance
* tried only moved the stop, so the integration is first order (RASLO design notes,
* "Second-order integration tried again"). The truncation error is set by trtol=3 and
* ngspice's default charge tolerance of 10 fC, with a 0.5 us step limit. At the five corners
* in both modes this set read every peak within 0.19 mV and every start-up time within 0.7 us
* of the tight set below, in about 0.3 of the CPU time, but it stops the timestep in some runs
* (design notes, "Start-up testbench in a third of the time"). raslo.transient runs this deck,
* and if ngspice stops the timestep, runs it once more with the second lines (trtol=2, within
* 0.12 mV of the tight set in about 0.4 of its CPU time), and on a stop there too with the tight
* lines, which with the run before them outlasted the sign-off's 30 minute time-out on a slower
* machine (design notes, "The start-up stop moved with the bandgap core's straps").
.option reltol=1e-3 trtol=3 rshunt=1e12 abstol=1e-12 maxord=1 chgtol=1e-14
.param tmax=0.5u
.csparam tmax={tmax}
* second: .option trtol=2
* tight: .option trtol=1 chgtol=1e-15
* tight: .param tmax=0.25u

.control
save v(vout) v(xdut.vreff) v(xdut.vtap) v(xdut.on) v(xdut.chargeb) v(vin)
let cases = 9
let last = t0 + cases * seg
let first_end = t0 + seg

* 10 mA, first enable
tran 0.1u $&first_end 0 $&tmax
let first_end = t0 + seg
let first_tail = first_end - 20u
meas tran vout_v avg v(vout) from=$&first_tail to=$&first_end
let late = (abs(v(vout) - vout_v) gt 0.01 * vout_v) * (time gt t0) * (time lt first_end)
let t_settle_ms = (vecmax(late * time) - t0) * 1e3
let vout_peak_heavy_v = vecmax(v(vout))
print t_settle_ms vout_v vout_peak_heavy_v

* VREFF at the switch release, against the unloaded tap at the end
let half = vecmax(v(vin)) / 2
meas tran t_on when v(xdut.on)=$&half rise=1
meas tran t_release when v(xdut.chargeb)=$&half rise=1 td=$&t_on
let t_before = t_release - 0.5u
let t_after = t_release + 2u
meas tran vreff_before find v(xdut.vreff) at=$&t_before
meas tran vreff_after find v(xdut.vreff) at=$&t_after
meas tran vtap_end find v(xdut.vtap) at=$&first_end
let vreff_release_error_pct = abs(vtap_end - vreff_before) / vtap_end * 100
let vreff_step_mv = abs(vreff_after - vreff_before) * 1e3
let t_charge_us = (t_release - t_on) * 1e6
print t_charge_us vreff_release_error_pct vreff_step_mv

* curve for the datasheet
set wr_singlescale
set wr_vecnames
wrdata startup_10ma.txt v(vout) v(xdut.vreff)

* 0.1 mA, every case
alterparam iload=0.1m
reset
tran 0.1u $&last 0 $&tmax
let first_end = t0 + seg
let first_tail = first_end - 20u
let half = vecmax(v(vin)) / 2
meas tran vout_light_v avg v(vout) from=$&first_tail to=$&first_end
let late = (abs(v(vout) - vout_light_v) gt 0.01 * vout_light_v) * (time gt t0) * (time lt first_end)
let t_settle_light_ms = (vecmax(late * time) - t0) * 1e3
let vout_peak_light_v = vecmax(v(vout))
meas tran t_on_light when v(xdut.on)=$&half rise=1
let before = (time gt t0) * (time lt t_on_light)
let vout_before_light_v = vecmax(abs(v(vout)) * before)
print t_settle_light_ms vout_peak_light_v vout_before_light_v

* highest output in each case
let index = 0
let peak = vector(cases)
while index < cases
  let pick = (time gt (t0 + index * seg)) * (time lt (t0 + (index + 1) * seg))
  let peak[index] = vecmax(v(vout) * pick)
  let index = index + 1
end
let peak_enable_v = peak[0]
let peak_100us_v = peak[1]
let peak_0p3us_v = peak[2]
let peak_glitch_v = peak[3]
let peak_vddd_drop_v = peak[4]
let peak_1us_v = peak[5]
let peak_3us_v = peak[6]
let peak_10us_v = peak[7]
let peak_vin_dip_v = peak[8]
print peak_enable_v peak_100us_v peak_0p3us_v peak_glitch_v peak_vddd_drop_v
print peak_1us_v peak_3us_v peak_10us_v peak_vin_dip_v

* glitches: the switch may close again only if ON has fallen
let pick = (time gt (t0 + 3 * seg)) * (time lt (t0 + 4 * seg))
let glitch_on_min_v = vecmin(v(xdut.on) * pick + v(vin) * (1 - pick))
let glitch_chargeb_min_v = vecmin(v(xdut.chargeb) * pick + v(vin) * (1 - pick))
print glitch_on_min_v glitch_chargeb_min_v
wrdata startup_100ua.txt v(vout) v(xdut.vreff)

* no load, first enable
alterparam iload=0
reset
let first_end = t0 + seg
tran 0.1u $&first_end 0 $&tmax
let half = vecmax(v(vin)) / 2
let vout_peak_idle_v = vecmax(v(vout))
meas tran t_on_idle when v(xdut.on)=$&half rise=1
let before = (time gt t0) * (time lt t_on_idle)
let vout_before_idle_v = vecmax(abs(v(vout)) * before)
print vout_peak_idle_v vout_before_idle_v

* worst of the loads
* The runs' readings stay in their own plots, tran1 to tran3.
let vout_peak_v = tran1.vout_peak_heavy_v
if tran2.vout_peak_light_v > vout_peak_v
  let vout_peak_v = tran2.vout_peak_light_v
end
if vout_peak_idle_v > vout_peak_v
  let vout_peak_v = vout_peak_idle_v
end
let vout_before_start_v = tran2.vout_before_light_v
if vout_before_idle_v > vout_before_start_v
  let vout_before_start_v = vout_before_idle_v
end
print vout_peak_v vout_before_start_v
.endc
.end
