.subckt trim_mux VDD VSS IOUT R2B VTAP TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 ENB VSEL

* string
xseg0 tap1 R2B VSS rppd w=2u l=3.91u  $ w as r1 and r2 units for tracking, l for 0.45 % of 120 kohm with heads
xseg1 tap2 tap1 VSS rppd w=2u l=3.91u
xseg2 tap3 tap2 VSS rppd w=2u l=3.91u
xseg3 tap4 tap3 VSS rppd w=2u l=3.91u
xseg4 tap5 tap4 VSS rppd w=2u l=3.91u
xseg5 tap6 tap5 VSS rppd w=2u l=3.91u
xseg6 tap7 tap6 VSS rppd w=2u l=3.91u
xseg7 tap8 tap7 VSS rppd w=2u l=3.91u
xseg8 tap9 tap8 VSS rppd w=2u l=3.91u
xseg9 tap10 tap9 VSS rppd w=2u l=3.91u
xseg10 tap11 tap10 VSS rppd w=2u l=3.91u
xseg11 tap12 tap11 VSS rppd w=2u l=3.91u
xseg12 tap13 tap12 VSS rppd w=2u l=3.91u
xseg13 tap14 tap13 VSS rppd w=2u l=3.91u
xseg14 tap15 tap14 VSS rppd w=2u l=3.91u
xseg15 tap16 tap15 VSS rppd w=2u l=3.91u
xseg16 tap17 tap16 VSS rppd w=2u l=3.91u
xseg17 tap18 tap17 VSS rppd w=2u l=3.91u
xseg18 tap19 tap18 VSS rppd w=2u l=3.91u
xseg19 tap20 tap19 VSS rppd w=2u l=3.91u
xseg20 tap21 tap20 VSS rppd w=2u l=3.91u
xseg21 tap22 tap21 VSS rppd w=2u l=3.91u
xseg22 tap23 tap22 VSS rppd w=2u l=3.91u
xseg23 tap24 tap23 VSS rppd w=2u l=3.91u
xseg24 tap25 tap24 VSS rppd w=2u l=3.91u
xseg25 tap26 tap25 VSS rppd w=2u l=3.91u
xseg26 tap27 tap26 VSS rppd w=2u l=3.91u
xseg27 tap28 tap27 VSS rppd w=2u l=3.91u
xseg28 tap29 tap28 VSS rppd w=2u l=3.91u
xseg29 tap30 tap29 VSS rppd w=2u l=3.91u
xseg30 IOUT tap30 VSS rppd w=2u l=3.91u

* trim inputs, pulled down so a floating pin reads 0
* narrow, long first inverters for a small crowbar current at vih and vil; they run from vdd rather
* than vsel, because that current through the 130 kohm of vsel would drop the rail
xrpd0 TRIM0 VSS VSS rhigh w=0.5u l=400u
xinp0 bitb0 TRIM0 VDD VDD sg13_hv_pmos w=0.3u l=6u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xinn0 bitb0 TRIM0 VSS VSS sg13_hv_nmos w=0.3u l=12u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xrsp0 bit0 bitb0 VDD VDD sg13_hv_pmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xrsn0 bit0 bitb0 VSS VSS sg13_hv_nmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xrpd1 TRIM1 VSS VSS rhigh w=0.5u l=400u
xinp1 bitb1 TRIM1 VDD VDD sg13_hv_pmos w=0.3u l=6u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xinn1 bitb1 TRIM1 VSS VSS sg13_hv_nmos w=0.3u l=12u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xrsp1 bit1 bitb1 VDD VDD sg13_hv_pmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xrsn1 bit1 bitb1 VSS VSS sg13_hv_nmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xrpd2 TRIM2 VSS VSS rhigh w=0.5u l=400u
xinp2 bitb2 TRIM2 VDD VDD sg13_hv_pmos w=0.3u l=6u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xinn2 bitb2 TRIM2 VSS VSS sg13_hv_nmos w=0.3u l=12u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xrsp2 bit2 bitb2 VDD VDD sg13_hv_pmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xrsn2 bit2 bitb2 VSS VSS sg13_hv_nmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xrpd3 TRIM3 VSS VSS rhigh w=0.5u l=400u
xinp3 bitb3 TRIM3 VDD VDD sg13_hv_pmos w=0.3u l=6u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xinn3 bitb3 TRIM3 VSS VSS sg13_hv_nmos w=0.3u l=12u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xrsp3 bit3 bitb3 VDD VDD sg13_hv_pmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xrsn3 bit3 bitb3 VSS VSS sg13_hv_nmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xrpd4 TRIM4 VSS VSS rhigh w=0.5u l=400u
xinp4 bitb4 TRIM4 VDD VDD sg13_hv_pmos w=0.3u l=6u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xinn4 bitb4 TRIM4 VSS VSS sg13_hv_nmos w=0.3u l=12u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xrsp4 bit4 bitb4 VDD VDD sg13_hv_pmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xrsn4 bit4 bitb4 VSS VSS sg13_hv_nmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* bit drivers, two nor gates a bit, pull-ups on the select rail vsel
* selb = nor(trim, enb) and sel = nor(selb, enb): with enb high every select line is low, so no
* pass switch holds vdd from gate to source while the string sits at vss with en low
* junctions: as=ad=w*0.34u, ps=pd=2*(w+0.34u), every device single finger
xinvp0 nora0 bit0 VSEL VSEL sg13_hv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ minimum drive for a few fF of gates
xinve0 selb0 ENB nora0 VSEL sg13_hv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ series enable device, the select lines are static so drive is not needed
xinvn0 selb0 bit0 VSS VSS sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xinvf0 selb0 ENB VSS VSS sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ pulls selb low with enb high
xbufp0 norb0 selb0 VSEL VSEL sg13_hv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xbufe0 sel0 ENB norb0 VSEL sg13_hv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xbufn0 sel0 selb0 VSS VSS sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xbuff0 sel0 ENB VSS VSS sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ pulls sel low with enb high
xinvp1 nora1 bit1 VSEL VSEL sg13_hv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xinve1 selb1 ENB nora1 VSEL sg13_hv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xinvn1 selb1 bit1 VSS VSS sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xinvf1 selb1 ENB VSS VSS sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xbufp1 norb1 selb1 VSEL VSEL sg13_hv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xbufe1 sel1 ENB norb1 VSEL sg13_hv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xbufn1 sel1 selb1 VSS VSS sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xbuff1 sel1 ENB VSS VSS sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xinvp2 nora2 bit2 VSEL VSEL sg13_hv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xinve2 selb2 ENB nora2 VSEL sg13_hv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xinvn2 selb2 bit2 VSS VSS sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xinvf2 selb2 ENB VSS VSS sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xbufp2 norb2 selb2 VSEL VSEL sg13_hv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xbufe2 sel2 ENB norb2 VSEL sg13_hv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xbufn2 sel2 selb2 VSS VSS sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xbuff2 sel2 ENB VSS VSS sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xinvp3 nora3 bit3 VSEL VSEL sg13_hv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xinve3 selb3 ENB nora3 VSEL sg13_hv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xinvn3 selb3 bit3 VSS VSS sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xinvf3 selb3 ENB VSS VSS sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xbufp3 norb3 selb3 VSEL VSEL sg13_hv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xbufe3 sel3 ENB norb3 VSEL sg13_hv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xbufn3 sel3 selb3 VSS VSS sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xbuff3 sel3 ENB VSS VSS sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xinvp4 nora4 bit4 VSEL VSEL sg13_hv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xinve4 selb4 ENB nora4 VSEL sg13_hv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xinvn4 selb4 bit4 VSS VSS sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xinvf4 selb4 ENB VSS VSS sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xbufp4 norb4 selb4 VSEL VSEL sg13_hv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xbufe4 sel4 ENB norb4 VSEL sg13_hv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xbufn4 sel4 selb4 VSS VSS sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xbuff4 sel4 ENB VSS VSS sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* selector tree, lsb at the leaves so that off leaf switches see one step
* bit 0
xsw0_0 a0 selb0 R2B VSS sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ no dc current, small for low leakage and gate load
xsw0_1 a0 sel0 tap1 VSS sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsw0_2 a1 selb0 tap2 VSS sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsw0_3 a1 sel0 tap3 VSS sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsw0_4 a2 selb0 tap4 VSS sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsw0_5 a2 sel0 tap5 VSS sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsw0_6 a3 selb0 tap6 VSS sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsw0_7 a3 sel0 tap7 VSS sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsw0_8 a4 selb0 tap8 VSS sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsw0_9 a4 sel0 tap9 VSS sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsw0_10 a5 selb0 tap10 VSS sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsw0_11 a5 sel0 tap11 VSS sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsw0_12 a6 selb0 tap12 VSS sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsw0_13 a6 sel0 tap13 VSS sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsw0_14 a7 selb0 tap14 VSS sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsw0_15 a7 sel0 tap15 VSS sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsw0_16 a8 selb0 tap16 VSS sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsw0_17 a8 sel0 tap17 VSS sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsw0_18 a9 selb0 tap18 VSS sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsw0_19 a9 sel0 tap19 VSS sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsw0_20 a10 selb0 tap20 VSS sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsw0_21 a10 sel0 tap21 VSS sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsw0_22 a11 selb0 tap22 VSS sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsw0_23 a11 sel0 tap23 VSS sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsw0_24 a12 selb0 tap24 VSS sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsw0_25 a12 sel0 tap25 VSS sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsw0_26 a13 selb0 tap26 VSS sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsw0_27 a13 sel0 tap27 VSS sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsw0_28 a14 selb0 tap28 VSS sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsw0_29 a14 sel0 tap29 VSS sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsw0_30 a15 selb0 tap30 VSS sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsw0_31 a15 sel0 IOUT VSS sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* bit 1
xsw1_0 b0 selb1 a0 VSS sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsw1_1 b0 sel1 a1 VSS sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsw1_2 b1 selb1 a2 VSS sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsw1_3 b1 sel1 a3 VSS sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsw1_4 b2 selb1 a4 VSS sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsw1_5 b2 sel1 a5 VSS sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsw1_6 b3 selb1 a6 VSS sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsw1_7 b3 sel1 a7 VSS sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsw1_8 b4 selb1 a8 VSS sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsw1_9 b4 sel1 a9 VSS sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsw1_10 b5 selb1 a10 VSS sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsw1_11 b5 sel1 a11 VSS sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsw1_12 b6 selb1 a12 VSS sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsw1_13 b6 sel1 a13 VSS sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsw1_14 b7 selb1 a14 VSS sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsw1_15 b7 sel1 a15 VSS sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* bit 2
xsw2_0 c0 selb2 b0 VSS sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsw2_1 c0 sel2 b1 VSS sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsw2_2 c1 selb2 b2 VSS sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsw2_3 c1 sel2 b3 VSS sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsw2_4 c2 selb2 b4 VSS sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsw2_5 c2 sel2 b5 VSS sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsw2_6 c3 selb2 b6 VSS sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsw2_7 c3 sel2 b7 VSS sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* bit 3
xsw3_0 d0 selb3 c0 VSS sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsw3_1 d0 sel3 c1 VSS sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsw3_2 d1 selb3 c2 VSS sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsw3_3 d1 sel3 c3 VSS sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* bit 4
xsw4_0 VTAP selb4 d0 VSS sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsw4_1 VTAP sel4 d1 VSS sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* wire loads
xwvtap VTAP VSS cparasitic c=10f
xwsel0 sel0 VSS cparasitic c=5f
xwselb0 selb0 VSS cparasitic c=5f
xwsel1 sel1 VSS cparasitic c=3f
xwselb1 selb1 VSS cparasitic c=3f
.ends trim_mux
