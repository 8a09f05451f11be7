startup stress: largest gate-source and drain-source voltages of the rail-holding stacks through power-up, en low and en high
.include corner.inc
.include ip/ptat_core.sp
.include ip/loop_ota.sp
.include ip/startup.sp
.include ip/trim_mux.sp
.include ip/out_buffer.sp
.include ip/caution_therm.sp

* supply ramp, en with the supply, low from 60 us to 560 us, high again to the end
vsup SUP 0 pwl(0 0 10u {vdd})
rsup SUP VDD 10
ven ENS 0 pwl(0 0 10u {vdd} 60u {vdd} 60.1u 0 560u 0 560.1u {vdd})
ren ENS EN 1k
rt4 SUP TRIM4 1k
rt3 TRIM3 0 1k
rt2 TRIM2 0 1k
rt1 TRIM1 0 1k
rt0 TRIM0 0 1k

xdut VDD 0 EN TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VPTAT IBIAS caution_therm

* adc loads
xcload VPTAT 0 cap_cmim w=36.5u l=36.5u
xadc IBIAS IBIAS 0 0 sg13_hv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* gear, as in the sign-off runs: with trapezoidal steps the npn13G2 stopped the run at the en edge
.options method=gear reltol=1e-4

.control
optran 1 1 1 0 10u 0
save v(en) v(trim0) v(trim1) v(trim2) v(trim3) v(trim4) v(vdd) v(vptat) v(xdut.bbuf2) v(xdut.bota) v(xdut.enb) v(xdut.pcas) v(xdut.pgate) v(xdut.xstart.det) v(xdut.xstart.kick) v(xdut.xstart.ni1) v(xdut.xstart.ni2) v(xdut.xstart.nls) v(xdut.xstart.nrd) v(xdut.xstart.nref) v(xdut.xstart.nro) v(xdut.xstart.nsense) v(xdut.xstart.oc) v(xdut.xtrim.selb0) v(xdut.xtrim.selb1) v(xdut.xtrim.selb2) v(xdut.xtrim.selb3) v(xdut.xtrim.selb4) v(xdut.xtrim.sel0) v(xdut.xtrim.sel1) v(xdut.xtrim.sel2) v(xdut.xtrim.sel3) v(xdut.xtrim.sel4) v(xdut.r2b)
tran 20n 640u 0 50n

* a run cut short gives no figures
let run_end = time[length(time) - 1]
if run_end lt 639.99u
  echo "stress run cut short, no figures"
  quit 1
end

let enb_inv_p_vgs = vecmax(abs(v(en) - v(vdd)))
let enb_inv_p_vds = vecmax(abs(v(xdut.enb) - v(vdd)))
let enb_inv_n_vgs = vecmax(abs(v(en) - 0))
let enb_inv_n_vds = vecmax(abs(v(xdut.enb) - 0))
let ref_switch_vgs = vecmax(abs(v(xdut.enb) - v(vdd)))
let ref_switch_vds = vecmax(abs(v(xdut.xstart.nref) - v(vdd)))
let ref_diode1_vgs = vecmax(abs(v(xdut.xstart.nrd) - v(xdut.xstart.nref)))
let ref_diode1_vds = vecmax(abs(v(xdut.xstart.nrd) - v(xdut.xstart.nref)))
let ref_diode2_vgs = vecmax(abs(0 - v(xdut.xstart.nrd)))
let ref_diode2_vds = vecmax(abs(0 - v(xdut.xstart.nrd)))
let ref_copy1_vgs = vecmax(abs(v(xdut.xstart.nrd) - v(xdut.xstart.nref)))
let ref_copy1_vds = vecmax(abs(v(xdut.xstart.nro) - v(xdut.xstart.nref)))
let ref_copy2_vgs = vecmax(abs(0 - v(xdut.xstart.nro)))
let ref_copy2_vds = vecmax(abs(v(xdut.xstart.kick) - v(xdut.xstart.nro)))
let det_mirror_vgs = vecmax(abs(v(xdut.pgate) - v(vdd)))
let det_mirror_vds = vecmax(abs(v(xdut.xstart.nsense) - v(vdd)))
let det_cascode_vgs = vecmax(abs(v(xdut.pcas) - v(xdut.xstart.nsense)))
let det_cascode_vds = vecmax(abs(v(xdut.xstart.det) - v(xdut.xstart.nsense)))
let det_diode_vgs = vecmax(abs(v(xdut.xstart.det) - 0))
let det_diode_vds = vecmax(abs(v(xdut.xstart.det) - 0))
let det_kill_vgs = vecmax(abs(v(xdut.xstart.det) - 0))
let det_kill_vds = vecmax(abs(v(xdut.xstart.kick) - 0))
let lim_source_vgs = vecmax(abs(v(xdut.xstart.nrd) - v(xdut.xstart.nref)))
let lim_source_vds = vecmax(abs(v(xdut.xstart.oc) - v(xdut.xstart.nref)))
let lim_sink_vgs = vecmax(abs(v(xdut.xstart.det) - 0))
let lim_sink_vds = vecmax(abs(v(xdut.xstart.nls) - 0))
let lim_cascode_vgs = vecmax(abs(v(xdut.xstart.nrd) - v(xdut.xstart.nls)))
let lim_cascode_vds = vecmax(abs(v(xdut.xstart.oc) - v(xdut.xstart.nls)))
let lim_diode_vgs = vecmax(abs(v(xdut.xstart.oc) - v(vdd)))
let lim_diode_vds = vecmax(abs(v(xdut.xstart.oc) - v(vdd)))
let lim_out_vgs = vecmax(abs(v(xdut.xstart.oc) - v(vdd)))
let lim_out_vds = vecmax(abs(v(xdut.pcas) - v(vdd)))
let inj_pgate_top_vgs = vecmax(abs(v(xdut.xstart.kick) - v(xdut.xstart.ni1)))
let inj_pgate_top_vds = vecmax(abs(v(xdut.pgate) - v(xdut.xstart.ni1)))
let inj_pgate_bottom_vgs = vecmax(abs(v(xdut.xstart.kick) - 0))
let inj_pgate_bottom_vds = vecmax(abs(v(xdut.xstart.ni1) - 0))
let inj_pcas_top_vgs = vecmax(abs(v(xdut.xstart.kick) - v(xdut.xstart.ni2)))
let inj_pcas_top_vds = vecmax(abs(v(xdut.pcas) - v(xdut.xstart.ni2)))
let inj_pcas_bottom_vgs = vecmax(abs(v(xdut.xstart.kick) - 0))
let inj_pcas_bottom_vds = vecmax(abs(v(xdut.xstart.ni2) - 0))
let pgate_pullup_vgs = vecmax(abs(v(en) - v(vdd)))
let pgate_pullup_vds = vecmax(abs(v(xdut.pgate) - v(vdd)))
let kick_pulldown_vgs = vecmax(abs(v(xdut.enb) - 0))
let kick_pulldown_vds = vecmax(abs(v(xdut.xstart.kick) - 0))
let ota_powerdown_vgs = vecmax(abs(v(xdut.enb) - 0))
let ota_powerdown_vds = vecmax(abs(v(xdut.bota) - 0))
let buf_switch_vgs = vecmax(abs(v(xdut.enb) - v(xdut.bbuf2)))
let buf_switch_vds = vecmax(abs(v(vptat) - v(xdut.bbuf2)))
let buf_pulldown_vgs = vecmax(abs(v(xdut.enb) - 0))
let buf_pulldown_vds = vecmax(abs(v(vptat) - 0))
let trim0_inv_p_vgs = vecmax(abs(v(trim0) - v(vdd)))
let trim0_inv_p_vds = vecmax(abs(v(xdut.xtrim.selb0) - v(vdd)))
let trim0_inv_n_vgs = vecmax(abs(v(trim0) - 0))
let trim0_inv_n_vds = vecmax(abs(v(xdut.xtrim.selb0) - 0))
let trim1_inv_p_vgs = vecmax(abs(v(trim1) - v(vdd)))
let trim1_inv_p_vds = vecmax(abs(v(xdut.xtrim.selb1) - v(vdd)))
let trim1_inv_n_vgs = vecmax(abs(v(trim1) - 0))
let trim1_inv_n_vds = vecmax(abs(v(xdut.xtrim.selb1) - 0))
let trim2_inv_p_vgs = vecmax(abs(v(trim2) - v(vdd)))
let trim2_inv_p_vds = vecmax(abs(v(xdut.xtrim.selb2) - v(vdd)))
let trim2_inv_n_vgs = vecmax(abs(v(trim2) - 0))
let trim2_inv_n_vds = vecmax(abs(v(xdut.xtrim.selb2) - 0))
let trim3_inv_p_vgs = vecmax(abs(v(trim3) - v(vdd)))
let trim3_inv_p_vds = vecmax(abs(v(xdut.xtrim.selb3) - v(vdd)))
let trim3_inv_n_vgs = vecmax(abs(v(trim3) - 0))
let trim3_inv_n_vds = vecmax(abs(v(xdut.xtrim.selb3) - 0))
let trim4_inv_p_vgs = vecmax(abs(v(trim4) - v(vdd)))
let trim4_inv_p_vds = vecmax(abs(v(xdut.xtrim.selb4) - v(vdd)))
let trim4_inv_n_vgs = vecmax(abs(v(trim4) - 0))
let trim4_inv_n_vds = vecmax(abs(v(xdut.xtrim.selb4) - 0))
print enb_inv_p_vgs enb_inv_n_vgs ref_switch_vgs ref_diode1_vgs ref_diode2_vgs ref_copy1_vgs ref_copy2_vgs det_mirror_vgs det_cascode_vgs det_diode_vgs det_kill_vgs lim_source_vgs lim_sink_vgs
print lim_cascode_vgs lim_diode_vgs lim_out_vgs inj_pgate_top_vgs inj_pgate_bottom_vgs inj_pcas_top_vgs inj_pcas_bottom_vgs pgate_pullup_vgs kick_pulldown_vgs ota_powerdown_vgs buf_switch_vgs buf_pulldown_vgs trim0_inv_p_vgs trim0_inv_n_vgs trim1_inv_p_vgs trim1_inv_n_vgs trim2_inv_p_vgs trim2_inv_n_vgs trim3_inv_p_vgs trim3_inv_n_vgs trim4_inv_p_vgs trim4_inv_n_vgs
print enb_inv_p_vds enb_inv_n_vds ref_switch_vds ref_diode1_vds ref_diode2_vds ref_copy1_vds ref_copy2_vds det_mirror_vds det_cascode_vds det_diode_vds det_kill_vds lim_source_vds lim_sink_vds
print lim_cascode_vds lim_diode_vds lim_out_vds inj_pgate_top_vds inj_pgate_bottom_vds inj_pcas_top_vds inj_pcas_bottom_vds pgate_pullup_vds kick_pulldown_vds ota_powerdown_vds buf_switch_vds buf_pulldown_vds trim0_inv_p_vds trim0_inv_n_vds trim1_inv_p_vds trim1_inv_n_vds trim2_inv_p_vds trim2_inv_n_vds trim3_inv_p_vds trim3_inv_n_vds trim4_inv_p_vds trim4_inv_n_vds

* trim pass switches: the highest select level against the string's foot, which is the
* source of the leaf switches at R2B (xsw0_0, xsw0_1)
* trim_pass_over_s is the longest time that one select line spends more than 3.3 v above it
let trim_pass_vgs = 0
let trim_pass_over_s = 0
foreach line sel0 sel1 sel2 sel3 sel4 selb0 selb1 selb2 selb3 selb4
  let level = v(xdut.xtrim.$line) - v(xdut.r2b)
  let over_s = integ(level gt 3.3)
  if vecmax(level) gt trim_pass_vgs
    let trim_pass_vgs = vecmax(level)
  end
  if over_s[length(over_s) - 1] gt trim_pass_over_s
    let trim_pass_over_s = over_s[length(over_s) - 1]
  end
end
print trim_pass_vgs trim_pass_over_s
if trim_pass_vgs gt 3.3
  echo over_3v3_gate_source: trim_pass
end

* devices above the 3.3 v gate-source rating
if enb_inv_p_vgs gt 3.3
  echo over_3v3_gate_source: enb_inv_p
end
if enb_inv_n_vgs gt 3.3
  echo over_3v3_gate_source: enb_inv_n
end
if ref_switch_vgs gt 3.3
  echo over_3v3_gate_source: ref_switch
end
if ref_diode1_vgs gt 3.3
  echo over_3v3_gate_source: ref_diode1
end
if ref_diode2_vgs gt 3.3
  echo over_3v3_gate_source: ref_diode2
end
if ref_copy1_vgs gt 3.3
  echo over_3v3_gate_source: ref_copy1
end
if ref_copy2_vgs gt 3.3
  echo over_3v3_gate_source: ref_copy2
end
if det_mirror_vgs gt 3.3
  echo over_3v3_gate_source: det_mirror
end
if det_cascode_vgs gt 3.3
  echo over_3v3_gate_source: det_cascode
end
if det_diode_vgs gt 3.3
  echo over_3v3_gate_source: det_diode
end
if det_kill_vgs gt 3.3
  echo over_3v3_gate_source: det_kill
end
if lim_source_vgs gt 3.3
  echo over_3v3_gate_source: lim_source
end
if lim_sink_vgs gt 3.3
  echo over_3v3_gate_source: lim_sink
end
if lim_cascode_vgs gt 3.3
  echo over_3v3_gate_source: lim_cascode
end
if lim_diode_vgs gt 3.3
  echo over_3v3_gate_source: lim_diode
end
if lim_out_vgs gt 3.3
  echo over_3v3_gate_source: lim_out
end
if inj_pgate_top_vgs gt 3.3
  echo over_3v3_gate_source: inj_pgate_top
end
if inj_pgate_bottom_vgs gt 3.3
  echo over_3v3_gate_source: inj_pgate_bottom
end
if inj_pcas_top_vgs gt 3.3
  echo over_3v3_gate_source: inj_pcas_top
end
if inj_pcas_bottom_vgs gt 3.3
  echo over_3v3_gate_source: inj_pcas_bottom
end
if pgate_pullup_vgs gt 3.3
  echo over_3v3_gate_source: pgate_pullup
end
if kick_pulldown_vgs gt 3.3
  echo over_3v3_gate_source: kick_pulldown
end
if ota_powerdown_vgs gt 3.3
  echo over_3v3_gate_source: ota_powerdown
end
if buf_switch_vgs gt 3.3
  echo over_3v3_gate_source: buf_switch
end
if buf_pulldown_vgs gt 3.3
  echo over_3v3_gate_source: buf_pulldown
end
if trim0_inv_p_vgs gt 3.3
  echo over_3v3_gate_source: trim0_inv_p
end
if trim0_inv_n_vgs gt 3.3
  echo over_3v3_gate_source: trim0_inv_n
end
if trim1_inv_p_vgs gt 3.3
  echo over_3v3_gate_source: trim1_inv_p
end
if trim1_inv_n_vgs gt 3.3
  echo over_3v3_gate_source: trim1_inv_n
end
if trim2_inv_p_vgs gt 3.3
  echo over_3v3_gate_source: trim2_inv_p
end
if trim2_inv_n_vgs gt 3.3
  echo over_3v3_gate_source: trim2_inv_n
end
if trim3_inv_p_vgs gt 3.3
  echo over_3v3_gate_source: trim3_inv_p
end
if trim3_inv_n_vgs gt 3.3
  echo over_3v3_gate_source: trim3_inv_n
end
if trim4_inv_p_vgs gt 3.3
  echo over_3v3_gate_source: trim4_inv_p
end
if trim4_inv_n_vgs gt 3.3
  echo over_3v3_gate_source: trim4_inv_n
end

* select line levels with en low, on the supply ramp and at the end
foreach line sel0 sel1 sel2 sel3 sel4 selb0 selb1 selb2 selb3 selb4
  meas tran enlow_max_$line max v(xdut.xtrim.$line) from=61u to=559u
  meas tran ramp_max_$line max v(xdut.xtrim.$line) from=0 to=9u
  meas tran end_$line find v(xdut.xtrim.$line) at=639u
end
meas tran vdd_end find v(vdd) at=639u
.endc
.end
