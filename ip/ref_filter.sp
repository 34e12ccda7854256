* Reference noise filter

.subckt ref_filter vtap vreff onb chargeb vin vss

* 3 MOhm rhigh, ten equal segments
* 300 kOhm each, 1 um wide for matching
XR1 vtap n1 vss rhigh w=1u l=203u $ 1/10 of 3 MOhm
XR2 n1 n2 vss rhigh w=1u l=203u $ 1/10 of 3 MOhm
XR3 n2 n3 vss rhigh w=1u l=203u $ 1/10 of 3 MOhm
XR4 n3 n4 vss rhigh w=1u l=203u $ 1/10 of 3 MOhm
XR5 n4 n5 vss rhigh w=1u l=203u $ 1/10 of 3 MOhm
XR6 n5 n6 vss rhigh w=1u l=203u $ 1/10 of 3 MOhm
XR7 n6 n7 vss rhigh w=1u l=203u $ 1/10 of 3 MOhm
XR8 n7 n8 vss rhigh w=1u l=203u $ 1/10 of 3 MOhm
XR9 n8 n9 vss rhigh w=1u l=203u $ 1/10 of 3 MOhm
XR10 n9 vreff vss rhigh w=1u l=203u $ 1/10 of 3 MOhm

* MIM plates over the MOS rows
* Each plate has the 2025 um2 of a 45 um square, drawn 18 um wide so that eleven tile the rows.
XC1 vreff vss cap_cmim w=18u l=112.5u $ 3.0 pF
XC2 vreff vss cap_cmim w=18u l=112.5u $ 3.0 pF
XC3 vreff vss cap_cmim w=18u l=112.5u $ 3.0 pF
XC4 vreff vss cap_cmim w=18u l=112.5u $ 3.0 pF
XC5 vreff vss cap_cmim w=18u l=112.5u $ 3.0 pF
XC6 vreff vss cap_cmim w=18u l=112.5u $ 3.0 pF
XC7 vreff vss cap_cmim w=18u l=112.5u $ 3.0 pF
XC8 vreff vss cap_cmim w=18u l=112.5u $ 3.0 pF
XC9 vreff vss cap_cmim w=18u l=112.5u $ 3.0 pF
XC10 vreff vss cap_cmim w=18u l=112.5u $ 3.0 pF
XC11 vreff vss cap_cmim w=18u l=112.5u $ 3.0 pF

* MOS gate capacitance under the plates
* At 0.6 V the hv NMOS sits near threshold and gives 3.1 fF/um2 at tt, 1.8 at ss_cold and 3.6 at ff_hot.
XM1 vss vreff vss vss sg13_hv_nmos w=733.4u l=10u ng=20 as=150.35p ad=139.35p ps=814.94u pd=741u $ one row, 7334 um2 of gate
XM2 vss vreff vss vss sg13_hv_nmos w=733.4u l=10u ng=20 as=150.35p ad=139.35p ps=814.94u pd=741u $ one row, 7334 um2 of gate
XM3 vss vreff vss vss sg13_hv_nmos w=733.4u l=10u ng=20 as=150.35p ad=139.35p ps=814.94u pd=741u $ one row, 7334 um2 of gate

* Hold-down switch
XM12 vreff onb vss vss sg13_hv_nmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ long channel keeps leakage in the pA range

* Fast-charge switch
* Across the chain at the tap end, VREFF on the shared middle drain. Both sides sit near
* 0.6 V, so an hv NMOS with its gate at VIN conducts, and with the gate at VSS it leaks
* only through its junctions.
XMch vtap charge vreff vss sg13_hv_nmos w=4u l=0.5u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u $ about 1 kOhm at ss_cold, 6 fC of channel charge

* switch driver, low side on VSS so that the open gate carries no VIN ripple
XMchp charge chargeb vin vin sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ logic size
XMchn charge chargeb vss vss sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ holds the gate at VSS

.ends ref_filter
