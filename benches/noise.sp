RASLO output noise at 10 mA
.include ../ip/raslo.sp
.include vco_model.sp
.include frame.sp

* supplies
* The AC value lets the noise analysis step gmin for its own operating point.
Vsup vsup 0 dc {vdd} ac 1
Rsup vsup vin 0.5
Vlogic vlogic 0 {vddd}
Rlogic vlogic vddd 10
Ven pinen 0 {vddd}
Ren pinen en 1k

* running state
* The enable latch is bistable in DC, and gmin stepping can land on its metastable point.
* A 0 V source from the latch output to VIN picks the running state. The latch holds that
* node at VIN by itself, so the source carries only leakage, which is printed.
Vlatch xdut.xen.q vin 0

.control
op
let vtap_v = v(xdut.vtap)
let vout_dc_v = v(vout)
let latch_source_na = abs(i(vlatch)) * 1e9
print vtap_v vout_dc_v latch_source_na
noise v(vout) vsup dec 40 10k 1meg
setplot noise1
let vn_10k_nv = onoise_spectrum[0] * 1e9
let f_first_hz = frequency[0]
print f_first_hz vn_10k_nv
* curve for the datasheet
set wr_singlescale
set wr_vecnames
wrdata noise_density.txt onoise_spectrum
setplot noise2
let vn_rms_uv = onoise_total * 1e6
print vn_rms_uv
.endc
.end
