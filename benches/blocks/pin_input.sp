pin_input: trim_mux input stage against a slow pin sweep
.include corner.inc
.include ip/trim_mux.sp

vsupply vdd 0 {vdd}
vout iout 0 dc 1.2
rr2b r2b 0 100k
ctap vtap 0 0.1p
vfraction fraction 0 dc 0
btrim0 drive0 0 v=v(fraction)*{vdd}
rtrim0 drive0 trim0 1k
rtrim1 trim1 0 1k
rtrim2 trim2 0 1k
rtrim3 trim3 0 1k
rtrim4 trim4 0 1k
venb enb 0 dc 0
rsel vdd vsel 130k
x1 vdd 0 iout r2b vtap trim4 trim3 trim2 trim1 trim0 enb vsel trim_mux

.control
dc vfraction 0 1 0.01
let supply = -i(vsupply)
let n = length(v(vdd))
let vil_index = 30
let vih_index = 70
let vdd_v = v(vdd)[0]
let idd_vil_ua = 1e6 * (supply[vil_index] - supply[0])
let idd_vih_ua = 1e6 * (supply[vih_index] - supply[n - 1])
let bit_vil_v = v(x1.bit0)[vil_index]
let bit_vih_drop_v = vdd_v - v(x1.bit0)[vih_index]
let first_vil_drop_v = vdd_v - v(x1.bitb0)[vil_index]
let first_vih_v = v(x1.bitb0)[vih_index]
meas dc threshold_fraction when v(x1.bitb0)=vdd_v/2
let pin_ua_high = 1e6 * (v(drive0)[n - 1] - v(trim0)[n - 1]) / 1k
print vdd_v threshold_fraction idd_vil_ua idd_vih_ua bit_vil_v bit_vih_drop_v first_vil_drop_v first_vih_v pin_ua_high
.endc
.end
