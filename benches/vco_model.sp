* VCO load: its tank capacitance and a bias current of iload at 1.2 V
* In 1.0 V mode the bias is a current source, so that iload is drawn at 1.0 V too. It
* falls off smoothly below about 0.1 V, where a real VCO draws nothing, so that a start from 0 V is sound.
.subckt vco_model vout vss params: iload=10m mode=0
Cvco vout vss 10p
Gvco vout vss vout vss {(1-mode)*iload/1.2}
Bvco vout vss I={mode*iload}*tanh(v(vout,vss)/0.05)
.ends vco_model
