* On-chip output capacitor

.subckt output_cap vout vss

XC1 vout vss cap_cmim w=81.6u l=81.6u $ 10 pF, one of twenty tiles
XC2 vout vss cap_cmim w=81.6u l=81.6u $ 10 pF, one of twenty tiles
XC3 vout vss cap_cmim w=81.6u l=81.6u $ 10 pF, one of twenty tiles
XC4 vout vss cap_cmim w=81.6u l=81.6u $ 10 pF, one of twenty tiles
XC5 vout vss cap_cmim w=81.6u l=81.6u $ 10 pF, one of twenty tiles
XC6 vout vss cap_cmim w=81.6u l=81.6u $ 10 pF, one of twenty tiles
XC7 vout vss cap_cmim w=81.6u l=81.6u $ 10 pF, one of twenty tiles
XC8 vout vss cap_cmim w=81.6u l=81.6u $ 10 pF, one of twenty tiles
XC9 vout vss cap_cmim w=81.6u l=81.6u $ 10 pF, one of twenty tiles
XC10 vout vss cap_cmim w=81.6u l=81.6u $ 10 pF, one of twenty tiles
XC11 vout vss cap_cmim w=81.6u l=81.6u $ 10 pF, one of twenty tiles
XC12 vout vss cap_cmim w=81.6u l=81.6u $ 10 pF, one of twenty tiles
XC13 vout vss cap_cmim w=81.6u l=81.6u $ 10 pF, one of twenty tiles
XC14 vout vss cap_cmim w=81.6u l=81.6u $ 10 pF, one of twenty tiles
XC15 vout vss cap_cmim w=81.6u l=81.6u $ 10 pF, one of twenty tiles
XC16 vout vss cap_cmim w=81.6u l=81.6u $ 10 pF, one of twenty tiles
XC17 vout vss cap_cmim w=81.6u l=81.6u $ 10 pF, one of twenty tiles
XC18 vout vss cap_cmim w=81.6u l=81.6u $ 10 pF, one of twenty tiles
XC19 vout vss cap_cmim w=81.6u l=81.6u $ 10 pF, one of twenty tiles
XC20 vout vss cap_cmim w=81.6u l=81.6u $ 10 pF, one of twenty tiles

* No-load bleed
* 25 uA keeps the pass device's gm, and so the output pole, up when the VCO is off.
XR1 vout vss vss rppd w=1u l=186u $ 48 kOhm, 25 uA at 1.2 V

.ends output_cap
