.subckt loop_ota VDD VSS INP INN TAIL CTRL PCAS BOTA ENB
* junctions: ng fingers of wf = w/ng give as=ad=(ng+1)/2*wf*0.34u and ps=pd=(ng+1)*(wf+0.34u)

* input pair, own well on TAIL
XM1 F1 INP TAIL TAIL sg13_hv_pmos w=240u l=10u ng=24 as=42.5p ad=42.5p ps=258.5u pd=258.5u  $ large area for offset
XM2 F2 INN TAIL TAIL sg13_hv_pmos w=240u l=10u ng=24 as=42.5p ad=42.5p ps=258.5u pd=258.5u  $ large area for offset

* tail source
XMT1 TAIL PBIAS tailmid1 VDD sg13_hv_pmos w=27u l=10u ng=3 as=6.12p ad=6.12p ps=37.36u pd=37.36u  $ two in series for the rail, 3.3 ua keeps the pair's gm high for offset
XMT2 tailmid1 PBIAS VDD VDD sg13_hv_pmos w=27u l=10u ng=3 as=6.12p ad=6.12p ps=37.36u pd=37.36u

* folding sinks
XMS1_1 F1 BOTA sinka1 VSS sg13_hv_nmos w=12u l=10u ng=2 as=3.06p ad=3.06p ps=19.02u pd=19.02u  $ long stack keeps gm low
XMS1_2 sinka1 BOTA sinka2 VSS sg13_hv_nmos w=12u l=10u ng=2 as=3.06p ad=3.06p ps=19.02u pd=19.02u
XMS1_3 sinka2 BOTA sinka3 VSS sg13_hv_nmos w=12u l=10u ng=2 as=3.06p ad=3.06p ps=19.02u pd=19.02u
XMS1_4 sinka3 BOTA sinka4 VSS sg13_hv_nmos w=12u l=10u ng=2 as=3.06p ad=3.06p ps=19.02u pd=19.02u
XMS1_5 sinka4 BOTA sinka5 VSS sg13_hv_nmos w=12u l=10u ng=2 as=3.06p ad=3.06p ps=19.02u pd=19.02u
XMS1_6 sinka5 BOTA sinka6 VSS sg13_hv_nmos w=12u l=10u ng=2 as=3.06p ad=3.06p ps=19.02u pd=19.02u
XMS1_7 sinka6 BOTA sinka7 VSS sg13_hv_nmos w=12u l=10u ng=2 as=3.06p ad=3.06p ps=19.02u pd=19.02u
XMS1_8 sinka7 BOTA VSS VSS sg13_hv_nmos w=12u l=10u ng=2 as=3.06p ad=3.06p ps=19.02u pd=19.02u
XMS2_1 F2 BOTA sinkb1 VSS sg13_hv_nmos w=12u l=10u ng=2 as=3.06p ad=3.06p ps=19.02u pd=19.02u  $ long stack keeps gm low
XMS2_2 sinkb1 BOTA sinkb2 VSS sg13_hv_nmos w=12u l=10u ng=2 as=3.06p ad=3.06p ps=19.02u pd=19.02u
XMS2_3 sinkb2 BOTA sinkb3 VSS sg13_hv_nmos w=12u l=10u ng=2 as=3.06p ad=3.06p ps=19.02u pd=19.02u
XMS2_4 sinkb3 BOTA sinkb4 VSS sg13_hv_nmos w=12u l=10u ng=2 as=3.06p ad=3.06p ps=19.02u pd=19.02u
XMS2_5 sinkb4 BOTA sinkb5 VSS sg13_hv_nmos w=12u l=10u ng=2 as=3.06p ad=3.06p ps=19.02u pd=19.02u
XMS2_6 sinkb5 BOTA sinkb6 VSS sg13_hv_nmos w=12u l=10u ng=2 as=3.06p ad=3.06p ps=19.02u pd=19.02u
XMS2_7 sinkb6 BOTA sinkb7 VSS sg13_hv_nmos w=12u l=10u ng=2 as=3.06p ad=3.06p ps=19.02u pd=19.02u
XMS2_8 sinkb7 BOTA VSS VSS sg13_hv_nmos w=12u l=10u ng=2 as=3.06p ad=3.06p ps=19.02u pd=19.02u

* nmos cascodes
XMC1 X1 NCAS F1 VSS sg13_hv_nmos w=20u l=1u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u
XMC2 CTRL NCAS F2 VSS sg13_hv_nmos w=20u l=1u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u

* cascoded pmos mirror load
XMPC1 X1 PBIAS Y1 VDD sg13_hv_pmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMPC2 CTRL PBIAS Y2 VDD sg13_hv_pmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XML1_1 Y1 X1 loada1 VDD sg13_hv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ small gate area for the mirror pole, low gm for offset
XML1_2 loada1 X1 VDD VDD sg13_hv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XML2_1 Y2 X1 loadb1 VDD sg13_hv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XML2_2 loadb1 X1 VDD VDD sg13_hv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* bias diode for BOTA
XMB1 BOTA BOTA biasmid1 VSS sg13_hv_nmos w=22u l=10u ng=2 as=5.61p ad=5.61p ps=34.02u pd=34.02u  $ sink replica
XMB2 biasmid1 BOTA biasmid2 VSS sg13_hv_nmos w=22u l=10u ng=2 as=5.61p ad=5.61p ps=34.02u pd=34.02u
XMB3 biasmid2 BOTA biasmid3 VSS sg13_hv_nmos w=22u l=10u ng=2 as=5.61p ad=5.61p ps=34.02u pd=34.02u
XMB4 biasmid3 BOTA biasmid4 VSS sg13_hv_nmos w=22u l=10u ng=2 as=5.61p ad=5.61p ps=34.02u pd=34.02u
XMB5 biasmid4 BOTA biasmid5 VSS sg13_hv_nmos w=22u l=10u ng=2 as=5.61p ad=5.61p ps=34.02u pd=34.02u
XMB6 biasmid5 BOTA biasmid6 VSS sg13_hv_nmos w=22u l=10u ng=2 as=5.61p ad=5.61p ps=34.02u pd=34.02u
XMB7 biasmid6 BOTA biasmid7 VSS sg13_hv_nmos w=22u l=10u ng=2 as=5.61p ad=5.61p ps=34.02u pd=34.02u
XMB8 biasmid7 BOTA VSS VSS sg13_hv_nmos w=22u l=10u ng=2 as=5.61p ad=5.61p ps=34.02u pd=34.02u

* pbias branch
XMNP1 PBIAS BOTA pbmid1 VSS sg13_hv_nmos w=1.5u l=10u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMNP2 pbmid1 BOTA VSS VSS sg13_hv_nmos w=1.5u l=10u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMPB PBIAS PBIAS VDD VDD sg13_hv_pmos w=5u l=10u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u

* ncas branch
XMNS1 NCAS PBIAS ncsmid1 VDD sg13_hv_pmos w=6.6u l=10u ng=1 as=2.244p ad=2.244p ps=13.88u pd=13.88u
XMNS2 ncsmid1 PBIAS VDD VDD sg13_hv_pmos w=6.6u l=10u ng=1 as=2.244p ad=2.244p ps=13.88u pd=13.88u
XMND1 NCAS NCAS ncdmid1 VSS sg13_hv_nmos w=1.5u l=10u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u  $ low overdrive keeps f1 and f2 near 0.4 v at any current
XMND2 ncdmid1 NCAS VSS VSS sg13_hv_nmos w=1.5u l=10u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u

* pcas branch
XMNQ1 PCAS BOTA pqmid1 VSS sg13_hv_nmos w=1.5u l=10u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u  $ 0.24 of the bota unit at every corner, about 1.2 ua at tt
XMNQ2 pqmid1 BOTA VSS VSS sg13_hv_nmos w=1.5u l=10u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMPQT pqtop PCAS VDD VDD sg13_hv_pmos w=2u l=22u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ triode top of a composite diode, its drop follows the mirror units' saturation voltage
XMPQB PCAS PCAS pqtop VDD sg13_hv_pmos w=2.4u l=1u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u  $ unit cascode scaled to the sink, so its vsg and body bias are the core cascodes' own

* power down
XMEN BOTA ENB VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* wire loads
XWTAIL TAIL VSS cparasitic c=20f
XWF1 F1 VSS cparasitic c=5f
XWF2 F2 VSS cparasitic c=5f
XWX1 X1 VSS cparasitic c=5f
XWCTRL CTRL VSS cparasitic c=10f
XWBOTA BOTA VSS cparasitic c=10f
XWPCAS PCAS VSS cparasitic c=10f
.ends loop_ota
