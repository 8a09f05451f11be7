trim_mux dc sweep of all 32 codes
.include corner.inc
.include ip/trim_mux.sp

.options reltol=1e-6 vntol=1e-9 abstol=1e-15 gmin=1e-15

vsupply vdd 0 {vdd}
iin 0 iout dc 10u
xr2 r2b 0 0 rppd w=2u l=861.445u
ctap vtap 0 0.1p
itest vtap 0 dc 0
vtrim0 drive0 0 dc 0
rtrim0 drive0 trim0 3k
vtrim1 drive1 0 dc 0
rtrim1 drive1 trim1 3k
vtrim2 drive2 0 dc 0
rtrim2 drive2 trim2 3k
vtrim3 drive3 0 dc 0
rtrim3 drive3 trim3 3k
vtrim4 drive4 0 dc 0
rtrim4 drive4 trim4 3k
venb enb 0 dc 0
x1 vdd 0 iout r2b vtap trim4 trim3 trim2 trim1 trim0 enb vdd trim_mux

* bare copy of the string, no tree, as the reference for tap disturbance
iref 0 ref31 dc 10u
xrref2 ref0 0 0 rppd w=2u l=861.445u
xref0 ref1 ref0 0 rppd w=2u l=3.91u
xref1 ref2 ref1 0 rppd w=2u l=3.91u
xref2 ref3 ref2 0 rppd w=2u l=3.91u
xref3 ref4 ref3 0 rppd w=2u l=3.91u
xref4 ref5 ref4 0 rppd w=2u l=3.91u
xref5 ref6 ref5 0 rppd w=2u l=3.91u
xref6 ref7 ref6 0 rppd w=2u l=3.91u
xref7 ref8 ref7 0 rppd w=2u l=3.91u
xref8 ref9 ref8 0 rppd w=2u l=3.91u
xref9 ref10 ref9 0 rppd w=2u l=3.91u
xref10 ref11 ref10 0 rppd w=2u l=3.91u
xref11 ref12 ref11 0 rppd w=2u l=3.91u
xref12 ref13 ref12 0 rppd w=2u l=3.91u
xref13 ref14 ref13 0 rppd w=2u l=3.91u
xref14 ref15 ref14 0 rppd w=2u l=3.91u
xref15 ref16 ref15 0 rppd w=2u l=3.91u
xref16 ref17 ref16 0 rppd w=2u l=3.91u
xref17 ref18 ref17 0 rppd w=2u l=3.91u
xref18 ref19 ref18 0 rppd w=2u l=3.91u
xref19 ref20 ref19 0 rppd w=2u l=3.91u
xref20 ref21 ref20 0 rppd w=2u l=3.91u
xref21 ref22 ref21 0 rppd w=2u l=3.91u
xref22 ref23 ref22 0 rppd w=2u l=3.91u
xref23 ref24 ref23 0 rppd w=2u l=3.91u
xref24 ref25 ref24 0 rppd w=2u l=3.91u
xref25 ref26 ref25 0 rppd w=2u l=3.91u
xref26 ref27 ref26 0 rppd w=2u l=3.91u
xref27 ref28 ref27 0 rppd w=2u l=3.91u
xref28 ref29 ref28 0 rppd w=2u l=3.91u
xref29 ref30 ref29 0 rppd w=2u l=3.91u
xref30 ref31 ref30 0 rppd w=2u l=3.91u

.control
let probe = 100n
let vtap = vector(32)
let vref = vector(32)
let vcell = vector(32)
let rpath = vector(32)
let step_pct = vector(32)
let code = 0
let pass = 0
let current = 10u
let supply = 0

op
let const.supply = v(vdd)
destroy $curplot
echo "supply_v = $&supply"

* the second pass scales the current so that code 31 reaches 1.85 V, the highest tap in use
while pass < 2
  if pass eq 0
    set tag = nom
  else
    set tag = high
    let current = current*1.85/vtap[31]
  end
  alter iin dc = $&current
  alter iref dc = $&current

  let code = 0
  while code < 32
    let bit = 0
    while bit < 5
      let level = supply*(floor(code/2^bit) - 2*floor(code/2^(bit + 1)))
      set bitname = "$&bit"
      alter vtrim$bitname dc = $&level
      let bit = bit + 1
    end
    set index = "$&code"
    if code eq 0
      set cellnode = r2b
    else
      if code eq 31
        set cellnode = iout
      else
        set cellnode = x1.tap$index
      end
    end

    alter itest dc = 0
    op
    let const.vtap[const.code] = v(vtap)
    let const.vref[const.code] = v(ref$index)
    let const.vcell[const.code] = v($cellnode)
    destroy $curplot

    * a small probe current gives the resistance of the selected path
    alter itest dc = $&probe
    op
    let const.rpath[const.code] = (const.vtap[const.code] - v(vtap) - const.vcell[const.code] + v($cellnode))/const.probe
    destroy $curplot
    alter itest dc = 0
    let code = code + 1
  end

  let step_pct[0] = 0
  let code = 1
  while code < 32
    let step_pct[code] = 100*(vtap[code] - vtap[code - 1])/vtap[16]
    let code = code + 1
  end
  let steps = step_pct[1,31]
  let error_uv = 1e6*(vtap - vref)
  let rpath_kohm = rpath/1e3
  print vtap step_pct error_uv rpath_kohm

  let step_min = vecmin(steps)
  let step_max = vecmax(steps)
  let step_mean = 100*(vtap[31] - vtap[0])/31/vtap[16]
  let monotonic = 0
  if step_min > 0
    let monotonic = 1
  end
  let current_ua = current*1e6
  let vtap_low = vtap[0]
  let vtap_nominal = vtap[16]
  let vtap_high = vtap[31]
  let error_max = vecmax(abs(error_uv))
  let rpath_max = vecmax(rpath_kohm)
  echo "current_ua_$tag = $&current_ua"
  echo "vtap0_v_$tag = $&vtap_low"
  echo "vtap16_v_$tag = $&vtap_nominal"
  echo "vtap31_v_$tag = $&vtap_high"
  echo "step_min_pct_$tag = $&step_min"
  echo "step_mean_pct_$tag = $&step_mean"
  echo "step_max_pct_$tag = $&step_max"
  echo "monotonic_$tag = $&monotonic"
  echo "tap_error_max_uv_$tag = $&error_max"
  echo "path_max_kohm_$tag = $&rpath_max"
  let pass = pass + 1
end
.endc
.end
