.subckt startup VDD VSS EN ENB PGATE PCAS

* enable input, pulled down so a floating pin is off
xrpd EN VSS VSS rhigh w=0.5u l=400u
* 1.3 mohm at 27 c, so a pin driven high gives 2.5 ua to it at 3.3 v
xmeip ENI EN VDD VDD sg13_hv_pmos w=0.3u l=6u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmein ENI EN VSS VSS sg13_hv_nmos w=0.3u l=12u as=0.102p ad=0.102p ps=1.28u pd=1.28u
* narrow and long for a small crowbar current at vih and vil, with little gate area on eni
xceni ENI VDD cap_cmim w=5u l=5u
* holds eni at vdd while the supply ramps, so the sensor stays off until the input stage drives;
* without it eni sat half-way in the ramp with en low at slow and the run stopped on the npn13G2
xmerp ENR ENI VDD VDD sg13_hv_pmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmern ENR ENI VSS VSS sg13_hv_nmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmenp ENB ENR VDD VDD sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmenn ENB ENR VSS VSS sg13_hv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* power-down switches
xmpoff PGATE ENR VDD VDD sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* pgate to vdd with en low, so every mirror unit is off
xmxoff KICK ENB VSS VSS sg13_hv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
* holds the injectors off with en low

* weak reference, two long diodes from the switch to vss
xmref NREF ENB VDD VDD sg13_hv_pmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
* cuts the reference with en low
xmrd1 NRD NRD NREF VDD sg13_hv_pmos w=0.3u l=10u as=0.1p ad=0.1p ps=1.28u pd=1.28u
xmrd2 VSS VSS NRD VDD sg13_hv_pmos w=0.3u l=10u as=0.1p ad=0.1p ps=1.28u pd=1.28u
* two diodes share the rail, so neither sees more than about vdd/2 across its gate
xmro1 NRO NRD NREF VDD sg13_hv_pmos w=0.3u l=10u as=0.1p ad=0.1p ps=1.28u pd=1.28u
xmro2 KICK VSS NRO VDD sg13_hv_pmos w=0.3u l=10u as=0.1p ad=0.1p ps=1.28u pd=1.28u
* copy of the diode pair, so kick gets a current that holds up to about 0.7 v

* detector, a tenth of a mirror unit under the pcas cascode
xmsa NSENSE PGATE VDD VDD sg13_hv_pmos w=1u l=8u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* a tenth of the 10u/8u unit, so the injector holds the core near half its current until the loop takes over
xmsb DET PCAS NSENSE VDD sg13_hv_pmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* cascoded by pcas, so a core with its cascodes off reads as dead
xmdet DET DET VSS VSS sg13_hv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmkill KICK DET VSS VSS sg13_hv_nmos w=3u l=4u as=1.02p ad=1.02p ps=6.68u pd=6.68u
* 3:2 with the detector diode: at 1:1 the injector stayed half on at ff, -40 c and 3.6 v, where the
* reference is high and the core current low; at 2:1 it let go so early that the en restart at slow
* overshot and had not settled 10 us after the edge

* injectors, each two devices stacked
xmi1a PGATE KICK NI1 VSS sg13_hv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmi1b NI1 KICK VSS VSS sg13_hv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmi2a PCAS KICK NI2 VSS sg13_hv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmi2b NI2 KICK VSS VSS sg13_hv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* current limit, pulls pcas up once the core runs at two to seven times its current
* it acts on pcas because a leak into pgate becomes an offset of the loop amplifier, 3 mv at vptat from 4 na at fast
xmlr OC NRD NREF VDD sg13_hv_pmos w=2.4u l=10u as=0.82p ad=0.82p ps=5.48u pd=5.48u
* eight reference units, so the limit stays above twice the core current from 3.0 to 3.6 v at every corner
xmls NLS DET VSS VSS sg13_hv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmlc OC NRD NLS VSS sg13_hv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* cascode on the mid-rail reference node, so the sink never holds the rail alone
xmld OC OC VDD VDD sg13_hv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmlp PCAS OC VDD VDD sg13_hv_pmos w=20u l=1u as=6.8p ad=6.8p ps=40.68u pd=40.68u
* ten times the excess current into pcas, so the cascodes pinch off against the bias sink on bota

xwkick KICK VSS cparasitic c=5f
.ends startup
