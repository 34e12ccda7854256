* Error amplifier, folded cascode

.subckt error_amp vin vss vfb vreff vgate vout ibias

* Bias from the bandgap current
XMB ibias ibias vin vin sg13_hv_pmos w=20u l=4u ng=2 as=6p ad=6p ps=24u pd=24u $ 5 uA diode, unit of the PMOS mirrors
XMT tail tail_gate vin vin sg13_hv_pmos w=160u l=4u ng=16 as=48p ad=48p ps=176u pd=176u $ 40 uA tail, eight units, doubles the pair's gm for the 1 us load steps
XMN vcn_raw ibias vin vin sg13_hv_pmos w=5u l=4u ng=1 as=1.5p ad=1.5p ps=7u pd=7u $ 1.25 uA for the NMOS bias, quarter unit

* Tail gate filter
* The tail must turn on after the folding sinks, whose gates are filtered below. Fed straight
* from ibias, it filled both folding nodes to VIN while the sinks were still off, and fold_b
* moved the floating VOUT through Cc before every soft start.
XRT1 ibias tail_mid1 vss rhigh w=1u l=350u $ 500 kOhm
XRT2 tail_mid1 tail_mid2 vss rhigh w=1u l=350u $ 500 kOhm
XRT3 tail_mid2 tail_mid3 vss rhigh w=1u l=350u $ 500 kOhm
XRT4 tail_mid3 tail_gate vss rhigh w=1u l=350u $ 500 kOhm
XMC5 vin tail_gate vin vin sg13_hv_pmos w=100u l=10u ng=10 as=20p ad=20p ps=220u pd=220u $ about 4.5 pF to VIN, twice the sinks' time constant with 2 MOhm
XMC6 vin tail_gate vin vin sg13_hv_pmos w=100u l=10u ng=10 as=20p ad=20p ps=220u pd=220u $ about 4.5 pF to VIN, twice the sinks' time constant with 2 MOhm

* NMOS bias, cascode gate above the sink gate
XRB vcn_raw nbias_raw vss rppd w=0.5u l=300u $ 150 kOhm keeps the sinks about 0.1 V into saturation
XMNB nbias_raw nbias_raw vss vss sg13_hv_nmos w=2.5u l=16u ng=1 as=0.75p ad=0.75p ps=6u pd=6u $ 1.25 uA, sink density

* Bias filters
* The folding node follows the cascode gate and drives VOUT through Cc, so both NMOS gate lines are filtered near 15 kHz.
XRF1 vcn_raw vcn_mid vss rhigh w=1u l=350u $ 500 kOhm
XRF2 vcn_mid vcn vss rhigh w=1u l=350u $ 500 kOhm
XRF3 nbias_raw nbias_mid vss rhigh w=1u l=350u $ 500 kOhm
XRF4 nbias_mid nbias vss rhigh w=1u l=350u $ 500 kOhm
XMC1 vss vcn vss vss sg13_hv_nmos w=100u l=10u ng=10 as=20p ad=20p ps=220u pd=220u $ about 4.5 pF of gate in inversion
XMC2 vss vcn vss vss sg13_hv_nmos w=100u l=10u ng=10 as=20p ad=20p ps=220u pd=220u $ about 4.5 pF of gate in inversion
XMC3 vss nbias vss vss sg13_hv_nmos w=100u l=10u ng=10 as=20p ad=20p ps=220u pd=220u $ about 4.5 pF of gate in inversion
XMC4 vss nbias vss vss sg13_hv_nmos w=100u l=10u ng=10 as=20p ad=20p ps=220u pd=220u $ about 4.5 pF of gate in inversion

* Input pair, wells on the common source
XM1 fold_a vfb tail tail sg13_hv_pmos w=500u l=2u ng=20 as=150p ad=150p ps=520u pd=520u $ 1000 um2 for flicker noise and offset, weak inversion
XM2 fold_b vreff tail tail sg13_hv_pmos w=500u l=2u ng=20 as=150p ad=150p ps=520u pd=520u $ 1000 um2 for flicker noise and offset, weak inversion

* Folding sinks
XM3 fold_a nbias vss vss sg13_hv_nmos w=40u l=8u ng=16 as=12p ad=12p ps=72u pd=72u $ 40 uA, low gm keeps their noise small
XM4 fold_b nbias vss vss sg13_hv_nmos w=40u l=8u ng=16 as=12p ad=12p ps=72u pd=72u $ 40 uA, low gm keeps their noise small

* NMOS cascodes
* The ring of the Cc loop at light load is damped by the cascode's gm into the folding node,
* so XM6 is short and wide. Twice its first width and half its length gave 5 dB more gain margin.
XM5 mirror vcn fold_a vss sg13_hv_nmos w=80u l=0.5u ng=8 as=24p ad=24p ps=100u pd=100u $ 20 uA in weak inversion, same as XM6
XM6 vgate vcn fold_b vss sg13_hv_nmos w=80u l=0.5u ng=8 as=24p ad=24p ps=100u pd=100u $ 20 uA in weak inversion, its gm sets the light-load gain margin

* PMOS mirror referenced to VIN
XM7 mirror mirror vin vin sg13_hv_pmos w=40u l=4u ng=4 as=12p ad=12p ps=48u pd=48u $ 20 uA, overdrive leaves headroom at no load
XM8 vgate mirror vin vin sg13_hv_pmos w=40u l=4u ng=4 as=12p ad=12p ps=48u pd=48u $ 20 uA, overdrive leaves headroom at no load

* Cascode compensation into the folding node
* Bottom plates on VOUT keep their substrate capacitance off the folding node.
XC1 fold_b vout cap_cmim w=58u l=58u $ 5 pF, one eighth of Cc
XC2 fold_b vout cap_cmim w=58u l=58u $ 5 pF, one eighth of Cc
XC3 fold_b vout cap_cmim w=58u l=58u $ 5 pF, one eighth of Cc
XC4 fold_b vout cap_cmim w=58u l=58u $ 5 pF, one eighth of Cc
XC5 fold_b vout cap_cmim w=58u l=58u $ 5 pF, one eighth of Cc
XC6 fold_b vout cap_cmim w=58u l=58u $ 5 pF, one eighth of Cc
XC7 fold_b vout cap_cmim w=58u l=58u $ 5 pF, one eighth of Cc
XC8 fold_b vout cap_cmim w=58u l=58u $ 5 pF, one eighth of Cc

* Gate snubber to VIN
* The Cc loop around the pass device rings near 8 MHz at light load, and the series resistor damps it.
* The capacitor is kept small because every pF on VGATE slows the 1 us load steps.
XRS vgate snubber vss rppd w=1u l=44u $ 12 kOhm, near 1/(wC) at the 8 MHz ring
XCS snubber vin cap_cmim w=26u l=26u $ 1 pF, kept small for the 1 us load steps

.ends error_amp
