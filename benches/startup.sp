startup: supply ramp with en tied to the supply, then en low to high at a steady supply
.include ip/caution_therm.sp
.include benches/params.sp
.csparam snom={snom} state_low={state_low} state_high={state_high} state_offset={state_offset}

* en timing, set per case by alterparam
.param en_at=0 en_rise=10u t_ramp=10u

* supply and pins
vsup SUP 0 pwl(0 0 {t_ramp} {vdd})
rsup SUP VDD 10
ven ENS 0 pwl(0 0 {en_at+1p} 0 {en_at+en_rise} {vdd})
ren ENS EN 1k
rt4 SUP TRIM4 1k
rt3 TRIM3 0 1k
rt2 TRIM2 0 1k
rt1 TRIM1 0 1k
rt0 TRIM0 0 1k

xdut VDD 0 EN TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VPTAT IBIAS caution_therm

* adc loads
xcload VPTAT 0 cap_cmim w=36.5u l=36.5u
vibias IBIAS IBIAS_LOAD 0
xadc IBIAS_LOAD IBIAS_LOAD 0 0 sg13_hv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u

.control
* no transient fallback for an operating point
* a failed op must stop the run, because a fallback leaves the start-up loop in any state
optran 1 1 1 0 10u 0
save v(vptat) v(vdd) i(vsup) i(vibias) v(xdut.pcas) v(xdut.xcore.va) v(xdut.xcore.vb)
set complete = 1

* normal state: vptat within the trim range of snom x t at code 16, va on vb
let kelvin = $temp + 273.15
let vptat_low_v = state_low * snom * kelvin
let vptat_high_v = state_high * snom * kelvin

* the en case holds its steps to 50 ns, because at 100 ns the npn13G2 stopped it with timestep too small near zero current

* power-up ramp, en follows the supply
* 20 ns steps through the ramp: at -40 c with ff devices or 3.6 v the npn13G2 near zero current
* stopped 50 ns steps with timestep too small
* klu below -20 c, where the sparse solver factors slowly (doc/run_time.md): at slow the bench took
* 5.2 minutes in place of about 15 with the same figures
if $temp lt -20
  option klu
end
tran 20n 60u 0 20n
let ramp_end = time[length(time) - 1]
if ramp_end lt 59.99u
  set complete = 0
end
meas tran ramp_final_v avg v(vptat) from=55u to=60u
meas tran ramp_high_v max v(vptat) from=20u to=60u
meas tran ramp_low_v min v(vptat) from=20u to=60u
meas tran ramp_va_v avg v(xdut.xcore.va) from=55u to=60u
meas tran ramp_vb_v avg v(xdut.xcore.vb) from=55u to=60u
meas tran supply_a avg i(vsup) from=55u to=60u
meas tran bias_a avg i(vibias) from=55u to=60u
let ramp_offset_v = ramp_va_v - ramp_vb_v
let ramp_normal = (ramp_final_v ge vptat_low_v) and (ramp_final_v le vptat_high_v) and (abs(ramp_offset_v) le state_offset)
let ramp_pct = 100 * max(ramp_high_v - ramp_final_v, ramp_final_v - ramp_low_v) / ramp_final_v
let idd = 1e6 * (-supply_a - bias_a)
set ramp_result = "$&ramp_pct"
set ramp_state = "$&ramp_normal"
set idd_result = "$&idd"
set ramp_state_v = "$&ramp_final_v"
set ramp_offset = "$&ramp_offset_v"

* ramp waveform for the datasheet plot, one time column to keep the file near 150 kB
set wr_singlescale
set wr_vecnames
wrdata startup.txt v(vdd) v(vptat)

* restart after en low at a steady supply
* en stays low from power-up for 2 ms, so pcas and the other floating nodes drift to their en-low state
* an operating point with en low does not converge, so the low phase is simulated
* the error is taken from 10 us after the en edge, as the ramp case allows 10 us after the supply is up
* the supply comes up in 100 us here: only the steady en-low state matters in this case, and
* a 10 us ramp with en low stopped the npn13G2 at slow (timestep too small at 2.5 us)
alterparam t_ramp = 100u
alterparam en_at = 2m
alterparam en_rise = 100n
reset
* 1 tohm from every node to ground, under 4 pa a net: without it the drifted junction nets stopped
* the edge at ss, -40 c, 3.6 v with timestep too small, while a 5 us edge restarted the same state
option rshunt=1e12
if $temp lt -20
  option klu
end
tran 20n 2.05m 0 50n
let enable_end = time[length(time) - 1]
if enable_end lt 2.0499m
  set complete = 0
end
meas tran pcas_off_v find v(xdut.pcas) at=1.999m
meas tran vptat_off_v find v(vptat) at=1.999m
meas tran enable_final_v avg v(vptat) from=2.045m to=2.05m
meas tran enable_high_v max v(vptat) from=2.01m to=2.05m
meas tran enable_low_v min v(vptat) from=2.01m to=2.05m
meas tran enable_va_v avg v(xdut.xcore.va) from=2.045m to=2.05m
meas tran enable_vb_v avg v(xdut.xcore.vb) from=2.045m to=2.05m
let enable_offset_v = enable_va_v - enable_vb_v
let enable_normal = (enable_final_v ge vptat_low_v) and (enable_final_v le vptat_high_v) and (abs(enable_offset_v) le state_offset)
let enable_pct = 100 * max(enable_high_v - enable_final_v, enable_final_v - enable_low_v) / enable_final_v

* figures, none from a run cut short or from a wrong final state
let ramp_normal = $ramp_state
let ramp_final_v = $ramp_state_v
let ramp_offset_v = $ramp_offset
print vptat_low_v vptat_high_v ramp_final_v ramp_offset_v enable_final_v enable_offset_v
print pcas_off_v vptat_off_v
if $complete eq 0
  let ramp_normal = 0
  let enable_normal = 0
end
if ramp_normal
  let settle_ramp_pct = $ramp_result
  let idd_ua = $idd_result
  print settle_ramp_pct idd_ua
else
  echo "settle_ramp_pct = failed"
  echo "idd_ua = failed"
end
if enable_normal
  let settle_enable_pct = enable_pct
  print settle_enable_pct
else
  echo "settle_enable_pct = failed"
end
if ramp_normal and enable_normal
  let settle_error_pct = max($ramp_result, enable_pct)
  print settle_error_pct
else
  echo "settle_error_pct = failed"
end
.endc
.end
