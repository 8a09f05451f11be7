model core: junction pair, r1, r2 and the trim string against temperature, mirror off
.include corner.inc
.include model.inc
.csparam half={half}

vdd vdd 0 {vdd}

* mirror and cascodes off, every unit output held where it sits in the sensor
vtail tail 0 1.3
vbota bota 0 1.2
vbbuf1 bbuf1 0 1.2
vbbuf2 bbuf2 0 1.2
vibias ibias 0 1.2
xcore vdd 0 vdd vdd vdd inp inn tail iout r2b ibias bota bbuf1 bbuf2 vdd ptat_core

* branch currents as the mirror delivers them, ptat from 27 c: q1 three units, q2 one, output two
bq1 0 inn i = 3*iunit*scale*(temper+273.15)/300.15
bq2 0 inp i = iunit*scale*(temper+273.15)/300.15
bout 0 iout i = 2*iunit*scale*(temper+273.15)/300.15

* string at the code under test
vt4 t4 0 {b4*vdd}
vt3 t3 0 {b3*vdd}
vt2 t2 0 {b2*vdd}
vt1 t1 0 {b1*vdd}
vt0 t0 0 {b0*vdd}
xtrim vdd 0 iout r2b vtap t4 t3 t2 t1 t0 0 vdd trim_mux

.control
set wr_singlescale
set wr_vecnames
dc temp -40 125 5
wrdata core_full.txt v(xcore.va) v(xcore.vb) v(xcore.qb) v(r2b) v(iout) v(vtap)

* half current, for the pair's series term
alterparam scale=$&half
reset
dc temp -40 125 5
wrdata core_half.txt v(xcore.va) v(xcore.vb) v(xcore.qb) v(r2b) v(iout) v(vtap)
.endc
.end
