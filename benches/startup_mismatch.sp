startup_mismatch: supply ramp from zero with en tied to the supply, one mismatch sample a run
.include ip/caution_therm.sp
.include benches/params.sp
.csparam snom={snom} state_low={state_low} state_high={state_high} state_offset={state_offset}

* supply and pins, code 16
vsup SUP 0 pwl(0 0 10u {vdd})
rsup SUP VDD 10
ren SUP EN 1k
rt4 SUP TRIM4 1k
rt3 TRIM3 0 1k
rt2 TRIM2 0 1k
rt1 TRIM1 0 1k
rt0 TRIM0 0 1k

xdut VDD 0 EN TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VPTAT IBIAS caution_therm

* adc loads
xcload VPTAT 0 cap_cmim w=36.5u l=36.5u
xadc IBIAS IBIAS 0 0 sg13_hv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u

.control
* the run starts from the operating point at zero supply, with no nodeset, so a sample that can
* power up into another state shows it; a failed op stops the run rather than falling back
optran 1 1 1 0 10u 0
save v(vptat) v(xdut.xcore.va) v(xdut.xcore.vb)

* normal state: vptat within the trim range of snom x t at code 16, va on vb
let kelvin = $temp + 273.15
let vptat_low_v = state_low * snom * kelvin
let vptat_high_v = state_high * snom * kelvin

* 20 ns steps as in the startup bench, and 10 ns below 0 c: at slow the npn13G2 near zero current
* stopped two of 30 samples with timestep too small 2.8 us into the ramp at 20 ns
set step = 20n
if $temp lt 0
  set step = 10n
end
* klu factors the matrix: with nominal devices it took 43, 23 and 21 s at slow, tt and fast where sparse
* took 218 and 30 s at slow and fast, with equal figures, and sparse stopped the tt run with timestep too
* small at 2.65 us on an npn13G2 near zero current (extracted core)
option klu
tran $step 60u 0 $step
let ramp_end = time[length(time) - 1]
meas tran final_v avg v(vptat) from=55u to=60u
meas tran high_v max v(vptat) from=20u to=60u
meas tran low_v min v(vptat) from=20u to=60u
meas tran va_v avg v(xdut.xcore.va) from=55u to=60u
meas tran vb_v avg v(xdut.xcore.vb) from=55u to=60u
let offset_v = va_v - vb_v
let normal = (ramp_end ge 59.99u) and (final_v ge vptat_low_v) and (final_v le vptat_high_v) and (abs(offset_v) le state_offset)
print vptat_low_v vptat_high_v final_v offset_v
if normal
  let settle_error_pct = 100 * max(high_v - final_v, final_v - low_v) / final_v
  print settle_error_pct
else
  echo "settle_error_pct = failed"
end
.endc
.end
