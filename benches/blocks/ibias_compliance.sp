ibias compliance: the adc bias current and vptat against the ibias pin voltage, code 16
.include corner.inc
.include ip/ptat_core.sp
.include ip/loop_ota.sp
.include ip/startup.sp
.include ip/trim_mux.sp
.include ip/out_buffer.sp
.include ip/caution_therm.sp

vsup SUP 0 {vdd}
rsup SUP VDD 10
ren SUP EN 1k
rt4 SUP TRIM4 1k
rt3 TRIM3 0 1k
rt2 TRIM2 0 1k
rt1 TRIM1 0 1k
rt0 TRIM0 0 1k
xdut VDD 0 EN TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VPTAT IBIAS caution_therm
xcload VPTAT 0 cap_cmim w=36.5u l=36.5u

* the pin held by a source in place of the adc's diode, swept over the compliance range
vpin IBIAS 0 0
.csparam top={vdd-0.7}

.nodeset v(xdut.xcore.va)=0.70 v(xdut.xcore.vb)=0.70 v(xdut.xcore.qb)=0.62 v(xdut.inn)=0.70 v(xdut.inp)=0.70
.nodeset v(xdut.pgate)={vdd-1.21} v(xdut.ctrl)={vdd-1.21} v(xdut.pcas)={vdd-2.0} v(xdut.bota)=1.19
.nodeset v(xdut.tail)=1.38 v(vptat)=1.2

.control
optran 1 1 1 20n 20u 0
dc vpin 0 $&top 0.01
let ibias = i(vpin)
let points = length(ibias)
let ibias_0_ua = ibias[0] * 1e6
let ibias_top_ua = ibias[points - 1] * 1e6
let ibias_change_pct = 100 * (vecmax(ibias) - vecmin(ibias)) / ibias[0]
let vptat_change_uv = (vecmax(v(vptat)) - vecmin(v(vptat))) * 1e6
print ibias_0_ua ibias_top_ua ibias_change_pct vptat_change_uv
.endc
.end
