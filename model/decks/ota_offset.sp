model loop amplifier: input offset against temperature at the junction level
.include corner.inc
.include model.inc

vdd vdd 0 {vdd}
bcm cm 0 v = va27 + va_slope*(temper-27)
venb enb 0 0
bbota vdd bota i = iunit*(temper+273.15)/300.15
cpcas pcas vdd 1p

* ctrl held at the mirror gate's level by ideal sources through inn, bench only; with a loop gain
* of 100 the operating point search latched with inn far above the rail, at unity it converges
xunit gate gate vdd vdd sg13_hv_pmos w=10u l=8u as=3.4p ad=3.4p ps=20.68u pd=20.68u
bunit gate 0 i = iunit*(temper+273.15)/300.15
eerror error 0 ctrl gate 1
ecommon inn cm error 0 1
xota vdd 0 cm inn tail ctrl pcas bota enb loop_ota

.control
set wr_singlescale
set wr_vecnames
option gmin=1e-15
save v(cm) v(inn) v(ctrl) @n.xunit.nsg13_hv_pmos[gm] @n.xunit.nsg13_hv_pmos[ids]
dc temp -40 125 5
wrdata ota.txt v(cm) v(inn) v(ctrl) @n.xunit.nsg13_hv_pmos[gm] @n.xunit.nsg13_hv_pmos[ids]

* devices of the offset estimate at 27 c
option temp=27
op
print @n.xota.xm1.nsg13_hv_pmos[gm] @n.xota.xm1.nsg13_hv_pmos[ids]
print @n.xota.xml1_1.nsg13_hv_pmos[gm] @n.xota.xml1_1.nsg13_hv_pmos[ids]
print @n.xota.xms1_1.nsg13_hv_nmos[gm] @n.xota.xms1_1.nsg13_hv_nmos[ids]
.endc
.end
