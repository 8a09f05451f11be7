cascode_margin: saturation margin of every mirror cascode from 3.0 to 3.6 v and -40 to 125 c, codes 0 and 31
.include ip/caution_therm.sp
.include benches/params.sp
.csparam snom={snom}

* trim code: every bit follows b (0 gives code 0, 1 gives code 31)
.param b=0

* supply and pins
vsup SUP 0 {vdd}
rsup SUP VDD 10
ren SUP EN 1k
etrim TRIMS 0 SUP 0 {b}
rt4 TRIMS TRIM4 1k
rt3 TRIMS TRIM3 1k
rt2 TRIMS TRIM2 1k
rt1 TRIMS TRIM1 1k
rt0 TRIMS TRIM0 1k

xdut VDD 0 EN TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VPTAT IBIAS caution_therm

* adc loads
xcload VPTAT 0 cap_cmim w=36.5u l=36.5u
xadc IBIAS IBIAS 0 0 sg13_hv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* saturation references: a core mirror unit and the start-up detector, on the sensor's own gates
* the extracted core renumbers its devices, so their saturation voltages are read from these copies
* drains held at 0.5 v, where every copy is saturated; gate current is nil, so the sensor is not loaded
vhold HOLD 0 0.5
xunit_a UNITN xdut.pgate VDD VDD sg13_hv_pmos w=10u l=8u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xunit_b HOLD xdut.pcas UNITN VDD sg13_hv_pmos w=10u l=1u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xdet_a DETN xdut.pgate VDD VDD sg13_hv_pmos w=1u l=8u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xdet_b HOLD xdut.pcas DETN VDD sg13_hv_pmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* the sparse solver's pivot floor, below the 1e-13 default: with the default a pivot was rejected
* and the matrix ordered again at every iteration of the sweeps, which took about three times as long
* with the same figures (doc/run_time.md)
.option pivtol=1e-18

* start of each operating point, near the normal state
.nodeset v(xdut.xcore.va)=0.70 v(xdut.xcore.vb)=0.70 v(xdut.xcore.qb)=0.62 v(xdut.inn)=0.70 v(xdut.inp)=0.70
.nodeset v(xdut.pgate)={vdd-1.21} v(xdut.ctrl)={vdd-1.21} v(xdut.bota)=1.19 v(xdut.tail)=1.38

.control
optran 1 1 1 20n 20u 0
save v(vdd) v(vptat) v(xdut.xcore.va) v(xdut.xcore.vb) v(xdut.iout) v(ibias) v(xdut.bota)
save v(xdut.bbuf1) v(xdut.bbuf2) v(xdut.xstart.det) v(xdut.xstart.nsense)
save v(xdut.xcore.n1) v(xdut.xcore.n10) v(xdut.xcore.n11) v(xdut.xcore.n2) v(xdut.xcore.n3)
save v(xdut.xcore.n4) v(xdut.xcore.n5) v(xdut.xcore.n6) v(xdut.xcore.n7) v(xdut.xcore.n8)
save v(xdut.xcore.n9)

* every branch: its cascode source and drain, and whether the unit copy (1) or the detector copy (0) gives its saturation voltages
set branches = ( va1 va10 va11 vb iout3 iout4 ibias5 ibias6 bota bbuf1 bbuf2 detector )
set sources = ( xdut.xcore.n1 xdut.xcore.n10 xdut.xcore.n11 xdut.xcore.n2 xdut.xcore.n3 xdut.xcore.n4 xdut.xcore.n5 xdut.xcore.n6 xdut.xcore.n7 xdut.xcore.n8 xdut.xcore.n9 xdut.xstart.nsense )
set drains = ( xdut.xcore.va xdut.xcore.va xdut.xcore.va xdut.xcore.vb xdut.iout xdut.iout ibias ibias xdut.bota xdut.bbuf1 xdut.bbuf2 xdut.xstart.det )
set unit_copy = ( 1 1 1 1 1 1 1 1 1 1 1 0 )
set temperatures = ( -40 -10 20 50 80 125 )
set points = ( 0 12 24 36 48 66 )

* saturation voltages of the copies at each of those temperatures, each at the end of its own sweep from -40 c
* ngspice keeps a device's vdss for the last point of a sweep only, and an operating point
* started afresh failed at slow between 35 and 95 c, so each sweep climbs from -40 c in 2.5 c steps
* the copies' bias does not depend on the code, and their vdss moved by under 0.1 mV from 3.0 to
* 3.6 v, so they are read once, at code 0 and 3.0 v
alterparam b = 0
reset
alter vsup dc = 3.0
set unit_mirror = ( )
set unit_cascode = ( )
set detector_mirror = ( )
set detector_cascode = ( )
foreach celsius $temperatures
  dc temp -40 $celsius 2.5
  let sat = abs(@n.xunit_a.nsg13_hv_pmos[vdss])
  set unit_mirror = ( $unit_mirror "$&sat" )
  let sat = abs(@n.xunit_b.nsg13_hv_pmos[vdss])
  set unit_cascode = ( $unit_cascode "$&sat" )
  let sat = abs(@n.xdet_a.nsg13_hv_pmos[vdss])
  set detector_mirror = ( $detector_mirror "$&sat" )
  let sat = abs(@n.xdet_b.nsg13_hv_pmos[vdss])
  set detector_cascode = ( $detector_cascode "$&sat" )
end

* running worst, in shell variables because every sweep opens a new plot
set cascode_min = 10
set mirror_min = 10
set cascode_where = none
set mirror_where = none
set state = 1

foreach code 0 31
  let bit = $code / 31
  alterparam b = $&bit
  reset
  foreach supply 3.0 3.3 3.6
    alter vsup dc = $supply
    dc temp -40 125 2.5
    let celsius = -40 + 2.5 * vector(length(v(vptat)))

    * normal state: the loop balanced and vptat on the trimmed line of its code
    * code 0 and code 31 sit about 7 % below and above the nominal line, the corners add about 10 %
    let ideal = snom * (celsius + 273.15) * (1 + 0.07 * (2 * $code / 31 - 1))
    let off_line = vecmax(abs(v(vptat) / ideal - 1))
    let imbalance = vecmax(abs(v(xdut.xcore.va) - v(xdut.xcore.vb)))
    if off_line gt 0.1
      set state = 0
      echo "state: vptat off its line by $&off_line at code $code, $supply v"
    end
    if imbalance gt 1m
      set state = 0
      echo "state: va and vb $&imbalance v apart at code $code, $supply v"
    end

    * margins at the six temperatures; the worst lie at -40 c, 125 c and 3.0 v
    set step = 1
    foreach celsius $temperatures
      set point = $points[$step]
      set position = 1
      foreach branch $branches
        set source = $sources[$position]
        set drain = $drains[$position]
        if $unit_copy[$position] eq 1
          let mirror_sat = $unit_mirror[$step]
          let cascode_sat = $unit_cascode[$step]
        else
          let mirror_sat = $detector_mirror[$step]
          let cascode_sat = $detector_cascode[$step]
        end
        let cascode_margin = v($source)[$point] - v($drain)[$point] - cascode_sat
        let mirror_margin = v(vdd)[$point] - v($source)[$point] - mirror_sat
        if cascode_margin lt $cascode_min
          set cascode_min = "$&cascode_margin"
          set cascode_where = "$branch at $supply v, $celsius c, code $code"
        end
        if mirror_margin lt $mirror_min
          set mirror_min = "$&mirror_margin"
          set mirror_where = "$branch at $supply v, $celsius c, code $code"
        end
        let next_v = $position + 1
        set position = "$&next_v"
      end
      let next_v = $step + 1
      set step = "$&next_v"
    end
  end
end

if $state eq 1
  let margin_min_v = $cascode_min
  let mirror_margin_min_v = $mirror_min
  print margin_min_v mirror_margin_min_v
  echo "worst cascode: $cascode_where"
  echo "worst mirror: $mirror_where"
else
  echo "margin_min_v = failed"
  echo "mirror_margin_min_v = failed"
end
.endc
.end
