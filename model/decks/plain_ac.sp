model plain sensor: node ripple per volt of supply ripple and the operating point
.include corner.inc
.include ip/caution_therm_plain.sp

* supply and pins as in benches/ripple.sp, 1 v of ac behind the 10 ohm feed
vsup SUP 0 dc {vdd} ac 1
rsupp SUP VDDP 10
renp SUP ENP 1k
rt4p SUP TRIM4P 1k
rlo4 TRIM3P 0 1k
rlo5 TRIM2P 0 1k
rlo6 TRIM1P 0 1k
rlo7 TRIM0P 0 1k
xplain VDDP 0 ENP TRIM4P TRIM3P TRIM2P TRIM1P TRIM0P VPTAT_PLAIN IBIAS_PLAIN caution_therm_plain
xcloadp VPTAT_PLAIN 0 cap_cmim w=36.5u l=36.5u
xadcp IBIAS_PLAIN IBIAS_PLAIN 0 0 sg13_hv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u

.nodeset v(xplain.xcore.qb)=0.60 v(xplain.ctrl)={vdd-1.21}
.nodeset v(xplain.pcas)={vdd-2.0} v(xplain.bota)=1.2 v(xplain.tail)=1.3 v(vptat_plain)=1.2

.control
set wr_singlescale
set wr_vecnames
optran 1 1 1 20n 20u 0
op

* operating point
let plain_vptat = v(vptat_plain)
let plain_dvbe = v(xplain.inp) - v(xplain.xcore.qb)
let plain_q1_gm = @q.xplain.xcore.xq1_1.qnpn13g2[gm]
let plain_q1_ic = @q.xplain.xcore.xq1_1.qnpn13g2[ic]
let plain_mirror_ids = @n.xplain.xcore.xm1a.nsg13_hv_pmos[ids]
let plain_mirror_gm = @n.xplain.xcore.xm1a.nsg13_hv_pmos[gm]
let plain_pair_ids = @n.xplain.xota.xm1.nsg13_hv_pmos[ids]
let plain_pair_gm = @n.xplain.xota.xm1.nsg13_hv_pmos[gm]
let plain_pair_cgg = @n.xplain.xota.xm1.nsg13_hv_pmos[cgg]
let plain_sw1_vgt = @n.xplain.xtrim.xsw0_16.nsg13_hv_nmos[vgt]
let plain_sw2_vgt = @n.xplain.xtrim.xsw1_8.nsg13_hv_nmos[vgt]
let plain_sw3_vgt = @n.xplain.xtrim.xsw2_4.nsg13_hv_nmos[vgt]
let plain_sw4_vgt = @n.xplain.xtrim.xsw3_2.nsg13_hv_nmos[vgt]
let plain_sw5_vgt = @n.xplain.xtrim.xsw4_1.nsg13_hv_nmos[vgt]
wrdata plain_op.txt plain_vptat plain_dvbe plain_q1_gm plain_q1_ic plain_mirror_ids plain_mirror_gm plain_pair_ids plain_pair_gm plain_pair_cgg plain_sw1_vgt plain_sw2_vgt plain_sw3_vgt plain_sw4_vgt plain_sw5_vgt

* supply ripple, one point a decade from 1 mhz to 1 ghz
ac dec 1 1e6 1e9
let plain_vdd = v(vddp)
let plain_va = v(xplain.inn)
let plain_vb = v(xplain.inp)
let plain_qb = v(xplain.xcore.qb)
let plain_tail = v(xplain.tail)
let plain_inp = v(xplain.inp)
let plain_inn = v(xplain.inn)
let plain_pgate = v(xplain.ctrl)
let plain_pcas = v(xplain.pcas)
let plain_iout = v(xplain.iout)
let plain_r2b = v(xplain.r2b)
let plain_vtap = v(xplain.vtap)
let plain_vptat = v(vptat_plain)
let plain_sw1_gate = v(xplain.xtrim.selb0)
let plain_sw1_near = v(xplain.xtrim.tap16)
let plain_sw1_far = v(xplain.xtrim.a8)
let plain_sw2_gate = v(xplain.xtrim.selb1)
let plain_sw2_near = v(xplain.xtrim.a8)
let plain_sw2_far = v(xplain.xtrim.b4)
let plain_sw3_gate = v(xplain.xtrim.selb2)
let plain_sw3_near = v(xplain.xtrim.b4)
let plain_sw3_far = v(xplain.xtrim.c2)
let plain_sw4_gate = v(xplain.xtrim.selb3)
let plain_sw4_near = v(xplain.xtrim.c2)
let plain_sw4_far = v(xplain.xtrim.d1)
let plain_sw5_gate = v(xplain.xtrim.sel4)
let plain_sw5_near = v(xplain.xtrim.d1)
let plain_sw5_far = v(xplain.vtap)
wrdata plain_ac.txt plain_vdd plain_va plain_vb plain_qb plain_tail plain_inp plain_inn plain_pgate plain_pcas plain_iout plain_r2b plain_vtap plain_vptat plain_sw1_gate plain_sw1_near plain_sw1_far plain_sw2_gate plain_sw2_near plain_sw2_far plain_sw3_gate plain_sw3_near plain_sw3_far plain_sw4_gate plain_sw4_near plain_sw4_far plain_sw5_gate plain_sw5_near plain_sw5_far
.endc
.end
