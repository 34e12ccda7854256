* tt mode=1
.lib /models/cornerMOSlv.lib mos_tt
.option seed=1 reltol=1e-4
.temp 27
.param vdd=2.5
.param mode=1
