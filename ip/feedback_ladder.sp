* Feedback divider with 16-step trim ladder
.subckt feedback_ladder vout vfb vss short sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15

* top leg, three equal segments of 4 kOhm
* The 1.0 V output depends on the shorted segment against the other two, which the trim reading at
* 1.2 V cannot see. At 2 um wide that mismatch alone moved the trimmed 1.0 V output by up to 0.78 mV
* from its prediction, so every segment and R_fix are 6 um wide (a third of the spread).
XRtop1 vout top1 vss rppd w=6u l=92.2225u $ 4.000 kOhm at tt with contacts, 6 um wide for matching
XRtop2 top1 top2 vss rppd w=6u l=92.2225u $ 4.000 kOhm, one of three
XRtop3 top2 vfb vss rppd w=6u l=92.2225u $ 4.000 kOhm, shorted in 1.0 V mode

* R_top short
* The segment next to VFB is shorted, where the source sits at 0.6 V and VIN gives 1.65 V of drive or more.
* Its Ron adds to the 8 kOhm of the 1.0 V ratio, about 50 uV of output an Ohm.
XMshort top2 short vfb vss sg13_hv_nmos w=200u l=0.45u ng=20 as=60p ad=60p ps=212u pd=212u $ Ron 12.0 Ohm at tt, 7.3 to 20.7 Ohm over the corners

* lower leg
XRfix vfb n15 vss rppd w=6u l=261.6685u $ 11.328 kOhm at tt, same width as the top leg for ratio tracking

* trim steps
* Steps are wide so that contacts (4 Ohm of 96) barely change the ratio across
* corners and temperature. At 4 um wide they took 17 Ohm and moved code 0 by 2 mV.
XRstep15 n15 n14 vss rppd w=16u l=5.6427u $ 96 Ohm step
XRstep14 n14 n13 vss rppd w=16u l=5.6427u $ 96 Ohm step
XRstep13 n13 n12 vss rppd w=16u l=5.6427u $ 96 Ohm step
XRstep12 n12 n11 vss rppd w=16u l=5.6427u $ 96 Ohm step
XRstep11 n11 n10 vss rppd w=16u l=5.6427u $ 96 Ohm step
XRstep10 n10 n9 vss rppd w=16u l=5.6427u $ 96 Ohm step
XRstep9 n9 n8 vss rppd w=16u l=5.6427u $ 96 Ohm step
XRstep8 n8 n7 vss rppd w=16u l=5.6427u $ 96 Ohm step
XRstep7 n7 n6 vss rppd w=16u l=5.6427u $ 96 Ohm step
XRstep6 n6 n5 vss rppd w=16u l=5.6427u $ 96 Ohm step
XRstep5 n5 n4 vss rppd w=16u l=5.6427u $ 96 Ohm step
XRstep4 n4 n3 vss rppd w=16u l=5.6427u $ 96 Ohm step
XRstep3 n3 n2 vss rppd w=16u l=5.6427u $ 96 Ohm step
XRstep2 n2 n1 vss rppd w=16u l=5.6427u $ 96 Ohm step
XRstep1 n1 n0 vss rppd w=16u l=5.6427u $ 96 Ohm step
XRstep0 n0 vss vss rppd w=16u l=5.6427u $ 96 Ohm step

* step switches
* Minimum length on purpose. The lv NMOS has a strong reverse short-channel effect,
* so its off-state leakage rises with length (11x at ff_hot from 0.13 to 1 um).
XMsw0 n0 sel0 vss vss sg13_lv_nmos w=200u l=0.13u ng=20 ad=38p as=41p pd=207.6u ps=228.2u $ Ron 4.1 Ohm at ss_hot, 1.08 V
XMsw1 n1 sel1 vss vss sg13_lv_nmos w=200u l=0.13u ng=20 ad=38p as=41p pd=207.6u ps=228.2u $ Ron 4.1 Ohm at ss_hot, 1.08 V
XMsw2 n2 sel2 vss vss sg13_lv_nmos w=200u l=0.13u ng=20 ad=38p as=41p pd=207.6u ps=228.2u $ Ron 4.1 Ohm at ss_hot, 1.08 V
XMsw3 n3 sel3 vss vss sg13_lv_nmos w=200u l=0.13u ng=20 ad=38p as=41p pd=207.6u ps=228.2u $ Ron 4.1 Ohm at ss_hot, 1.08 V
XMsw4 n4 sel4 vss vss sg13_lv_nmos w=200u l=0.13u ng=20 ad=38p as=41p pd=207.6u ps=228.2u $ Ron 4.1 Ohm at ss_hot, 1.08 V
XMsw5 n5 sel5 vss vss sg13_lv_nmos w=200u l=0.13u ng=20 ad=38p as=41p pd=207.6u ps=228.2u $ Ron 4.1 Ohm at ss_hot, 1.08 V
XMsw6 n6 sel6 vss vss sg13_lv_nmos w=200u l=0.13u ng=20 ad=38p as=41p pd=207.6u ps=228.2u $ Ron 4.1 Ohm at ss_hot, 1.08 V
XMsw7 n7 sel7 vss vss sg13_lv_nmos w=200u l=0.13u ng=20 ad=38p as=41p pd=207.6u ps=228.2u $ Ron 4.1 Ohm at ss_hot, 1.08 V
XMsw8 n8 sel8 vss vss sg13_lv_nmos w=200u l=0.13u ng=20 ad=38p as=41p pd=207.6u ps=228.2u $ Ron 4.1 Ohm at ss_hot, 1.08 V
XMsw9 n9 sel9 vss vss sg13_lv_nmos w=200u l=0.13u ng=20 ad=38p as=41p pd=207.6u ps=228.2u $ Ron 4.1 Ohm at ss_hot, 1.08 V
XMsw10 n10 sel10 vss vss sg13_lv_nmos w=200u l=0.13u ng=20 ad=38p as=41p pd=207.6u ps=228.2u $ Ron 4.1 Ohm at ss_hot, 1.08 V
XMsw11 n11 sel11 vss vss sg13_lv_nmos w=200u l=0.13u ng=20 ad=38p as=41p pd=207.6u ps=228.2u $ Ron 4.1 Ohm at ss_hot, 1.08 V
XMsw12 n12 sel12 vss vss sg13_lv_nmos w=200u l=0.13u ng=20 ad=38p as=41p pd=207.6u ps=228.2u $ Ron 4.1 Ohm at ss_hot, 1.08 V
XMsw13 n13 sel13 vss vss sg13_lv_nmos w=200u l=0.13u ng=20 ad=38p as=41p pd=207.6u ps=228.2u $ Ron 4.1 Ohm at ss_hot, 1.08 V
XMsw14 n14 sel14 vss vss sg13_lv_nmos w=200u l=0.13u ng=20 ad=38p as=41p pd=207.6u ps=228.2u $ Ron 4.1 Ohm at ss_hot, 1.08 V
XMsw15 n15 sel15 vss vss sg13_lv_nmos w=200u l=0.13u ng=20 ad=38p as=41p pd=207.6u ps=228.2u $ Ron 4.1 Ohm at ss_hot, 1.08 V

.ends feedback_ladder
