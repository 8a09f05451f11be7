ripple probe: filtered sensor under 100 mv of supply ripple, device currents and terminal voltages
.include corner.inc
.include probe/ptat_core.sp
.include probe/loop_ota.sp
.include cells/startup.sp
.include cells/trim_mux.sp
.include cells/out_buffer.sp
.include ip/caution_therm.sp

.options reltol=1e-4 method=gear

* same timing as benches/ripple.sp
.param t_window={2 / fripple * max(1, floor(fripple * 1u / 2 + 0.999))}
.param t_quiet={t_window}
.param t_settle=3.6u
.csparam t_quiet={t_quiet}
.csparam t_settle={t_settle}
.csparam t_window={t_window}
.csparam fripple={fripple}

vsup SUP 0 dc {vdd} sin({vdd} 0.1 {fripple} {t_quiet})
rsup SUP VDD 10

* code 16
ven ENS 0 {vdd}
ren ENS EN 1k
vhi HI 0 {vdd}
rt4 HI TRIM4 1k
rlo0 TRIM3 0 1k
rlo1 TRIM2 0 1k
rlo2 TRIM1 0 1k
rlo3 TRIM0 0 1k
xdut VDD 0 EN TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VPTAT IBIAS caution_therm
xcload VPTAT 0 cap_cmim w=36.5u l=36.5u
xadc IBIAS IBIAS 0 0 sg13_hv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u

.nodeset v(xdut.xcore.va)=0.67 v(xdut.xcore.vb)=0.67 v(xdut.xcore.qb)=0.62 v(xdut.pgate)=2.3
.nodeset v(xdut.ctrl)=2.3 v(xdut.pcas)=1.9 v(xdut.bota)=1.2 v(xdut.tail)=1.3 v(vptat)=1.19

.control
save v(vdd) v(vptat) v(xdut.xcore.va) v(xdut.xcore.vb) v(xdut.xcore.qb) v(xdut.xcore.r1m)
save v(xdut.pgate) v(xdut.pcas) v(xdut.ctrl) v(xdut.tail) v(xdut.inp) v(xdut.inn)
save v(xdut.iout) v(xdut.r2b) v(xdut.vtap) v(xdut.xbuf.tail) v(xdut.xbuf.out1)
save v(xdut.xcore.n1) v(xdut.xcore.n2) v(xdut.xcore.n3) v(xdut.xcore.n4) v(xdut.xcore.n5)
save v(xdut.xcore.n6) v(xdut.xcore.n7) v(xdut.xcore.n8) v(xdut.xcore.n9)
save i(v.xdut.xcore.vprobe_m1a) i(v.xdut.xcore.vprobe_m2a) i(v.xdut.xcore.vprobe_m3a)
save i(v.xdut.xcore.vprobe_m4a) i(v.xdut.xcore.vprobe_m5a) i(v.xdut.xcore.vprobe_m6a)
save i(v.xdut.xcore.vprobe_m7a) i(v.xdut.xcore.vprobe_m8a) i(v.xdut.xcore.vprobe_m9a)
save i(v.xdut.xcore.vprobe_q1) i(v.xdut.xcore.vprobe_q2)
save i(v.xdut.xota.vprobe_m1) i(v.xdut.xota.vprobe_m2) i(v.xdut.xota.vprobe_mt1)
let step = 1 / (25 * fripple)
let stop = t_quiet + t_settle + t_window + step
optran 1 1 1 20n 20u 0
tran $&step $&stop 0 $&step

* saturation voltages at the last time point, printed before linearize, which cannot take scalars
print @n.xdut.xcore.xm1a.nsg13_hv_pmos[vdss] @n.xdut.xcore.xm2a.nsg13_hv_pmos[vdss]
print @n.xdut.xcore.xm3a.nsg13_hv_pmos[vdss] @n.xdut.xcore.xm4a.nsg13_hv_pmos[vdss]

linearize
let grid = 1 / (25 * fripple)
let start = t_quiet + t_settle
let half = start + t_window / 2
let mark = (time lt t_quiet + grid / 2) + 2 * (time ge start - grid / 2) * (time lt half + grid / 2) + 3 * (time ge half + grid / 2)
set wr_singlescale
set wr_vecnames
wrdata probe.txt all mark
.endc
.end
