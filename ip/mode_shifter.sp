* Mode level shifter, MODE request to the R_top short at VIN level
.subckt mode_shifter vin vddd vss high vout short

* request input
* A ratioed stage as in enable_shifter: with high low or VDDD gone the pull-up alone
* sets keep, so the short stays closed (the 1.0 V ratio) without any VDDD-side signal.
XMpull keep high vin vin sg13_hv_pmos w=0.5u l=40u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ 40 to 150 nA while 1.2 V is requested, none otherwise
XMreq keep high req_mid vss sg13_hv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ overrides the pull-up 100x at 1.08 V
XMvddd req_mid vddd vss vss sg13_hv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ no 1.2 V request without VDDD
* Coupling to VIN keeps the short closed while VIN ramps faster than the weak pull-up.
XMramp vin keep vin vin sg13_hv_pmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ about 0.3 pF to VIN

* buffers
XMbufp keepb keep vin vin sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ logic size
XMbufn keepb keep vss vss sg13_hv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ logic size
XMoutp short keepb vin vin sg13_hv_pmos w=4u l=0.5u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u $ drives the 0.4 pF gate of the short
XMoutn short keepb vss vss sg13_hv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ drives the 0.4 pF gate of the short

.ends mode_shifter
