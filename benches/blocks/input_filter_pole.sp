input filter pole: mirror current to inp, loop wired as in loop_stability
.include corner.inc
.include ip/ptat_core.sp
.include ip/loop_ota.sp
.include ip/startup.sp
.include ip/trim_mux.sp
.include ip/out_buffer.sp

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

* leaves wired as in caution_therm, ctrl split at the ota output
xcore VDD 0 CTRL PGATE PCAS INP INN TAIL IOUT R2B IBIAS BOTA BBUF1 BBUF2 VSEL ptat_core
xota VDD 0 INP INN TAIL CTRLO PCAS BOTA ENB loop_ota
xstart VDD 0 EN ENB PGATE PCAS startup
xtrim VDD 0 IOUT R2B VTAP TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 ENB VSEL trim_mux
xbuf VDD 0 VTAP VPTAT VPTAT BBUF1 BBUF2 ENB out_buffer

* voltage injection of the loop probe; closed at dc
vprobe CTRLO CTRL dc 0 ac 1

* adc loads
xcload VPTAT 0 cap_cmim w=36.5u l=36.5u
xadc IBIAS IBIAS 0 0 sg13_hv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* rfi replica, 1 v across for its resistance at the corner
vrfi RFT 0 1
xrfi RFT 0 0 rppd w=2u l=20u

.control
set wr_singlescale
op
let vb_v = v(xcore.vb)
let tail_v = v(tail)
let rfi_ohm = -1/i(vrfi)
print vb_v tail_v rfi_ohm

* pgate drives every mirror unit, so v(pgate) stands for the unit current into vb
ac dec 50 100 1g
let loop = v(inp)/v(pgate)
let loopn = loop/loop[0]
let loop_db = db(loopn)
let loop_deg = 180/pi*cph(loopn)
let diff = (v(inp)-v(inn))/v(pgate)
let diffn = diff/diff[0]
let diff_db = db(diffn)
let diff_deg = 180/pi*cph(diffn)
let tail = v(tail)/v(inp)
let tailn = mag(tail[0])
meas ac pole_hz when loop_db=-3 fall=1
meas ac pole_diff_hz when diff_db=-3 fall=1
meas ac pole_diff45_hz when diff_deg=-45 fall=1
meas ac lag_300k_deg find loop_deg at=300e3
meas ac lag_diff_300k_deg find diff_deg at=300e3

echo "figures"
print pole_hz pole_diff_hz pole_diff45_hz lag_300k_deg lag_diff_300k_deg
print tailn
.endc
.end
