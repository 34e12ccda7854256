* RASLO bandgap core
.subckt bandgap_core vbg vtap va vb vss

* small side, 8 units
* Every unit is its own instance because the kit draws a separate area error for each one.
* All npn are diode connected, so no collector sees more than its own Vbe.
* Self-heating is off, here and in the extracted core: at under 1 uW a unit it is a few mK,
* and the kit's thermal network takes a NaN at zero bias, which stalls transients.
XQA1 va va vss vss npn13G2 Nx=1 selft=0
XQA2 va va vss vss npn13G2 Nx=1 selft=0
XQA3 va va vss vss npn13G2 Nx=1 selft=0
XQA4 va va vss vss npn13G2 Nx=1 selft=0
XQA5 va va vss vss npn13G2 Nx=1 selft=0
XQA6 va va vss vss npn13G2 Nx=1 selft=0
XQA7 va va vss vss npn13G2 Nx=1 selft=0
XQA8 va va vss vss npn13G2 Nx=1 selft=0

* large side, 64 units, 8 times the small side for 54 mV of delta Vbe
XQB1 vbe_b vbe_b vss vss npn13G2 Nx=1 selft=0
XQB2 vbe_b vbe_b vss vss npn13G2 Nx=1 selft=0
XQB3 vbe_b vbe_b vss vss npn13G2 Nx=1 selft=0
XQB4 vbe_b vbe_b vss vss npn13G2 Nx=1 selft=0
XQB5 vbe_b vbe_b vss vss npn13G2 Nx=1 selft=0
XQB6 vbe_b vbe_b vss vss npn13G2 Nx=1 selft=0
XQB7 vbe_b vbe_b vss vss npn13G2 Nx=1 selft=0
XQB8 vbe_b vbe_b vss vss npn13G2 Nx=1 selft=0
XQB9 vbe_b vbe_b vss vss npn13G2 Nx=1 selft=0
XQB10 vbe_b vbe_b vss vss npn13G2 Nx=1 selft=0
XQB11 vbe_b vbe_b vss vss npn13G2 Nx=1 selft=0
XQB12 vbe_b vbe_b vss vss npn13G2 Nx=1 selft=0
XQB13 vbe_b vbe_b vss vss npn13G2 Nx=1 selft=0
XQB14 vbe_b vbe_b vss vss npn13G2 Nx=1 selft=0
XQB15 vbe_b vbe_b vss vss npn13G2 Nx=1 selft=0
XQB16 vbe_b vbe_b vss vss npn13G2 Nx=1 selft=0
XQB17 vbe_b vbe_b vss vss npn13G2 Nx=1 selft=0
XQB18 vbe_b vbe_b vss vss npn13G2 Nx=1 selft=0
XQB19 vbe_b vbe_b vss vss npn13G2 Nx=1 selft=0
XQB20 vbe_b vbe_b vss vss npn13G2 Nx=1 selft=0
XQB21 vbe_b vbe_b vss vss npn13G2 Nx=1 selft=0
XQB22 vbe_b vbe_b vss vss npn13G2 Nx=1 selft=0
XQB23 vbe_b vbe_b vss vss npn13G2 Nx=1 selft=0
XQB24 vbe_b vbe_b vss vss npn13G2 Nx=1 selft=0
XQB25 vbe_b vbe_b vss vss npn13G2 Nx=1 selft=0
XQB26 vbe_b vbe_b vss vss npn13G2 Nx=1 selft=0
XQB27 vbe_b vbe_b vss vss npn13G2 Nx=1 selft=0
XQB28 vbe_b vbe_b vss vss npn13G2 Nx=1 selft=0
XQB29 vbe_b vbe_b vss vss npn13G2 Nx=1 selft=0
XQB30 vbe_b vbe_b vss vss npn13G2 Nx=1 selft=0
XQB31 vbe_b vbe_b vss vss npn13G2 Nx=1 selft=0
XQB32 vbe_b vbe_b vss vss npn13G2 Nx=1 selft=0
XQB33 vbe_b vbe_b vss vss npn13G2 Nx=1 selft=0
XQB34 vbe_b vbe_b vss vss npn13G2 Nx=1 selft=0
XQB35 vbe_b vbe_b vss vss npn13G2 Nx=1 selft=0
XQB36 vbe_b vbe_b vss vss npn13G2 Nx=1 selft=0
XQB37 vbe_b vbe_b vss vss npn13G2 Nx=1 selft=0
XQB38 vbe_b vbe_b vss vss npn13G2 Nx=1 selft=0
XQB39 vbe_b vbe_b vss vss npn13G2 Nx=1 selft=0
XQB40 vbe_b vbe_b vss vss npn13G2 Nx=1 selft=0
XQB41 vbe_b vbe_b vss vss npn13G2 Nx=1 selft=0
XQB42 vbe_b vbe_b vss vss npn13G2 Nx=1 selft=0
XQB43 vbe_b vbe_b vss vss npn13G2 Nx=1 selft=0
XQB44 vbe_b vbe_b vss vss npn13G2 Nx=1 selft=0
XQB45 vbe_b vbe_b vss vss npn13G2 Nx=1 selft=0
XQB46 vbe_b vbe_b vss vss npn13G2 Nx=1 selft=0
XQB47 vbe_b vbe_b vss vss npn13G2 Nx=1 selft=0
XQB48 vbe_b vbe_b vss vss npn13G2 Nx=1 selft=0
XQB49 vbe_b vbe_b vss vss npn13G2 Nx=1 selft=0
XQB50 vbe_b vbe_b vss vss npn13G2 Nx=1 selft=0
XQB51 vbe_b vbe_b vss vss npn13G2 Nx=1 selft=0
XQB52 vbe_b vbe_b vss vss npn13G2 Nx=1 selft=0
XQB53 vbe_b vbe_b vss vss npn13G2 Nx=1 selft=0
XQB54 vbe_b vbe_b vss vss npn13G2 Nx=1 selft=0
XQB55 vbe_b vbe_b vss vss npn13G2 Nx=1 selft=0
XQB56 vbe_b vbe_b vss vss npn13G2 Nx=1 selft=0
XQB57 vbe_b vbe_b vss vss npn13G2 Nx=1 selft=0
XQB58 vbe_b vbe_b vss vss npn13G2 Nx=1 selft=0
XQB59 vbe_b vbe_b vss vss npn13G2 Nx=1 selft=0
XQB60 vbe_b vbe_b vss vss npn13G2 Nx=1 selft=0
XQB61 vbe_b vbe_b vss vss npn13G2 Nx=1 selft=0
XQB62 vbe_b vbe_b vss vss npn13G2 Nx=1 selft=0
XQB63 vbe_b vbe_b vss vss npn13G2 Nx=1 selft=0
XQB64 vbe_b vbe_b vss vss npn13G2 Nx=1 selft=0

* branch resistors, 4.5 uA a branch
* Each resistor is drawn as equal straight segments in series, and each segment is its own instance here.
XR1_1 vbg r1_1 vss rppd w=1u l=47.43u $ R1, 1 of 7, 86 kOhm in all, R1/R3 gives zero slope at 27 C
XR1_2 r1_1 r1_2 vss rppd w=1u l=47.43u $ R1, 2 of 7
XR1_3 r1_2 r1_3 vss rppd w=1u l=47.43u $ R1, 3 of 7
XR1_4 r1_3 r1_4 vss rppd w=1u l=47.43u $ R1, 4 of 7
XR1_5 r1_4 r1_5 vss rppd w=1u l=47.43u $ R1, 5 of 7
XR1_6 r1_5 r1_6 vss rppd w=1u l=47.43u $ R1, 6 of 7
XR1_7 r1_6 va vss rppd w=1u l=47.43u $ R1, 7 of 7
XR2_1 vbg r2_1 vss rppd w=1u l=47.43u $ R2, 1 of 7, equal to R1 for equal branch currents
XR2_2 r2_1 r2_2 vss rppd w=1u l=47.43u $ R2, 2 of 7
XR2_3 r2_2 r2_3 vss rppd w=1u l=47.43u $ R2, 3 of 7
XR2_4 r2_3 r2_4 vss rppd w=1u l=47.43u $ R2, 4 of 7
XR2_5 r2_4 r2_5 vss rppd w=1u l=47.43u $ R2, 5 of 7
XR2_6 r2_5 r2_6 vss rppd w=1u l=47.43u $ R2, 6 of 7
XR2_7 r2_6 vb vss rppd w=1u l=47.43u $ R2, 7 of 7
XR3 vb vbe_b vss rppd w=1u l=46.4u $ 12 kOhm, delta Vbe over it sets the current

* tap to 0.6 V, 3 uA
* The zero-slope vbg of npn13G2 is near 1.04 V, so the tap takes 0.575 of it.
XRT_1 vbg rt_1 vss rppd w=1u l=47.75u $ RT, 1 of 12, upper leg, 148 kOhm in all
XRT_2 rt_1 rt_2 vss rppd w=1u l=47.75u $ RT, 2 of 12
XRT_3 rt_2 rt_3 vss rppd w=1u l=47.75u $ RT, 3 of 12
XRT_4 rt_3 rt_4 vss rppd w=1u l=47.75u $ RT, 4 of 12
XRT_5 rt_4 rt_5 vss rppd w=1u l=47.75u $ RT, 5 of 12
XRT_6 rt_5 rt_6 vss rppd w=1u l=47.75u $ RT, 6 of 12
XRT_7 rt_6 rt_7 vss rppd w=1u l=47.75u $ RT, 7 of 12
XRT_8 rt_7 rt_8 vss rppd w=1u l=47.75u $ RT, 8 of 12
XRT_9 rt_8 rt_9 vss rppd w=1u l=47.75u $ RT, 9 of 12
XRT_10 rt_9 rt_10 vss rppd w=1u l=47.75u $ RT, 10 of 12
XRT_11 rt_10 rt_11 vss rppd w=1u l=47.75u $ RT, 11 of 12
XRT_12 rt_11 vtap vss rppd w=1u l=47.75u $ RT, 12 of 12
XRB_1 vtap rb_1 vss rppd w=1u l=48.5u $ RB, 1 of 16, lower leg, 200 kOhm in all
XRB_2 rb_1 rb_2 vss rppd w=1u l=48.5u $ RB, 2 of 16
XRB_3 rb_2 rb_3 vss rppd w=1u l=48.5u $ RB, 3 of 16
XRB_4 rb_3 rb_4 vss rppd w=1u l=48.5u $ RB, 4 of 16
XRB_5 rb_4 rb_5 vss rppd w=1u l=48.5u $ RB, 5 of 16
XRB_6 rb_5 rb_6 vss rppd w=1u l=48.5u $ RB, 6 of 16
XRB_7 rb_6 rb_7 vss rppd w=1u l=48.5u $ RB, 7 of 16
XRB_8 rb_7 rb_8 vss rppd w=1u l=48.5u $ RB, 8 of 16
XRB_9 rb_8 rb_9 vss rppd w=1u l=48.5u $ RB, 9 of 16
XRB_10 rb_9 rb_10 vss rppd w=1u l=48.5u $ RB, 10 of 16
XRB_11 rb_10 rb_11 vss rppd w=1u l=48.5u $ RB, 11 of 16
XRB_12 rb_11 rb_12 vss rppd w=1u l=48.5u $ RB, 12 of 16
XRB_13 rb_12 rb_13 vss rppd w=1u l=48.5u $ RB, 13 of 16
XRB_14 rb_13 rb_14 vss rppd w=1u l=48.5u $ RB, 14 of 16
XRB_15 rb_14 rb_15 vss rppd w=1u l=48.5u $ RB, 15 of 16
XRB_16 rb_15 vss vss rppd w=1u l=48.5u $ RB, 16 of 16

.ends bandgap_core
