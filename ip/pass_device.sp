* Pass device and gate pull-up

.subckt pass_device vin vgate vout on

XM1 vout vgate vin vin sg13_hv_pmos w=1400u l=0.5u ng=70 as=420p ad=420p ps=1480u pd=1480u $ 10 mA at 1.15 V gate drive, ss_cold and VIN 2.25 V
XM2 vgate on vin vin sg13_hv_pmos w=2u l=0.5u ng=1 as=0.6p ad=0.6p ps=4.7u pd=4.7u $ holds VGATE at VIN while ON is low

.ends pass_device
