* Regulator under test at trim code 8, with its VCO load
.param iload=10m code3=1 code2=0 code1=0 code0=0 mode=0

* Plain Newton never finds the regulator's operating point, even from nodesets of every node, so
* the operating point goes straight to gmin stepping (1695 instead of 2884 iterations at tt).
.option noopiter

* mode pin, high for 1.0 V
Vmode pinmode 0 {vddd*mode}
Rmode pinmode mode 1k

* trim pins
Vtrim3 pin3 0 {vddd*code3}
Rtrim3 pin3 trim3 1k
Vtrim2 pin2 0 {vddd*code2}
Rtrim2 pin2 trim2 1k
Vtrim1 pin1 0 {vddd*code1}
Rtrim1 pin1 trim1 1k
Vtrim0 pin0 0 {vddd*code0}
Rtrim0 pin0 trim0 1k

Xdut vin 0 vout vddd en trim3 trim2 trim1 trim0 mode raslo
Xvco vout 0 vco_model iload={iload} mode={mode}
