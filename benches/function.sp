function: trim search at 27 c, then the temperature sweep
.include ip/caution_therm.sp
.include benches/params.sp
.csparam snom={snom} trim_step={trim_step}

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

xdut VDD 0 EN TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VPTAT IBIAS caution_therm

* adc loads
xcload VPTAT 0 cap_cmim w=36.5u l=36.5u
xadc IBIAS IBIAS 0 0 sg13_hv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* start of every operating point search, near the normal state at 27 c
* without it one mismatch sample failed gmin, source and transient stepping at its final trim code
.nodeset v(xdut.xcore.va)=0.70 v(xdut.xcore.vb)=0.70 v(xdut.xcore.qb)=0.62 v(xdut.inn)=0.70 v(xdut.inp)=0.70
.nodeset v(xdut.pgate)={vdd-1.21} v(xdut.ctrl)={vdd-1.21} v(xdut.pcas)={vdd-2.0} v(xdut.bota)=1.19
.nodeset v(xdut.tail)=1.38 v(vptat)=1.2

.control
* should gmin and source stepping fail, a 20 us transient at the supply's dc level looks for the
* operating point, in 20 ns steps, as npn13G2 near zero current stopped longer ones
optran 1 1 1 20n 20u 0
* reset restores the corner temperature, so every op of the search sets 27 c again
option temp=27
* the search's operating points take gmin at ten times the default: at slow, 27 c and one code a
* mismatch sample failed every operating point method with the default; the sweep keeps the default,
* because with 1e-11 its points jumped by a millivolt
option gmin=1e-11
let target_v = snom * 300.15
set target = "$&target_v"

* binary search on the trim code, most significant bit first
* shell variables hold the state, because every op opens a new plot
set code = 0
set bit = 16
while $bit ge 1
  let trial_v = $code + $bit
  set trial = "$&trial_v"
  let t4 = floor($trial / 16)
  let t3 = floor($trial / 8) - 2 * floor($trial / 16)
  let t2 = floor($trial / 4) - 2 * floor($trial / 8)
  let t1 = floor($trial / 2) - 2 * floor($trial / 4)
  let t0 = $trial - 2 * floor($trial / 2)
  alterparam b4 = $&t4
  alterparam b3 = $&t3
  alterparam b2 = $&t2
  alterparam b1 = $&t1
  alterparam b0 = $&t0
  reset
  option temp=27
  option gmin=1e-11
  op
  let vnow = v(vptat)
  if vnow le $target
    set code = "$trial"
  end
  let bit_v = floor($bit / 2)
  set bit = "$&bit_v"
end

* compare the code with the next one up, keep the nearer
set best = "$code"
set best_error = 1
let next_v = $code + 1
set candidate = "$&next_v"
if $candidate le 31
  let t4 = floor($candidate / 16)
  let t3 = floor($candidate / 8) - 2 * floor($candidate / 16)
  let t2 = floor($candidate / 4) - 2 * floor($candidate / 8)
  let t1 = floor($candidate / 2) - 2 * floor($candidate / 4)
  let t0 = $candidate - 2 * floor($candidate / 2)
  alterparam b4 = $&t4
  alterparam b3 = $&t3
  alterparam b2 = $&t2
  alterparam b1 = $&t1
  alterparam b0 = $&t0
  reset
  option temp=27
  option gmin=1e-11
  op
  let above_v = abs(v(vptat) - $target)
  set above = "$&above_v"
  let t4 = floor($code / 16)
  let t3 = floor($code / 8) - 2 * floor($code / 16)
  let t2 = floor($code / 4) - 2 * floor($code / 8)
  let t1 = floor($code / 2) - 2 * floor($code / 4)
  let t0 = $code - 2 * floor($code / 2)
  alterparam b4 = $&t4
  alterparam b3 = $&t3
  alterparam b2 = $&t2
  alterparam b1 = $&t1
  alterparam b0 = $&t0
  reset
  option temp=27
  option gmin=1e-11
  op
  let below_v = abs(v(vptat) - $target)
  set below = "$&below_v"
  if $above lt $below
    set best = "$candidate"
  end
end

let t4 = floor($best / 16)
let t3 = floor($best / 8) - 2 * floor($best / 16)
let t2 = floor($best / 4) - 2 * floor($best / 8)
let t1 = floor($best / 2) - 2 * floor($best / 4)
let t0 = $best - 2 * floor($best / 2)
alterparam b4 = $&t4
alterparam b3 = $&t3
alterparam b2 = $&t2
alterparam b1 = $&t1
alterparam b0 = $&t0
reset
option gmin=1e-12

* the sparse solver's pivot floor below the 1e-13 default, for the sweep: with the default a pivot
* was rejected and the matrix ordered again at every iteration, so the sweep took 2.5 times as long,
* and two mismatch samples left the search's state one degree into the sweep
* (doc/failures/function-sweep-state.md)
option pivtol=1e-18

* sweep from -40 to 125 c in 1 c steps; index 67 is 27 c
dc temp -40 125 1
wrdata vptat.txt v(vptat)
let tk = vector(166) - 40 + 273.15
let vptat_27 = v(vptat)[67]
let offset = vptat_27 - snom * 300.15
let error = (v(vptat) - offset - snom * tk) / snom
let error_c = vecmax(abs(error))
let slope = (v(vptat)[165] - v(vptat)[0]) / 165
let trim_code = $best
let vptat_27_v = vptat_27
let slope_mv_per_k = slope * 1000
* the sweep must stay in the state that the search found: no step of the sweep may depart from the
* mean slope by a tenth of it, and at 27 c vptat lies within about half a trim step of the target
let steps = v(vptat)[1,165] - v(vptat)[0,164]
let jump = vecmax(abs(steps - slope))
let target_off = abs(vptat_27 / (snom * 300.15) - 1)
let state_ok = (jump le 0.1 * slope) and (target_off le 0.75 * trim_step)
* an operating point that fails prints an ngspice error, and signoff voids such a run
if state_ok
  print error_c trim_code vptat_27_v slope_mv_per_k
else
  echo "error_c = failed"
  print trim_code vptat_27_v slope_mv_per_k jump target_off
end
.endc
.end
