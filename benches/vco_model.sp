* VCO load: its tank capacitance and a bias current of iload at 1.2 V
.subckt vco_model vout vss params: iload=10m
Cvco vout vss 10p
Gvco vout vss vout vss {iload/1.2}
.ends vco_model
