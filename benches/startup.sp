startup: supply ramp with en tied to the supply, then en low to high at a steady supply
.include ip/caution_therm.sp
.include benches/params.sp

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
save v(vptat) v(vdd) i(vsup) i(vibias) v(xdut.pcas)
set complete = 1

* the en case holds its steps to 50 ns, because at 100 ns the npn13G2 stopped it with timestep too small near zero current

* power-up ramp, en follows the supply
* 20 ns steps through the ramp: at -40 c with ff devices or 3.6 v the npn13G2 near zero current
* stopped 50 ns steps with timestep too small
tran 20n 60u 0 20n
let ramp_end = time[length(time) - 1]
if ramp_end lt 59.99u
  set complete = 0
end
meas tran ramp_v find v(vptat) at=20u
meas tran ramp_final_v avg v(vptat) from=55u to=60u
meas tran supply_a avg i(vsup) from=55u to=60u
meas tran bias_a avg i(vibias) from=55u to=60u
* a sensor that never started has no final value to settle to, so it adds 100 %
let ramp_dead = ramp_final_v lt 0.5
let ramp_pct = 100 * abs(ramp_v - ramp_final_v) / ramp_final_v + 100 * ramp_dead
let idd = 1e6 * (-supply_a - bias_a)
set ramp_result = "$&ramp_pct"
set idd_result = "$&idd"

* ramp waveform for the datasheet plot, one time column to keep the file near 150 kB
set wr_singlescale
set wr_vecnames
wrdata startup.txt v(vdd) v(vptat)

* restart after en low at a steady supply
* en stays low from power-up for 2 ms, so pcas and the other floating nodes drift to their en-low state
* an operating point with en low does not converge, so the low phase is simulated
* the error is read 10 us after the en edge, as the ramp case allows 10 us after the supply is up
* the supply comes up in 100 us here: only the steady en-low state matters in this case, and
* a 10 us ramp with en low stopped the npn13G2 at slow (timestep too small at 2.5 us)
alterparam t_ramp = 100u
alterparam en_at = 2m
alterparam en_rise = 100n
reset
tran 20n 2.05m 0 50n
let enable_end = time[length(time) - 1]
if enable_end lt 2.0499m
  set complete = 0
end
meas tran pcas_off_v find v(xdut.pcas) at=1.999m
meas tran vptat_off_v find v(vptat) at=1.999m
meas tran enable_v find v(vptat) at=2.01m
meas tran enable_final_v avg v(vptat) from=2.045m to=2.05m
let enable_dead = enable_final_v lt 0.5
let enable_pct = 100 * abs(enable_v - enable_final_v) / enable_final_v + 100 * enable_dead

* figures, none from a run cut short
if $complete eq 1
  let settle_ramp_pct = $ramp_result
  let settle_enable_pct = enable_pct
  let settle_error_pct = settle_ramp_pct
  if settle_enable_pct gt settle_ramp_pct
    let settle_error_pct = settle_enable_pct
  end
  let idd_ua = $idd_result
  print settle_error_pct settle_ramp_pct settle_enable_pct idd_ua
else
  echo "settle_error_pct = failed"
  echo "idd_ua = failed"
end
print pcas_off_v vptat_off_v
.endc
.end
