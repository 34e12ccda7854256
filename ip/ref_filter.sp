* Reference noise filter

.subckt ref_filter vtap vreff onb vss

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

* MIM plates over the MOS array
* 11 plates of 2025 um2 give 33 pF
XC1 vreff vss cap_cmim w=45u l=45u $ 3.0 pF, one tile of the stack
XC2 vreff vss cap_cmim w=45u l=45u $ 3.0 pF, one tile of the stack
XC3 vreff vss cap_cmim w=45u l=45u $ 3.0 pF, one tile of the stack
XC4 vreff vss cap_cmim w=45u l=45u $ 3.0 pF, one tile of the stack
XC5 vreff vss cap_cmim w=45u l=45u $ 3.0 pF, one tile of the stack
XC6 vreff vss cap_cmim w=45u l=45u $ 3.0 pF, one tile of the stack
XC7 vreff vss cap_cmim w=45u l=45u $ 3.0 pF, one tile of the stack
XC8 vreff vss cap_cmim w=45u l=45u $ 3.0 pF, one tile of the stack
XC9 vreff vss cap_cmim w=45u l=45u $ 3.0 pF, one tile of the stack
XC10 vreff vss cap_cmim w=45u l=45u $ 3.0 pF, one tile of the stack
XC11 vreff vss cap_cmim w=45u l=45u $ 3.0 pF, one tile of the stack

* MOS gate capacitance under the plates
* At 0.6 V the hv NMOS sits near threshold and gives 3.1 fF/um2 at tt, 1.8 at ss_cold and 3.6 at ff_hot.
XM1 vss vreff vss vss sg13_hv_nmos w=200u l=10u ng=20 as=40p ad=40p ps=420u pd=420u $ 6.2 pF, one tile of the stack
XM2 vss vreff vss vss sg13_hv_nmos w=200u l=10u ng=20 as=40p ad=40p ps=420u pd=420u $ 6.2 pF, one tile of the stack
XM3 vss vreff vss vss sg13_hv_nmos w=200u l=10u ng=20 as=40p ad=40p ps=420u pd=420u $ 6.2 pF, one tile of the stack
XM4 vss vreff vss vss sg13_hv_nmos w=200u l=10u ng=20 as=40p ad=40p ps=420u pd=420u $ 6.2 pF, one tile of the stack
XM5 vss vreff vss vss sg13_hv_nmos w=200u l=10u ng=20 as=40p ad=40p ps=420u pd=420u $ 6.2 pF, one tile of the stack
XM6 vss vreff vss vss sg13_hv_nmos w=200u l=10u ng=20 as=40p ad=40p ps=420u pd=420u $ 6.2 pF, one tile of the stack
XM7 vss vreff vss vss sg13_hv_nmos w=200u l=10u ng=20 as=40p ad=40p ps=420u pd=420u $ 6.2 pF, one tile of the stack
XM8 vss vreff vss vss sg13_hv_nmos w=200u l=10u ng=20 as=40p ad=40p ps=420u pd=420u $ 6.2 pF, one tile of the stack
XM9 vss vreff vss vss sg13_hv_nmos w=200u l=10u ng=20 as=40p ad=40p ps=420u pd=420u $ 6.2 pF, one tile of the stack
XM10 vss vreff vss vss sg13_hv_nmos w=200u l=10u ng=20 as=40p ad=40p ps=420u pd=420u $ 6.2 pF, one tile of the stack
XM11 vss vreff vss vss sg13_hv_nmos w=200u l=10u ng=20 as=40p ad=40p ps=420u pd=420u $ 6.2 pF, one tile of the stack

* Hold-down switch
XM12 vreff onb vss vss sg13_hv_nmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ long channel keeps leakage in the pA range

* Filter wiring
XW1 vreff vss cparasitic c=100f $ plate and gate straps

.ends ref_filter
