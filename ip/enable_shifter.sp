* Enable level shifter and ON gate
.subckt enable_shifter vin vddd vss en ready vreff ibias_aux en_hv on onb chargeb

* enable input
* A ratioed stage instead of a cross-coupled shifter. With EN low or VDDD gone
* the pull-up alone sets the state, so en_hv falls without any VDDD-side signal.
XMpull enb_raw en vin vin sg13_hv_pmos w=0.5u l=40u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ 40 to 260 nA with EN high, 0.35 uA or more with EN low
XMen enb_raw en en_mid vss sg13_hv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ overrides the pull-up 100x at EN = 1.08 V
XMvddd en_mid vddd vss vss sg13_hv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ no enable without VDDD
* Coupling to VIN keeps en_hv low while VIN ramps faster than the weak pull-up.
XMramp vin enb_raw vin vin sg13_hv_pmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ delays the disable by 0.1 to 0.3 us

* enable buffers
XMenp enh enb_raw vin vin sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ logic size
XMenn enh enb_raw vss vss sg13_hv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ logic size
XMenbp enb enh vin vin sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ logic size
XMenbn enb enh vss vss sg13_hv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ logic size
XMoutp en_hv enb vin vin sg13_hv_pmos w=4u l=0.5u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u $ drives the bandgap enables
XMoutn en_hv enb vss vss sg13_hv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ drives the bandgap enables

* bias from the bandgap amplifier
XMbias ibias_aux ibias_aux vin vin sg13_hv_pmos w=10u l=4u ng=10 as=2.2p ad=1.9p ps=16.4u pd=13.8u $ 1 uA diode, ten unit fingers
XMbiasoff ibias_aux enh vin vin sg13_hv_pmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ mirrors fully off while disabled
XMtail common ibias_aux vin vin sg13_hv_pmos w=2u l=4u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u $ 0.2 uA, two units
XMref sink ibias_aux vin vin sg13_hv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 0.1 uA, one unit
XMload2 detect ibias_aux vin vin sg13_hv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 0.1 uA, one unit

* VREFF comparator
* The pair runs in weak inversion with a 2:1 width ratio and the sense side
* is compared with half the tail current, so it trips at n VT ln 2 (about
* 30 mV) with no reference. The ground side drains straight to VSS, because an
* NMOS diode there would leave the pair no headroom. Wells sit on the common
* source to keep VIN off VREFF.
XMsense out vreff common common sg13_hv_pmos w=16u l=2u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u $ 2 units, weak inversion
XMground vss vss common common sg13_hv_pmos w=8u l=2u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u $ 1 unit
XMsinkd sink sink vss vss sg13_hv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ long for matching
XMsink out sink vss vss sg13_hv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ half the tail current
XMoutclr out enb vss vss sg13_hv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ reads "above" while disabled
XMgain detect out vss vss sg13_hv_nmos w=16u l=1u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u $ sinks the 0.1 uA load from 0.48 V at sf, 2.75 V, 85 C
XMdetset detect enh vin vin sg13_hv_pmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ reads "above" while disabled

* discharged flag (high when VREFF is below the trip)
XMflagp low detect vin vin sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ logic size
XMflagn low detect vss vss sg13_hv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ logic size

* reset = not (en_hv and ready)
XMrstp1 reset enh vin vin sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ logic size
XMrstp2 reset ready vin vin sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ logic size
XMrstn1 reset enh reset_mid vss sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ stacked pair, double width
XMrstn2 reset_mid ready vss vss sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ stacked pair, double width

* set delay
* The latch sets only after VREFF has read low for about 120 us. READY rises while the
* bandgap is still starting and the amplifier's filtered bias is still settling, and a
* release then let VOUT run up to VIN at ss_hot and ss_cold (startup testbench).
XMdlysrc dly_src ibias_aux vin vin sg13_hv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 0.1 uA, one unit
XMdlysw dly dly_en dly_src vin sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ charges while VREFF reads low or ON is high
XMdlyclr dly dly_en vss vss sg13_hv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ empties the delay within about 30 ns
XCdly dly vss cap_cmim w=81.6u l=81.6u $ 10 pF, about 120 us to the inverter threshold at 0.1 uA
* dly_en = not (reset_b and (low or q))
* The delay keeps charging once ON is high, so armed holds the running state and the
* latch below is never left bistable while the delay is still empty.
XMdlyenp dly_en_pmid low vin vin sg13_hv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ stacked pair, double width
XMdlyenpq dly_en q dly_en_pmid vin sg13_hv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ stacked pair, double width
XMdlyenn1 dly_en low dly_en_mid vss sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ stacked pair, double width
XMdlyennq dly_en q dly_en_mid vss sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ stacked pair, double width
XMdlyenn2 dly_en_mid reset_b vss vss sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ stacked pair, double width
XMdlyenp2 dly_en reset_b vin vin sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ logic size
XMrstbp reset_b reset vin vin sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ logic size
XMrstbn reset_b reset vss vss sg13_hv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ logic size
* Long channels limit the crossing current while the delay node rises slowly.
XMarm1p armed_b dly vin vin sg13_hv_pmos w=0.5u l=4u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ long for low crossing current
XMarm1n armed_b dly vss vss sg13_hv_nmos w=0.5u l=4u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ long for low crossing current
XMarm2p armed armed_b vin vin sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ logic size
XMarm2n armed armed_b vss vss sg13_hv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ logic size

* reset-dominant latch, set once VREFF is discharged
* Held reset while armed is low. A latch left bistable through the wait was set by
* Newton at a long step during the bandgap start (startup testbench at ss_cold).
XMqp0 q_top armed_b vin vin sg13_hv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ stacked, double width
XMqp1 q_mid reset q_top vin sg13_hv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ stacked pair, double width
XMqp2 q qb q_mid vin sg13_hv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ stacked pair, double width
XMqn1 q reset vss vss sg13_hv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ logic size
XMqn2 q qb vss vss sg13_hv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ logic size
XMqn3 q armed_b vss vss sg13_hv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ logic size
XMqbp1 qb_mid armed vin vin sg13_hv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ stacked pair, double width
XMqbp2 qb q qb_mid vin sg13_hv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ stacked pair, double width
XMqbn1 qb armed vss vss sg13_hv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ logic size
XMqbn2 qb q vss vss sg13_hv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ logic size

* fast-charge timer
* The switch closes as ON rises and opens once the timer node crosses the inverter
* threshold. The node is emptied at once while ON is low, so the switch closes again only
* after ON has fallen and risen.
XMtmrsrc tmr_src ibias_aux vin vin sg13_hv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 0.1 uA, one unit
XMtmrsw tmr onb tmr_src vin sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ charges only while ON is high
XMtmrclr tmr onb vss vss sg13_hv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ empties the timer at once
XCtmr tmr vss cap_cmim w=81.6u l=81.6u $ 10 pF, about 120 us to the inverter threshold at 0.1 uA
XMtmr1p running tmr vin vin sg13_hv_pmos w=0.5u l=4u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ long for low crossing current
XMtmr1n running tmr vss vss sg13_hv_nmos w=0.5u l=4u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ long for low crossing current

* chargeb = not (on and running)
XMchgp1 chargeb on vin vin sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ logic size
XMchgp2 chargeb running vin vin sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ logic size
XMchgn1 chargeb on chg_mid vss sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ stacked pair, double width
XMchgn2 chg_mid running vss vss sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ stacked pair, double width

* output drivers
XMonbp onb q vin vin sg13_hv_pmos w=4u l=0.5u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u $ drives the VREFF hold-down gate
XMonbn onb q vss vss sg13_hv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ drives the VREFF hold-down gate
XMonp on onb vin vin sg13_hv_pmos w=4u l=0.5u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u $ drives the VGATE pull-up gate
XMonn on onb vss vss sg13_hv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ drives the VGATE pull-up gate

.ends enable_shifter
