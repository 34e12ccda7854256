RASLO start-up from enable, short disables and a VIN interruption
.include ../ip/raslo.sp
.include vco_model.sp
.include frame.sp

* supplies
Vsup vsup 0 pwl(0 {vdd} 5.124m {vdd} 5.125m 0 5.127m 0 5.128m {vdd})
Rsup vsup vin 0.5
Vlogic vlogic 0 {vddd}
Rlogic vlogic vddd 10

* enable, then disables of 0.3, 1, 3, 10 and 100 us
Ven pinen 0 pwl(0 0 10u 0 10.001u {vddd}
+ 3.51m {vddd} 3.510001m 0 3.5103m 0 3.510301m {vddd}
+ 3.81m {vddd} 3.810001m 0 3.811m 0 3.811001m {vddd}
+ 4.111m {vddd} 4.111001m 0 4.114m 0 4.114001m {vddd}
+ 4.414m {vddd} 4.414001m 0 4.424m 0 4.424001m {vddd}
+ 4.724m {vddd} 4.724001m 0 4.824m 0 4.824001m {vddd})
Ren pinen en 1k

.control
save v(vout) v(xdut.vreff)
foreach load 10m 0.1m
  alterparam iload=$load
  reset
  tran 0.1u 5.43m 0 1u
  meas tran vfinal avg v(vout) from=3.4m to=3.5m
  let late = (abs(v(vout) - vfinal) gt 0.01 * vfinal) * (time gt 10u) * (time lt 3.5m)
  let t_settle_ms = (vecmax(late * time) - 10u) * 1e3
  let vout_peak_v = vecmax(v(vout))
  let pick = (time gt 3.51m) * (time lt 3.81m)
  let peak_0p3us_v = vecmax(v(vout) * pick)
  let pick = (time gt 3.81m) * (time lt 4.111m)
  let peak_1us_v = vecmax(v(vout) * pick)
  let pick = (time gt 4.111m) * (time lt 4.414m)
  let peak_3us_v = vecmax(v(vout) * pick)
  let pick = (time gt 4.414m) * (time lt 4.724m)
  let peak_10us_v = vecmax(v(vout) * pick)
  let pick = (time gt 4.724m) * (time lt 5.124m)
  let peak_100us_v = vecmax(v(vout) * pick)
  let pick = time gt 5.124m
  let peak_vin_dip_v = vecmax(v(vout) * pick)
  print t_settle_ms vout_peak_v
  print peak_0p3us_v peak_1us_v peak_3us_v peak_10us_v peak_100us_v peak_vin_dip_v
  if $load = 10m
    let vout_v = vfinal
    print vout_v
  else
    let vout_light_v = vfinal
    print vout_light_v
  end
end
.endc
.end
