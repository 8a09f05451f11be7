pin_levels: vptat with en and trim pins at vih and vil, supply current with en at vil, floating pins
.include ip/caution_therm.sp
.include benches/params.sp
.csparam snom={snom}

* pin levels as fractions of the supply, set per case by alterparam
.param b4=1 b3=0 b2=0 b1=0 b0=0
.param high=1 low=0 enable=1
.param rpin=1k renable=1k
.param start=1 t_ramp=100u

* supply and pins, every source follows the supply ramp of the transient cases
vsup SUP 0 pwl(0 {start*vdd} {t_ramp} {vdd})
rsup SUP VDD 10
ven ENS 0 pwl(0 {enable*start*vdd} {t_ramp} {enable*vdd})
ren ENS EN {renable}
vt4 T4S 0 pwl(0 {(b4*high+(1-b4)*low)*start*vdd} {t_ramp} {(b4*high+(1-b4)*low)*vdd})
vt3 T3S 0 pwl(0 {(b3*high+(1-b3)*low)*start*vdd} {t_ramp} {(b3*high+(1-b3)*low)*vdd})
vt2 T2S 0 pwl(0 {(b2*high+(1-b2)*low)*start*vdd} {t_ramp} {(b2*high+(1-b2)*low)*vdd})
vt1 T1S 0 pwl(0 {(b1*high+(1-b1)*low)*start*vdd} {t_ramp} {(b1*high+(1-b1)*low)*vdd})
vt0 T0S 0 pwl(0 {(b0*high+(1-b0)*low)*start*vdd} {t_ramp} {(b0*high+(1-b0)*low)*vdd})
rt4 T4S TRIM4 {rpin}
rt3 T3S TRIM3 {rpin}
rt2 T2S TRIM2 {rpin}
rt1 T1S TRIM1 {rpin}
rt0 T0S TRIM0 {rpin}

xdut VDD 0 EN TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VPTAT IBIAS caution_therm

* adc loads
xcload VPTAT 0 cap_cmim w=36.5u l=36.5u
xadc IBIAS IBIAS 0 0 sg13_hv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* junction temperature for the state check
bcelsius CELSIUS 0 v=temper

.nodeset v(xdut.xcore.va)=0.70 v(xdut.xcore.vb)=0.70 v(xdut.xcore.qb)=0.62 v(xdut.inn)=0.70 v(xdut.inp)=0.70
.nodeset v(xdut.pgate)={vdd-1.21} v(xdut.ctrl)={vdd-1.21} v(xdut.pcas)={vdd-2.0} v(xdut.bota)=1.19
.nodeset v(xdut.tail)=1.38 v(vptat)=1.2

.control
optran 1 1 1 20n 20u 0
* shell variables carry results across the plots that every op opens
set state_ok = 1
set worst = 0

* codes 16 and 15 put every trim pin once high and once low
* each code is solved with its pins at the rails, then at vih and vil
foreach code 16 15
  let t4 = floor($code / 16)
  let t3 = floor($code / 8) - 2 * floor($code / 16)
  let t2 = floor($code / 4) - 2 * floor($code / 8)
  let t1 = floor($code / 2) - 2 * floor($code / 4)
  let t0 = $code - 2 * floor($code / 2)
  foreach level 1 0.7
    let low_v = 1 - $level
    alterparam b4 = $&t4
    alterparam b3 = $&t3
    alterparam b2 = $&t2
    alterparam b1 = $&t1
    alterparam b0 = $&t0
    alterparam high = $level
    alterparam low = $&low_v
    alterparam enable = $level
    reset
    op
    * an operating point that fails voids the run; stop at once rather than solve the rest
    set op_ok = 0
    if length(v(vptat)) gt 0
      set op_ok = 1
    end
    if $op_ok eq 0
      echo "shift_c = failed"
      echo "idd_off_ua = failed"
      quit
    end
    let loop_error = abs(v(xdut.xcore.va) - v(xdut.xcore.vb))
    let ideal = snom * (v(celsius) + 273.15)
    let ratio_error = abs(v(vptat) / ideal - 1)
    if loop_error gt 1m
      set state_ok = 0
    end
    if ratio_error gt 0.08
      set state_ok = 0
    end
    let vnow = v(vptat)
    if $level eq 1
      set rail = "$&vnow"
    else
      let shift = abs(vnow - $rail) / snom
      if shift gt $worst
        set worst = "$&shift"
      end
    end
  end
end

* floating trim pins read code 0, compared with code 0 at the rails
alterparam b4 = 0
alterparam b3 = 0
alterparam b2 = 0
alterparam b1 = 0
alterparam b0 = 0
alterparam high = 1
alterparam low = 0
alterparam enable = 1
reset
op
set op_ok = 0
if length(v(vptat)) gt 0
  set op_ok = 1
end
if $op_ok eq 0
  echo "shift_c = failed"
  echo "idd_off_ua = failed"
  quit
end
let code0 = v(vptat)
set code0_v = "$&code0"
alterparam b4 = 1
alterparam b3 = 1
alterparam b2 = 1
alterparam b1 = 1
alterparam b0 = 1
alterparam rpin = 1e12
reset
op
set op_ok = 0
if length(v(vptat)) gt 0
  set op_ok = 1
end
if $op_ok eq 0
  echo "shift_c = failed"
  echo "idd_off_ua = failed"
  quit
end
let float_trim_shift = abs(v(vptat) - $code0_v) / snom
set float_trim_result = "$&float_trim_shift"
let float_trim_loop_error = abs(v(xdut.xcore.va) - v(xdut.xcore.vb))
if float_trim_loop_error gt 1m
  set state_ok = 0
end

* en at vil, trim pins at vih and vil for code 16
* an operating point with en low does not converge, so the supply ramps in a transient
alterparam rpin = 1k
alterparam b1 = 0
alterparam b2 = 0
alterparam b3 = 0
alterparam b0 = 0
alterparam high = 0.7
alterparam low = 0.3
alterparam enable = 0.3
alterparam start = 0
reset
tran 50n 200u 0 50n
set off_complete = 1
let off_end = time[length(time) - 1]
if off_end lt 199.99u
  set off_complete = 0
end
meas tran off_supply_a avg i(vsup) from=180u to=200u
meas tran off_vptat_v find v(vptat) at=200u
meas tran off_pgate_v find v(xdut.pgate) at=200u
meas tran off_vdd_v find v(vdd) at=200u
let idd_off = -1e6 * off_supply_a
set idd_off_result = "$&idd_off"
let off_pgate_drop = off_vdd_v - off_pgate_v
if off_vptat_v gt 0.05
  set off_complete = 0
end
if off_pgate_drop gt 0.1
  set off_complete = 0
end

* en floating behind its pin source at the supply, which must leave the sensor off
alterparam enable = 1
alterparam renable = 1e12
reset
tran 50n 200u 0 50n
set float_complete = 1
let float_end = time[length(time) - 1]
if float_end lt 199.99u
  set float_complete = 0
end
meas tran float_en_v find v(en) at=200u
meas tran float_en_vptat_v find v(vptat) at=200u

* figures
if $state_ok eq 1
  let shift_c = $worst
  print shift_c
else
  echo "shift_c = failed"
end
if $off_complete eq 1
  let idd_off_ua = $idd_off_result
  print idd_off_ua
else
  echo "idd_off_ua = failed"
end
let float_trim_shift_c = $float_trim_result
print float_trim_shift_c
if $float_complete eq 1
  print float_en_v float_en_vptat_v
else
  echo "float_en_v = failed"
  echo "float_en_vptat_v = failed"
end
.endc
.end
