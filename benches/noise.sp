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
* The enable latch is bistable in DC, so every net starts from the running state.
.include ../build/nodeset/regulating.sp

.control
op
let vtap_v = v(xdut.vtap)
let vout_dc_v = v(vout)
print vtap_v vout_dc_v
noise v(vout) vsup dec 40 10k 1meg
setplot noise1
let vn_10k_nv = onoise_spectrum[0] * 1e9
let f_first_hz = frequency[0]
print f_first_hz vn_10k_nv
setplot noise2
let vn_rms_uv = onoise_total * 1e6
print vn_rms_uv
.endc
.end
