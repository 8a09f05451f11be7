noise contributors: output noise of vptat from 1 hz to 10 khz, integrated by device
.include corner.inc
.include benches/params.sp
.include ip/ptat_core.sp
.include ip/loop_ota.sp
.include ip/startup.sp
.include ip/trim_mux.sp
.include ip/out_buffer.sp
.include ip/caution_therm.sp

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

.options method=gear reltol=1e-4

.control
* the default sparse solver, because klu breaks .noise
* the last argument keeps every generator, so noise2 holds each one integrated over the band
noise v(vptat) vsup dec 20 1 10k 1
setplot noise2
print all
.endc
.end
