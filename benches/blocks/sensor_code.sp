sensor at one fixed trim code: buffer input and output at the case temperature
.include corner.inc
.include ip/ptat_core.sp
.include ip/loop_ota.sp
.include ip/startup.sp
.include ip/trim_mux.sp
.include ip/out_buffer.sp
.include ip/caution_therm.sp

.param code=0
.param b4={floor(code/16)} b3={floor(code/8)-2*floor(code/16)} b2={floor(code/4)-2*floor(code/8)}
.param b1={floor(code/2)-2*floor(code/4)} b0={code-2*floor(code/2)}

* supply and pins
vsup SUP 0 {vdd}
rsup SUP VDD 10
ven ENS 0 {vdd}
ren ENS EN 1k
vt4 T4S 0 {b4*vdd}
vt3 T3S 0 {b3*vdd}
vt2 T2S 0 {b2*vdd}
vt1 T1S 0 {b1*vdd}
vt0 T0S 0 {b0*vdd}
rt4 T4S TRIM4 1k
rt3 T3S TRIM3 1k
rt2 T2S TRIM2 1k
rt1 T1S TRIM1 1k
rt0 T0S TRIM0 1k

xdut VDD 0 EN TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VPTAT IBIAS caution_therm

* adc loads
xcload VPTAT 0 cap_cmim w=36.5u l=36.5u
xadc IBIAS IBIAS 0 0 sg13_hv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u

.options method=gear reltol=1e-4

.control
* a transient in 20 ns steps finds the operating point should gmin and source stepping fail
optran 1 1 1 20n 20u 0

* the lowest and highest codes, where the buffer input reaches the ends of its range
foreach code 0 31
  alterparam code=$code
  reset
  op
  let vtap_v_$code = v(xdut.vtap)
  let vptat_v_$code = v(vptat)
  let buffer_offset_mv_$code = 1000*(v(vptat) - v(xdut.vtap))
  let tail_headroom_v_$code = v(vdd) - v(xdut.xbuf.tail)
  print vtap_v_$code vptat_v_$code buffer_offset_mv_$code tail_headroom_v_$code
  destroy $curplot
end
.endc
.end
