* small core, written in the form that Magic extracts
.subckt core vbg va vb vss
X0 vbg va vss rppd l=47.43u w=1u b=0
X1 va va vss vss npn13g2 nx=1
X2 vb vb vss vss NPN13G2 nx=1 selft=1
X3 vss vss vss vss npn13g2
+ nx=1
Cw0 va vss 1.5e-15
.ends core
