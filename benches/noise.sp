noise: output noise of vptat from 1 hz to 10 khz, divided by the nominal slope
.include ip/caution_therm.sp
.include benches/params.sp
.csparam snom={snom}

vsup SUP 0 dc {vdd} ac 0
rsup SUP VDD 10
ren SUP EN 1k
rt4 SUP TRIM4 1k
rt3 TRIM3 0 1k
rt2 TRIM2 0 1k
rt1 TRIM1 0 1k
rt0 TRIM0 0 1k
xdut VDD 0 EN TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VPTAT IBIAS caution_therm
xcload VPTAT 0 cap_cmim w=36.5u l=36.5u
xadc IBIAS IBIAS 0 0 sg13_hv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* start of the operating point search, near the normal state, as in the function bench
* without it the operating point at tt failed gmin, source and transient stepping once the pin
* input stages and the composite pcas diode were both in
.nodeset v(xdut.xcore.va)=0.70 v(xdut.xcore.vb)=0.70 v(xdut.xcore.qb)=0.62 v(xdut.inn)=0.70 v(xdut.inp)=0.70
.nodeset v(xdut.pgate)={vdd-1.21} v(xdut.ctrl)={vdd-1.21} v(xdut.pcas)={vdd-2.0} v(xdut.bota)=1.19
.nodeset v(xdut.tail)=1.38 v(vptat)=1.2

.control
noise v(vptat) vsup dec 20 1 10k
setplot noise2
let noise_uv = onoise_total * 1e6
let noise_c = onoise_total / snom
print noise_c noise_uv
.endc
.end
