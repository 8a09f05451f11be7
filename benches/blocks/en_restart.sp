en restart: en rises after a long low phase, with a slow edge, with a 1 tohm shunt and from the en-low operating point
.include corner.inc
.include ip/ptat_core.sp
.include ip/loop_ota.sp
.include ip/startup.sp
.include ip/trim_mux.sp
.include ip/out_buffer.sp
.include ip/caution_therm.sp

.param en_at=2m en_rise=5u t_ramp=100u on_at_start=0
.csparam en_at={en_at}

* supply, en low until en_at
vsup SUP 0 pwl(0 {on_at_start*vdd} {t_ramp} {vdd})
rsup SUP VDD 10
ven ENS 0 pwl(0 0 {en_at+1p} 0 {en_at+en_rise} {vdd})
ren ENS EN 1k
rt4 SUP TRIM4 1k
rt3 TRIM3 0 1k
rt2 TRIM2 0 1k
rt1 TRIM1 0 1k
rt0 TRIM0 0 1k

xdut VDD 0 EN TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VPTAT IBIAS caution_therm

* adc loads
xcload VPTAT 0 cap_cmim w=36.5u l=36.5u
xadc IBIAS IBIAS 0 0 sg13_hv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u

.options method=gear reltol=1e-4

.control
save v(vptat) v(xdut.pgate) v(xdut.pcas) v(xdut.xcore.va)

* 2 ms low, 5 us edge
optran 1 1 1 0 10u 0
tran 20n 2.05m 0 50n
meas tran slow_edge_10us_v find v(vptat) at=2.01m
meas tran slow_edge_final_v avg v(vptat) from=2.045m to=2.05m
let slow_edge_pct = 100 * abs(slow_edge_10us_v - slow_edge_final_v) / slow_edge_final_v
print slow_edge_pct slow_edge_10us_v slow_edge_final_v

* 2 ms low, 100 ns edge, 1 tohm from every node to ground
* the shunt draws under 4 pa from any net and lets the junction nets' drift settle numerically
alterparam en_rise = 100n
reset
option rshunt=1e12
tran 20n 2.05m 0 50n
meas tran shunt_10us_v find v(vptat) at=2.01m
meas tran shunt_final_v avg v(vptat) from=2.045m to=2.05m
let shunt_pct = 100 * abs(shunt_10us_v - shunt_final_v) / shunt_final_v
print shunt_pct shunt_10us_v shunt_final_v

* supply up and en low from the operating point, edge at 10 us
alterparam en_at = 10u
alterparam on_at_start = 1
reset
option rshunt=1e12
op
print v(xdut.pgate) v(xdut.pcas) v(xdut.xcore.va) v(vptat)
tran 20n 60u 0 50n
meas tran from_op_10us_v find v(vptat) at=20u
meas tran from_op_final_v avg v(vptat) from=55u to=60u
meas tran from_op_peak_v max v(vptat) from=10u to=20u
let from_op_pct = 100 * abs(from_op_10us_v - from_op_final_v) / from_op_final_v
print from_op_pct from_op_10us_v from_op_final_v from_op_peak_v
.endc
.end
