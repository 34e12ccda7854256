* RASLO top cell
.subckt raslo vin vss vout vddd en trim3 trim2 trim1 trim0 mode params: loop_break=0

* enable and bias
Xen vin vddd vss en ready vreff ibias_aux en_hv on onb chargeb enable_shifter
Xbgc vbg vtap va vb vss bandgap_core
Xbga vin vss en_hv va vb vbg ibias_ea ibias_aux ready bandgap_amp

* filtered reference
Xflt vtap vreff onb chargeb vin vss ref_filter

* regulation loop
* The loop-gain testbench sets loop_break to open the feedback at the amplifier input.
.if (loop_break == 1)
Xea vin vss vfb_amp vreff vgate vout ibias_ea error_amp
.else
Xea vin vss vfb vreff vgate vout ibias_ea error_amp
.endif
Xpass vin vgate vout on pass_device
Xcout vout vss output_cap
Xmode vin vddd vss high vout short mode_shifter
Xlad vout vfb vss short sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 feedback_ladder

* trim
Xdec vddd vss en mode trim3 trim2 trim1 trim0 high sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 trim_decoder

* wire loads
* Estimates for routes across the macro at about 0.2 fF/um on Metal2 to Metal4.
XWgate vgate vss cparasitic c=60f     $ 300 um from the amplifier to the pass device
XWfb vfb vss cparasitic c=40f         $ 200 um from the ladder tap to the amplifier
XWreff vreff vss cparasitic c=30f     $ 150 um from the filter to the amplifier, shielded
XWtap vtap vss cparasitic c=30f       $ 150 um from the bandgap to the filter
XWout vout vss cparasitic c=200f      $ output strap along the pass device and capacitor
XWbias ibias_ea vss cparasitic c=40f  $ 200 um bias line
.ends raslo
