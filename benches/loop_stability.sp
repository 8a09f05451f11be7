loop_stability: core loop broken at ctrl with a two-injection probe
.include benches/params.sp
.csparam snom={snom} state_low={state_low} state_high={state_high} state_offset={state_offset}

* supply and pins, code 16
vsup SUP 0 {vdd}
rsup SUP VDD 10
ven ENS 0 {vdd}
ren ENS EN 1k
vt4 T4S 0 {vdd}
rt4 T4S TRIM4 1k
rt3 0 TRIM3 1k
rt2 0 TRIM2 1k
rt1 0 TRIM1 1k
rt0 0 TRIM0 1k

* leaves wired as in caution_therm, with ctrl split at the ota output
xcore VDD 0 CTRL PGATE PCAS INP INN TAIL IOUT R2B IBIAS BOTA BBUF1 BBUF2 VSEL ptat_core
xota VDD 0 INP INN TAIL CTRLO PCAS BOTA ENB loop_ota
xstart VDD 0 EN ENB PGATE PCAS startup
xtrim VDD 0 IOUT R2B VTAP TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 ENB VSEL trim_mux
xbuf VDD 0 VTAP VPTAT VPTAT BBUF1 BBUF2 ENB out_buffer

* two-injection probe, voltage source plus on the ota side, current injected into the ota side
vprobe CTRLO CTRL dc 0 ac 1
iprobe 0 CTRLO dc 0 ac 0

* adc loads
xcload VPTAT 0 cap_cmim w=36.5u l=36.5u
xadc IBIAS IBIAS 0 0 sg13_hv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* start of the operating point search, near the normal state at 27 c
* without it gmin and source stepping failed at tt once the pin input stages were added
.nodeset v(xcore.va)=0.70 v(xcore.vb)=0.70 v(xcore.qb)=0.62 v(inn)=0.70 v(inp)=0.70
.nodeset v(pgate)={vdd-1.21} v(ctrl)={vdd-1.21} v(pcas)={vdd-2.0} v(bota)=1.19 v(tail)=1.38 v(vptat)=1.2

.control
set wr_singlescale
set wr_vecnames
op
let ctrl_v = v(ctrl)
let pgate_v = v(pgate)
let va_v = v(xcore.va)
let vb_v = v(xcore.vb)
let vptat_v = v(vptat)
print ctrl_v pgate_v va_v vb_v vptat_v

* operating point for loop_gain.py, which prints the margins of any state but the normal one as failed
let kelvin = $temp + 273.15
let vptat_low_v = state_low * snom * kelvin
let vptat_high_v = state_high * snom * kelvin
let offset_limit_v = state_offset
print vptat_v vptat_low_v vptat_high_v va_v vb_v offset_limit_v > state.txt

ac dec 25 1 1g
let v1 = v(ctrlo)
let i1 = i(vprobe)
set first = $curplot

alter @vprobe[acmag] = 0
alter @iprobe[acmag] = 1
ac dec 25 1 1g
let v2 = v(ctrlo)
let i2 = i(vprobe)
let v1 = {$first}.v1
let i1 = {$first}.i1
wrdata tian.txt v1 i1 v2 i2
.endc
.end
