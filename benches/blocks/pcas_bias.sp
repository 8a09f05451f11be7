pcas bias: mirror and cascode margins of one core unit under the composite pcas diode, against the top device's length
.include corner.inc

.param unit=5u top_l=20u drain=1.7

* one core unit on an ideal mirror gate, drain on the highest branch voltage
* iout and bbuf2 reach 1.72 v at 125 c and 1.0 v at -40 c at every corner, with the supply at 3.0 v
vdd VDD 0 3.0
iunit PGATE 0 {unit}
xdiode PGATE PGATE VDD VDD sg13_hv_pmos w=10u l=8u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xmirror N PGATE VDD VDD sg13_hv_pmos w=10u l=8u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xcascode D PCAS N VDD sg13_hv_pmos w=10u l=1u as=3.4p ad=3.4p ps=20.68u pd=20.68u
vdrain D 0 {drain}

* pcas branch of loop_ota; xmnq1 and xmnq2 sink 0.24 of a unit in the whole sensor at every corner (0.273 by their sizes)
isink PCAS 0 {0.24 * unit}
xtop TOP PCAS VDD VDD sg13_hv_pmos w=2u l={top_l} as=0.68p ad=0.68p ps=4.68u pd=4.68u
xbottom PCAS PCAS TOP VDD sg13_hv_pmos w=2.4u l=1u as=0.816p ad=0.816p ps=5.48u pd=5.48u

.control
* unit current and top branch voltage at each temperature, read from the whole sensor at slow and fast
foreach length 18u 20u 22u 24u 26u
  alterparam top_l = $length
  set mirror_worst = 10
  set cascode_worst = 10
  foreach point 1 2 3 4 5 6
    if $point eq 1
      set temp_c = -40
      set current = 3.6e-6
      set high = 1.0
    end
    if $point eq 2
      set temp_c = -40
      set current = 4.5e-6
      set high = 1.0
    end
    if $point eq 3
      set temp_c = 27
      set current = 4.6e-6
      set high = 1.29
    end
    if $point eq 4
      set temp_c = 27
      set current = 5.7e-6
      set high = 1.29
    end
    if $point eq 5
      set temp_c = 125
      set current = 6.0e-6
      set high = 1.72
    end
    if $point eq 6
      set temp_c = 125
      set current = 7.5e-6
      set high = 1.72
    end
    alterparam unit = $current
    alterparam drain = $high
    reset
    option temp=$temp_c
    op
    let mirror_margin = v(vdd) - v(n) - abs(@n.xmirror.nsg13_hv_pmos[vdss])
    let cascode_margin = v(n) - v(d) - abs(@n.xcascode.nsg13_hv_pmos[vdss])
    if mirror_margin lt $mirror_worst
      set mirror_worst = "$&mirror_margin"
    end
    if cascode_margin lt $cascode_worst
      set cascode_worst = "$&cascode_margin"
    end
  end
  echo "top 2u/$length: mirror margin $mirror_worst v, cascode margin $cascode_worst v"
end
.endc
.end
