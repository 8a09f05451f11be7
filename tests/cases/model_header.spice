* tt
.lib models.lib mos_tt
.temp 27
.param vdd=3.3
