* RASLO bandgap core
.subckt bandgap_core vbg vtap va vb vss

* small side, 8 units
* Every unit is its own instance because the kit draws a separate area error for each one.
* All npn are diode connected, so no collector sees more than its own Vbe.
* Self-heating is off: at under 1 uW a unit it is a few mK, and the kit's thermal node
* stalls the transient at zero current when the bandgap is disabled.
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
XR1 vbg va vss rppd w=1u l=332u $ 86 kOhm, R1/R3 gives zero slope at 27 C
XR2 vbg vb vss rppd w=1u l=332u $ equal to XR1 for equal branch currents
XR3 vb vbe_b vss rppd w=1u l=46.4u $ 12 kOhm, delta Vbe over it sets the current

* tap to 0.6 V, 3 uA
* The zero-slope vbg of npn13G2 is near 1.04 V, so the tap takes 0.575 of it.
XRT vbg vtap vss rppd w=1u l=573u $ upper leg, 148 kOhm
XRB vtap vss vss rppd w=1u l=776u $ lower leg, 200 kOhm
.ends bandgap_core
