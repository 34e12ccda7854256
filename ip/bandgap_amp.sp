* RASLO bandgap amplifier, start-up, bias outputs and ready
.subckt bandgap_amp vin vss en_hv va vb vbg ibias_ea ibias_aux ready

* enable inverter
XMIP enb en_hv vin vin sg13_hv_pmos w=0.5u l=2u as=0.3p ad=0.3p ps=2.2u pd=2.2u $ logic only
XMIN enb en_hv vss vss sg13_hv_nmos w=0.5u l=2u as=0.3p ad=0.3p ps=2.2u pd=2.2u $ logic only

* weak bias, 0.7 uA at VIN = 2.5 V
XMWS weak_top enb vin vin sg13_hv_pmos w=1u l=0.5u as=0.6p ad=0.6p ps=3.2u pd=3.2u $ switch, drops a few mV
XRW weak_top startup_ref vss rhigh w=0.5u l=250u $ 0.8 MOhm sets the weak current
XMWU startup_ref startup_ref weak_n vss sg13_hv_nmos w=1u l=6u as=0.6p ad=0.6p ps=3.2u pd=3.2u $ same size as the start-up device
XMW weak_n weak_n vss vss sg13_hv_nmos w=2u l=8u as=1.2p ad=1.2p ps=5.2u pd=5.2u $ reference for the injection and ready sinks
XMWO weak_n enb vss vss sg13_hv_nmos w=0.5u l=0.5u as=0.3p ad=0.3p ps=2.2u pd=2.2u $ off clamp
XMWR startup_ref enb vss vss sg13_hv_nmos w=0.5u l=0.5u as=0.3p ad=0.3p ps=2.2u pd=2.2u $ off clamp

* start-up
* The gate of XMSU sits two Vgs up, so it pulls the mirror on and feeds vbg until vbg is about
* one Vgs up (0.8 to 0.9 V), where both npn sides conduct even at -40 C and the amplifier sees
* tens of mV of the right sign. It fades out smoothly, which also keeps the .op easy to find.
XMSU gate startup_ref vbg vss sg13_hv_nmos w=1u l=6u as=0.6p ad=0.6p ps=3.2u pd=3.2u $ leaks 10 to 400 nA at the working point

* current mirror, 1 uA unit of w=2u l=4u
XMGO gate en_hv vin vin sg13_hv_pmos w=0.5u l=0.5u as=0.3p ad=0.3p ps=2.2u pd=2.2u $ off clamp
XMGD gate gate vin vin sg13_hv_pmos w=4u l=4u ng=2 as=2.4p ad=1.2p ps=10.4u pd=5.2u $ 2 units, carries the second stage
XMGC vbg gate vin vin sg13_hv_pmos w=24u l=4u ng=12 as=8.4p ad=7.2p ps=36.4u pd=31.2u $ 12 units for the core and tap
XMGT tail gate vin vin sg13_hv_pmos w=4u l=4u ng=2 as=2.4p ad=1.2p ps=10.4u pd=5.2u $ 2 units of tail
XMGB bias_n gate vin vin sg13_hv_pmos w=2u l=4u as=1.2p ad=1.2p ps=5.2u pd=5.2u $ 1 unit for the bias outputs
XMGR ready_sense gate vin vin sg13_hv_pmos w=2u l=4u as=1.2p ad=1.2p ps=5.2u pd=5.2u $ 1 unit for ready

* input pair
* Wells on VIN lift the tail so that the pair stays saturated at 85 C, where va is lowest.
XMIA drain_a va tail vin sg13_hv_pmos w=80u l=10u ng=8 as=30p ad=24p ps=106u pd=84.8u $ 800 um2 for 0.2 mV sigma with the loads
XMIB stage1 vb tail vin sg13_hv_pmos w=80u l=10u ng=8 as=30p ad=24p ps=106u pd=84.8u $ 800 um2 for 0.2 mV sigma with the loads
XMLA drain_a drain_a vss vss sg13_hv_nmos w=8u l=40u ng=2 as=4.8p ad=2.4p ps=18.4u pd=9.2u $ low gm and large area, mirror pole near 1 MHz
XMLB stage1 drain_a vss vss sg13_hv_nmos w=8u l=40u ng=2 as=4.8p ad=2.4p ps=18.4u pd=9.2u $ low gm and large area, mirror pole near 1 MHz
XMSO stage1 enb vss vss sg13_hv_nmos w=0.5u l=0.5u as=0.3p ad=0.3p ps=2.2u pd=2.2u $ off clamp

* second stage
XMS2 gate stage1 vss vss sg13_hv_nmos w=16u l=40u ng=4 as=7.2p ad=4.8p ps=27.6u pd=18.4u $ 2 uA at the loads' current density

* dominant pole
XCC stage1 vss cap_cmim w=58u l=58u $ 5 pF, 100 kHz crossover and 67 deg or more

* bias outputs
XMBD bias_n bias_n vss vss sg13_hv_nmos w=2u l=8u as=1.2p ad=1.2p ps=5.2u pd=5.2u $ 1 uA unit
XMBE ibias_ea bias_n vss vss sg13_hv_nmos w=10u l=8u ng=5 as=3.6p ad=3.6p ps=15.6u pd=15.6u $ 5 units
XMBA ibias_aux bias_n vss vss sg13_hv_nmos w=2u l=8u as=1.2p ad=1.2p ps=5.2u pd=5.2u $ 1 unit
XMBO bias_n enb vss vss sg13_hv_nmos w=0.5u l=0.5u as=0.3p ad=0.3p ps=2.2u pd=2.2u $ off clamp

* ready comparator
XMRN ready_sense weak_n vss vss sg13_hv_nmos w=1.5u l=8u as=0.9p ad=0.9p ps=4.2u pd=4.2u $ 0.75 of the weak current, half the final unit
XMRO ready_sense enb vss vss sg13_hv_nmos w=0.5u l=0.5u as=0.3p ad=0.3p ps=2.2u pd=2.2u $ holds ready low while disabled

* ready buffer
* Long channels limit the crossing current while ready_sense moves slowly.
XMR1P ready_b ready_sense vin vin sg13_hv_pmos w=0.5u l=4u as=0.3p ad=0.3p ps=2.2u pd=2.2u $ long for low crossing current
XMR1N ready_b ready_sense vss vss sg13_hv_nmos w=0.5u l=4u as=0.3p ad=0.3p ps=2.2u pd=2.2u $ long for low crossing current
XMR2P ready ready_b vin vin sg13_hv_pmos w=1u l=1u as=0.6p ad=0.6p ps=3.2u pd=3.2u $ drives the enable logic
XMR2N ready ready_b vss vss sg13_hv_nmos w=1u l=1u as=0.6p ad=0.6p ps=3.2u pd=3.2u $ drives the enable logic
.ends bandgap_amp
