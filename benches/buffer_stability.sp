buffer_stability: out_buffer loop gain into 2 pF, feedback broken between VPTAT and VFB
.include benches/params.sp

.param b4=1 b3=0 b2=0 b1=0 b0=0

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

* sensor leaves, wired as in caution_therm
xcore VDD 0 CTRL PGATE PCAS INP INN TAIL IOUT R2B IBIAS BOTA BBUF1 BBUF2 VSEL ptat_core
xota VDD 0 INP INN TAIL CTRL PCAS BOTA ENB loop_ota
xstart VDD 0 EN ENB PGATE PCAS startup
xtrim VDD 0 IOUT R2B VTAP TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 ENB VSEL trim_mux
xbuf VDD 0 VTAP VFB VPTAT BBUF1 BBUF2 ENB out_buffer

* two-injection probe: plus terminal on the driving side, current injected into it
vprobe VPTAT VFB dc 0 ac 1
iprobe 0 VPTAT dc 0 ac 0

* adc loads
xcload VPTAT 0 cap_cmim w=36.5u l=36.5u
xadc IBIAS IBIAS 0 0 sg13_hv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u

.control
set wr_singlescale
set wr_vecnames
op
print v(vptat) v(vtap) v(ctrl) v(enb)

alter @vprobe[acmag] = 1
alter @iprobe[acmag] = 0
ac dec 40 10 1g
let v1 = v(vptat)
let i1 = i(vprobe)
set first = $curplot

alter @vprobe[acmag] = 0
alter @iprobe[acmag] = 1
ac dec 40 10 1g
let v2 = v(vptat)
let i2 = i(vprobe)
let v1 = {$first}.v1
let i1 = {$first}.i1
wrdata tian.txt v1 i1 v2 i2
.endc
.end
