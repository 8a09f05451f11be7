ripple ac: node ripple of both sensors per volt of supply ripple
.include corner.inc
.include ip/ptat_core.sp
.include ip/ptat_core_plain.sp
.include ip/loop_ota.sp
.include ip/startup.sp
.include ip/trim_mux.sp
.include ip/out_buffer.sp
.include ip/caution_therm.sp
.include ip/caution_therm_plain.sp

.options reltol=1e-4 method=gear

* supply and bias as in benches/ripple.sp, 1 v of ac behind each 10 ohm feed
vsup SUP 0 dc {vdd} ac 1
rsup SUP VDD 10
rsupp SUP VDDP 10

* both sensors at code 16
ven ENS 0 {vdd}
ren ENS EN 1k
renp ENS ENP 1k
vhi HI 0 {vdd}
rt4 HI TRIM4 1k
rt4p HI TRIM4P 1k
rlo0 TRIM3 0 1k
rlo1 TRIM2 0 1k
rlo2 TRIM1 0 1k
rlo3 TRIM0 0 1k
rlo4 TRIM3P 0 1k
rlo5 TRIM2P 0 1k
rlo6 TRIM1P 0 1k
rlo7 TRIM0P 0 1k
xdut VDD 0 EN TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VPTAT IBIAS caution_therm
xcload VPTAT 0 cap_cmim w=36.5u l=36.5u
xadc IBIAS IBIAS 0 0 sg13_hv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xplain VDDP 0 ENP TRIM4P TRIM3P TRIM2P TRIM1P TRIM0P VPTAT_PLAIN IBIAS_PLAIN caution_therm_plain
xcloadp VPTAT_PLAIN 0 cap_cmim w=36.5u l=36.5u
xadcp IBIAS_PLAIN IBIAS_PLAIN 0 0 sg13_hv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u

.nodeset v(xdut.xcore.va)=0.67 v(xdut.xcore.vb)=0.67 v(xdut.xcore.qb)=0.62 v(xdut.pgate)=2.3
.nodeset v(xdut.ctrl)=2.3 v(xdut.pcas)=1.9 v(xdut.bota)=1.2 v(xdut.tail)=1.3 v(vptat)=1.19
.nodeset v(xplain.inn)=0.67 v(xplain.inp)=0.67 v(xplain.xcore.qb)=0.62 v(xplain.ctrl)=2.3
.nodeset v(xplain.pcas)=1.9 v(xplain.bota)=1.2 v(xplain.tail)=1.3 v(vptat_plain)=1.19

* zero-valued current probes across the place of each filter capacitor, ac only
* the sweeps below drive them one at a time with the supply's ac set to zero
iz_cqa 0 xdut.xcore.va dc 0 ac 0
iz_cqb 0 xdut.xcore.vb dc 0 ac 0
iz_cfia xdut.tail xdut.inn dc 0 ac 0
iz_cfib xdut.tail xdut.inp dc 0 ac 0
iz_cf vdd xdut.pgate dc 0 ac 0

.control
set wr_singlescale
set wr_vecnames
optran 1 1 1 20n 20u 0
op

* operating point
let filtered_vptat = v(vptat)
let filtered_dvbe = v(xdut.xcore.vb) - v(xdut.xcore.qb)
let filtered_q1_gm = @q.xdut.xcore.xq1_1.qnpn13g2[gm]
let filtered_q1_ic = @q.xdut.xcore.xq1_1.qnpn13g2[ic]
let filtered_mirror_ids = @n.xdut.xcore.xm1a.nsg13_hv_pmos[ids]
let filtered_mirror_gm = @n.xdut.xcore.xm1a.nsg13_hv_pmos[gm]
let filtered_pair_ids = @n.xdut.xota.xm1.nsg13_hv_pmos[ids]
let filtered_pair_gm = @n.xdut.xota.xm1.nsg13_hv_pmos[gm]
let filtered_pair_cgg = @n.xdut.xota.xm1.nsg13_hv_pmos[cgg]
let filtered_sw1_vgt = @n.xdut.xtrim.xsw0_16.nsg13_hv_nmos[vgt]
let filtered_sw2_vgt = @n.xdut.xtrim.xsw1_8.nsg13_hv_nmos[vgt]
let filtered_sw3_vgt = @n.xdut.xtrim.xsw2_4.nsg13_hv_nmos[vgt]
let filtered_sw4_vgt = @n.xdut.xtrim.xsw3_2.nsg13_hv_nmos[vgt]
let filtered_sw5_vgt = @n.xdut.xtrim.xsw4_1.nsg13_hv_nmos[vgt]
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
wrdata ripple_op.txt filtered_vptat filtered_dvbe filtered_q1_gm filtered_q1_ic filtered_mirror_ids filtered_mirror_gm filtered_pair_ids filtered_pair_gm filtered_pair_cgg filtered_sw1_vgt filtered_sw2_vgt filtered_sw3_vgt filtered_sw4_vgt filtered_sw5_vgt plain_vptat plain_dvbe plain_q1_gm plain_q1_ic plain_mirror_ids plain_mirror_gm plain_pair_ids plain_pair_gm plain_pair_cgg plain_sw1_vgt plain_sw2_vgt plain_sw3_vgt plain_sw4_vgt plain_sw5_vgt

* supply ripple, three points a decade from 1 mhz to 1 ghz
ac dec 3 1e6 1e9
let filtered_vdd = v(vdd)
let filtered_va = v(xdut.xcore.va)
let filtered_vb = v(xdut.xcore.vb)
let filtered_qb = v(xdut.xcore.qb)
let filtered_tail = v(xdut.tail)
let filtered_inp = v(xdut.inp)
let filtered_inn = v(xdut.inn)
let filtered_pgate = v(xdut.pgate)
let filtered_pcas = v(xdut.pcas)
let filtered_iout = v(xdut.iout)
let filtered_r2b = v(xdut.r2b)
let filtered_vtap = v(xdut.vtap)
let filtered_vptat = v(vptat)
let filtered_sw1_gate = v(xdut.xtrim.selb0)
let filtered_sw1_near = v(xdut.xtrim.tap16)
let filtered_sw1_far = v(xdut.xtrim.a8)
let filtered_sw2_gate = v(xdut.xtrim.selb1)
let filtered_sw2_near = v(xdut.xtrim.a8)
let filtered_sw2_far = v(xdut.xtrim.b4)
let filtered_sw3_gate = v(xdut.xtrim.selb2)
let filtered_sw3_near = v(xdut.xtrim.b4)
let filtered_sw3_far = v(xdut.xtrim.c2)
let filtered_sw4_gate = v(xdut.xtrim.selb3)
let filtered_sw4_near = v(xdut.xtrim.c2)
let filtered_sw4_far = v(xdut.xtrim.d1)
let filtered_sw5_gate = v(xdut.xtrim.sel4)
let filtered_sw5_near = v(xdut.xtrim.d1)
let filtered_sw5_far = v(xdut.vtap)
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
wrdata ripple_ac.txt filtered_vdd filtered_va filtered_vb filtered_qb filtered_tail filtered_inp filtered_inn filtered_pgate filtered_pcas filtered_iout filtered_r2b filtered_vtap filtered_vptat filtered_sw1_gate filtered_sw1_near filtered_sw1_far filtered_sw2_gate filtered_sw2_near filtered_sw2_far filtered_sw3_gate filtered_sw3_near filtered_sw3_far filtered_sw4_gate filtered_sw4_near filtered_sw4_far filtered_sw5_gate filtered_sw5_near filtered_sw5_far plain_vdd plain_va plain_vb plain_qb plain_tail plain_inp plain_inn plain_pgate plain_pcas plain_iout plain_r2b plain_vtap plain_vptat plain_sw1_gate plain_sw1_near plain_sw1_far plain_sw2_gate plain_sw2_near plain_sw2_far plain_sw3_gate plain_sw3_near plain_sw3_far plain_sw4_gate plain_sw4_near plain_sw4_far plain_sw5_gate plain_sw5_near plain_sw5_far

* transfer impedances of the filtered sensor from each probe, 1 a each
alter @vsup[acmag]=0
alter @iz_cqa[acmag]=1
ac dec 3 1e6 1e9
let cqa_vdd = v(vdd)
let cqa_va = v(xdut.xcore.va)
let cqa_vb = v(xdut.xcore.vb)
let cqa_qb = v(xdut.xcore.qb)
let cqa_tail = v(xdut.tail)
let cqa_inp = v(xdut.inp)
let cqa_inn = v(xdut.inn)
let cqa_pgate = v(xdut.pgate)
let cqa_pcas = v(xdut.pcas)
let cqa_iout = v(xdut.iout)
let cqa_r2b = v(xdut.r2b)
let cqa_vtap = v(xdut.vtap)
let cqa_vptat = v(vptat)
let cqa_sw1_gate = v(xdut.xtrim.selb0)
let cqa_sw1_near = v(xdut.xtrim.tap16)
let cqa_sw1_far = v(xdut.xtrim.a8)
let cqa_sw2_gate = v(xdut.xtrim.selb1)
let cqa_sw2_near = v(xdut.xtrim.a8)
let cqa_sw2_far = v(xdut.xtrim.b4)
let cqa_sw3_gate = v(xdut.xtrim.selb2)
let cqa_sw3_near = v(xdut.xtrim.b4)
let cqa_sw3_far = v(xdut.xtrim.c2)
let cqa_sw4_gate = v(xdut.xtrim.selb3)
let cqa_sw4_near = v(xdut.xtrim.c2)
let cqa_sw4_far = v(xdut.xtrim.d1)
let cqa_sw5_gate = v(xdut.xtrim.sel4)
let cqa_sw5_near = v(xdut.xtrim.d1)
let cqa_sw5_far = v(xdut.vtap)
wrdata ripple_z_cqa.txt cqa_vdd cqa_va cqa_vb cqa_qb cqa_tail cqa_inp cqa_inn cqa_pgate cqa_pcas cqa_iout cqa_r2b cqa_vtap cqa_vptat cqa_sw1_gate cqa_sw1_near cqa_sw1_far cqa_sw2_gate cqa_sw2_near cqa_sw2_far cqa_sw3_gate cqa_sw3_near cqa_sw3_far cqa_sw4_gate cqa_sw4_near cqa_sw4_far cqa_sw5_gate cqa_sw5_near cqa_sw5_far
alter @iz_cqa[acmag]=0
alter @iz_cqb[acmag]=1
ac dec 3 1e6 1e9
let cqb_vdd = v(vdd)
let cqb_va = v(xdut.xcore.va)
let cqb_vb = v(xdut.xcore.vb)
let cqb_qb = v(xdut.xcore.qb)
let cqb_tail = v(xdut.tail)
let cqb_inp = v(xdut.inp)
let cqb_inn = v(xdut.inn)
let cqb_pgate = v(xdut.pgate)
let cqb_pcas = v(xdut.pcas)
let cqb_iout = v(xdut.iout)
let cqb_r2b = v(xdut.r2b)
let cqb_vtap = v(xdut.vtap)
let cqb_vptat = v(vptat)
let cqb_sw1_gate = v(xdut.xtrim.selb0)
let cqb_sw1_near = v(xdut.xtrim.tap16)
let cqb_sw1_far = v(xdut.xtrim.a8)
let cqb_sw2_gate = v(xdut.xtrim.selb1)
let cqb_sw2_near = v(xdut.xtrim.a8)
let cqb_sw2_far = v(xdut.xtrim.b4)
let cqb_sw3_gate = v(xdut.xtrim.selb2)
let cqb_sw3_near = v(xdut.xtrim.b4)
let cqb_sw3_far = v(xdut.xtrim.c2)
let cqb_sw4_gate = v(xdut.xtrim.selb3)
let cqb_sw4_near = v(xdut.xtrim.c2)
let cqb_sw4_far = v(xdut.xtrim.d1)
let cqb_sw5_gate = v(xdut.xtrim.sel4)
let cqb_sw5_near = v(xdut.xtrim.d1)
let cqb_sw5_far = v(xdut.vtap)
wrdata ripple_z_cqb.txt cqb_vdd cqb_va cqb_vb cqb_qb cqb_tail cqb_inp cqb_inn cqb_pgate cqb_pcas cqb_iout cqb_r2b cqb_vtap cqb_vptat cqb_sw1_gate cqb_sw1_near cqb_sw1_far cqb_sw2_gate cqb_sw2_near cqb_sw2_far cqb_sw3_gate cqb_sw3_near cqb_sw3_far cqb_sw4_gate cqb_sw4_near cqb_sw4_far cqb_sw5_gate cqb_sw5_near cqb_sw5_far
alter @iz_cqb[acmag]=0
alter @iz_cfia[acmag]=1
ac dec 3 1e6 1e9
let cfia_vdd = v(vdd)
let cfia_va = v(xdut.xcore.va)
let cfia_vb = v(xdut.xcore.vb)
let cfia_qb = v(xdut.xcore.qb)
let cfia_tail = v(xdut.tail)
let cfia_inp = v(xdut.inp)
let cfia_inn = v(xdut.inn)
let cfia_pgate = v(xdut.pgate)
let cfia_pcas = v(xdut.pcas)
let cfia_iout = v(xdut.iout)
let cfia_r2b = v(xdut.r2b)
let cfia_vtap = v(xdut.vtap)
let cfia_vptat = v(vptat)
let cfia_sw1_gate = v(xdut.xtrim.selb0)
let cfia_sw1_near = v(xdut.xtrim.tap16)
let cfia_sw1_far = v(xdut.xtrim.a8)
let cfia_sw2_gate = v(xdut.xtrim.selb1)
let cfia_sw2_near = v(xdut.xtrim.a8)
let cfia_sw2_far = v(xdut.xtrim.b4)
let cfia_sw3_gate = v(xdut.xtrim.selb2)
let cfia_sw3_near = v(xdut.xtrim.b4)
let cfia_sw3_far = v(xdut.xtrim.c2)
let cfia_sw4_gate = v(xdut.xtrim.selb3)
let cfia_sw4_near = v(xdut.xtrim.c2)
let cfia_sw4_far = v(xdut.xtrim.d1)
let cfia_sw5_gate = v(xdut.xtrim.sel4)
let cfia_sw5_near = v(xdut.xtrim.d1)
let cfia_sw5_far = v(xdut.vtap)
wrdata ripple_z_cfia.txt cfia_vdd cfia_va cfia_vb cfia_qb cfia_tail cfia_inp cfia_inn cfia_pgate cfia_pcas cfia_iout cfia_r2b cfia_vtap cfia_vptat cfia_sw1_gate cfia_sw1_near cfia_sw1_far cfia_sw2_gate cfia_sw2_near cfia_sw2_far cfia_sw3_gate cfia_sw3_near cfia_sw3_far cfia_sw4_gate cfia_sw4_near cfia_sw4_far cfia_sw5_gate cfia_sw5_near cfia_sw5_far
alter @iz_cfia[acmag]=0
alter @iz_cfib[acmag]=1
ac dec 3 1e6 1e9
let cfib_vdd = v(vdd)
let cfib_va = v(xdut.xcore.va)
let cfib_vb = v(xdut.xcore.vb)
let cfib_qb = v(xdut.xcore.qb)
let cfib_tail = v(xdut.tail)
let cfib_inp = v(xdut.inp)
let cfib_inn = v(xdut.inn)
let cfib_pgate = v(xdut.pgate)
let cfib_pcas = v(xdut.pcas)
let cfib_iout = v(xdut.iout)
let cfib_r2b = v(xdut.r2b)
let cfib_vtap = v(xdut.vtap)
let cfib_vptat = v(vptat)
let cfib_sw1_gate = v(xdut.xtrim.selb0)
let cfib_sw1_near = v(xdut.xtrim.tap16)
let cfib_sw1_far = v(xdut.xtrim.a8)
let cfib_sw2_gate = v(xdut.xtrim.selb1)
let cfib_sw2_near = v(xdut.xtrim.a8)
let cfib_sw2_far = v(xdut.xtrim.b4)
let cfib_sw3_gate = v(xdut.xtrim.selb2)
let cfib_sw3_near = v(xdut.xtrim.b4)
let cfib_sw3_far = v(xdut.xtrim.c2)
let cfib_sw4_gate = v(xdut.xtrim.selb3)
let cfib_sw4_near = v(xdut.xtrim.c2)
let cfib_sw4_far = v(xdut.xtrim.d1)
let cfib_sw5_gate = v(xdut.xtrim.sel4)
let cfib_sw5_near = v(xdut.xtrim.d1)
let cfib_sw5_far = v(xdut.vtap)
wrdata ripple_z_cfib.txt cfib_vdd cfib_va cfib_vb cfib_qb cfib_tail cfib_inp cfib_inn cfib_pgate cfib_pcas cfib_iout cfib_r2b cfib_vtap cfib_vptat cfib_sw1_gate cfib_sw1_near cfib_sw1_far cfib_sw2_gate cfib_sw2_near cfib_sw2_far cfib_sw3_gate cfib_sw3_near cfib_sw3_far cfib_sw4_gate cfib_sw4_near cfib_sw4_far cfib_sw5_gate cfib_sw5_near cfib_sw5_far
alter @iz_cfib[acmag]=0
alter @iz_cf[acmag]=1
ac dec 3 1e6 1e9
let cf_vdd = v(vdd)
let cf_va = v(xdut.xcore.va)
let cf_vb = v(xdut.xcore.vb)
let cf_qb = v(xdut.xcore.qb)
let cf_tail = v(xdut.tail)
let cf_inp = v(xdut.inp)
let cf_inn = v(xdut.inn)
let cf_pgate = v(xdut.pgate)
let cf_pcas = v(xdut.pcas)
let cf_iout = v(xdut.iout)
let cf_r2b = v(xdut.r2b)
let cf_vtap = v(xdut.vtap)
let cf_vptat = v(vptat)
let cf_sw1_gate = v(xdut.xtrim.selb0)
let cf_sw1_near = v(xdut.xtrim.tap16)
let cf_sw1_far = v(xdut.xtrim.a8)
let cf_sw2_gate = v(xdut.xtrim.selb1)
let cf_sw2_near = v(xdut.xtrim.a8)
let cf_sw2_far = v(xdut.xtrim.b4)
let cf_sw3_gate = v(xdut.xtrim.selb2)
let cf_sw3_near = v(xdut.xtrim.b4)
let cf_sw3_far = v(xdut.xtrim.c2)
let cf_sw4_gate = v(xdut.xtrim.selb3)
let cf_sw4_near = v(xdut.xtrim.c2)
let cf_sw4_far = v(xdut.xtrim.d1)
let cf_sw5_gate = v(xdut.xtrim.sel4)
let cf_sw5_near = v(xdut.xtrim.d1)
let cf_sw5_far = v(xdut.vtap)
wrdata ripple_z_cf.txt cf_vdd cf_va cf_vb cf_qb cf_tail cf_inp cf_inn cf_pgate cf_pcas cf_iout cf_r2b cf_vtap cf_vptat cf_sw1_gate cf_sw1_near cf_sw1_far cf_sw2_gate cf_sw2_near cf_sw2_far cf_sw3_gate cf_sw3_near cf_sw3_far cf_sw4_gate cf_sw4_near cf_sw4_far cf_sw5_gate cf_sw5_near cf_sw5_far
.endc
.end
