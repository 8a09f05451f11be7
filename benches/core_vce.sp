core_vce: collector-emitter voltage of the core's npn13g2 from -40 to 125 c
.include ip/caution_therm.sp
.include ip/loop_ota.sp
.include ip/startup.sp
.include ip/trim_mux.sp
.include ip/out_buffer.sp

* supply and pins, trim code 16
vsup SUP 0 {vdd}
rsup SUP VDD 10
ven ENS 0 {vdd}
ren ENS EN 1k
vhi HI 0 {vdd}
rt4 HI TRIM4 1k
rt3 TRIM3 0 1k
rt2 TRIM2 0 1k
rt1 TRIM1 0 1k
rt0 TRIM0 0 1k

xdut VDD 0 EN TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VPTAT IBIAS caution_therm

* adc loads
xcload VPTAT 0 cap_cmim w=36.5u l=36.5u
xadc IBIAS IBIAS 0 0 sg13_hv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u

.nodeset v(xdut.xcore.va)=0.70 v(xdut.xcore.vb)=0.70 v(xdut.xcore.qb)=0.62 v(xdut.inn)=0.70 v(xdut.inp)=0.70
.nodeset v(xdut.pgate)={vdd-1.21} v(xdut.ctrl)={vdd-1.21} v(xdut.pcas)={vdd-2.0} v(xdut.bota)=1.19
.nodeset v(xdut.tail)=1.38 v(vptat)=1.2

.control
optran 1 1 1 20n 20u 0
* every emitter is on vss and every collector on its base, so each device's vce is its
* collector net: va for q1, qb for q2
dc temp -40 125 1
let vce_q1_max = vecmax(v(xdut.xcore.va))
let vce_q2_max = vecmax(v(xdut.xcore.qb))
let vce_max_v = max(vce_q1_max, vce_q2_max)
let vce_min_v = min(vecmin(v(xdut.xcore.va)), vecmin(v(xdut.xcore.qb)))
print vce_max_v vce_min_v vce_q1_max vce_q2_max
.endc
.end
