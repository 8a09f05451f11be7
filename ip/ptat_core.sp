.subckt ptat_core VDD VSS CTRL PGATE PCAS INP INN TAIL IOUT R2B IBIAS BOTA BBUF1 BBUF2 VSEL

* mirror gate filter
xrf CTRL PGATE VSS rhigh w=0.5u l=60u
* rf: about 180 kohm, keeps ctrl-side parasitic ripple off pgate
xcf PGATE VDD cap_cmim w=30u l=30u
* cf: 1.35 pf to the mirror source, with the units' gates sets the loop's dominant pole for 60 degrees

* loop amplifier input filters
xrfia VA INN VSS rppd w=2u l=20u
xrfib VB INP VSS rppd w=2u l=20u
* rfi: about 2.6 kohm each, rppd tracks r1 over corners
xcfia INN TAIL cap_cmim w=12u l=12u
xcfib INP TAIL cap_cmim w=12u l=12u
* cfi: 0.22 pf each plus the input pair's own cgs
xctail TAIL VSS cap_cmim w=26u l=26u
* ctail: 1 pf, halves the supply ripple that the pair's n-wells put on tail and its gate capacitance hands to va

* base-emitter capacitors
xcqa VA VSS cap_cmim w=18u l=18u
xcqb VB VSS cap_cmim w=18u l=18u
* cq: 0.49 pf each, poles near 60 mhz with 1/gm of the junctions

* trim select rail
xrsel VSEL VDD VSS rhigh w=0.5u l=40u
xcsel VSEL VSS cap_cmim w=26u l=26u
* about 130 kohm and 1 pf, a pole near 1.2 mhz: the selected pass switches' gates then carry no
* supply ripple for the tree to mix with the string's; the drivers draw no static current

* mirror units: mirror 10u/8u, cascode 10u/1u
* the long mirror halves gm/id against 20u/4u of the same area, so a threshold difference moves a
* unit's current half as much, and the loop gain with ln 24 stays near its first value
xm1a N1 PGATE VDD VDD sg13_hv_pmos w=10u l=8u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xm1b VA PCAS N1 VDD sg13_hv_pmos w=10u l=1u as=3.4p ad=3.4p ps=20.68u pd=20.68u
* q1 branch, two more units: three times q2's current
xm10a N10 PGATE VDD VDD sg13_hv_pmos w=10u l=8u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xm10b VA PCAS N10 VDD sg13_hv_pmos w=10u l=1u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xm11a N11 PGATE VDD VDD sg13_hv_pmos w=10u l=8u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xm11b VA PCAS N11 VDD sg13_hv_pmos w=10u l=1u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xm2a N2 PGATE VDD VDD sg13_hv_pmos w=10u l=8u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xm2b VB PCAS N2 VDD sg13_hv_pmos w=10u l=1u as=3.4p ad=3.4p ps=20.68u pd=20.68u
* output branch, two units
xm3a N3 PGATE VDD VDD sg13_hv_pmos w=10u l=8u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xm3b IOUT PCAS N3 VDD sg13_hv_pmos w=10u l=1u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xm4a N4 PGATE VDD VDD sg13_hv_pmos w=10u l=8u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xm4b IOUT PCAS N4 VDD sg13_hv_pmos w=10u l=1u as=3.4p ad=3.4p ps=20.68u pd=20.68u
* adc bias, two units
xm5a N5 PGATE VDD VDD sg13_hv_pmos w=10u l=8u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xm5b IBIAS PCAS N5 VDD sg13_hv_pmos w=10u l=1u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xm6a N6 PGATE VDD VDD sg13_hv_pmos w=10u l=8u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xm6b IBIAS PCAS N6 VDD sg13_hv_pmos w=10u l=1u as=3.4p ad=3.4p ps=20.68u pd=20.68u
* block biases, one unit each
xm7a N7 PGATE VDD VDD sg13_hv_pmos w=10u l=8u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xm7b BOTA PCAS N7 VDD sg13_hv_pmos w=10u l=1u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xm8a N8 PGATE VDD VDD sg13_hv_pmos w=10u l=8u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xm8b BBUF1 PCAS N8 VDD sg13_hv_pmos w=10u l=1u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xm9a N9 PGATE VDD VDD sg13_hv_pmos w=10u l=8u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xm9b BBUF2 PCAS N9 VDD sg13_hv_pmos w=10u l=1u as=3.4p ad=3.4p ps=20.68u pd=20.68u

* q1, four devices at three units of current, so delta-vbe is kt/q ln 24
* self-heating on, as in the extracted core: q1's devices dissipate about 2.6 uw each, about 0.03 k with the model's rth
xq1_1 VA VA VSS VSS npn13G2 Nx=1
xq1_2 VA VA VSS VSS npn13G2 Nx=1
xq1_3 VA VA VSS VSS npn13G2 Nx=1
xq1_4 VA VA VSS VSS npn13G2 Nx=1

* q2, thirty-two devices, density ratio 8
xq2_1 QB QB VSS VSS npn13G2 Nx=1
xq2_2 QB QB VSS VSS npn13G2 Nx=1
xq2_3 QB QB VSS VSS npn13G2 Nx=1
xq2_4 QB QB VSS VSS npn13G2 Nx=1
xq2_5 QB QB VSS VSS npn13G2 Nx=1
xq2_6 QB QB VSS VSS npn13G2 Nx=1
xq2_7 QB QB VSS VSS npn13G2 Nx=1
xq2_8 QB QB VSS VSS npn13G2 Nx=1
xq2_9 QB QB VSS VSS npn13G2 Nx=1
xq2_10 QB QB VSS VSS npn13G2 Nx=1
xq2_11 QB QB VSS VSS npn13G2 Nx=1
xq2_12 QB QB VSS VSS npn13G2 Nx=1
xq2_13 QB QB VSS VSS npn13G2 Nx=1
xq2_14 QB QB VSS VSS npn13G2 Nx=1
xq2_15 QB QB VSS VSS npn13G2 Nx=1
xq2_16 QB QB VSS VSS npn13G2 Nx=1
xq2_17 QB QB VSS VSS npn13G2 Nx=1
xq2_18 QB QB VSS VSS npn13G2 Nx=1
xq2_19 QB QB VSS VSS npn13G2 Nx=1
xq2_20 QB QB VSS VSS npn13G2 Nx=1
xq2_21 QB QB VSS VSS npn13G2 Nx=1
xq2_22 QB QB VSS VSS npn13G2 Nx=1
xq2_23 QB QB VSS VSS npn13G2 Nx=1
xq2_24 QB QB VSS VSS npn13G2 Nx=1
xq2_25 QB QB VSS VSS npn13G2 Nx=1
xq2_26 QB QB VSS VSS npn13G2 Nx=1
xq2_27 QB QB VSS VSS npn13G2 Nx=1
xq2_28 QB QB VSS VSS npn13G2 Nx=1
xq2_29 QB QB VSS VSS npn13G2 Nx=1
xq2_30 QB QB VSS VSS npn13G2 Nx=1
xq2_31 QB QB VSS VSS npn13G2 Nx=1
xq2_32 QB QB VSS VSS npn13G2 Nx=1

* r1: three rppd units and an rsil part for the tc of g, 5.7 % of r1 to centre the slope error
xr1a VB R1M VSS rppd w=2u l=40u
xr1b R1M R1N VSS rppd w=2u l=40u
xr1d R1N R1S VSS rppd w=2u l=40u
xr1c R1S QB VSS rsil w=1u l=133.5u

* r2: twenty-one rppd units, same unit as r1
xr2_1 R2B R2_20 VSS rppd w=2u l=40u
xr2_2 R2_20 R2_19 VSS rppd w=2u l=40u
xr2_3 R2_19 R2_18 VSS rppd w=2u l=40u
xr2_4 R2_18 R2_17 VSS rppd w=2u l=40u
xr2_5 R2_17 R2_16 VSS rppd w=2u l=40u
xr2_6 R2_16 R2_15 VSS rppd w=2u l=40u
xr2_7 R2_15 R2_14 VSS rppd w=2u l=40u
xr2_8 R2_14 R2_13 VSS rppd w=2u l=40u
xr2_9 R2_13 R2_12 VSS rppd w=2u l=40u
xr2_10 R2_12 R2_11 VSS rppd w=2u l=40u
xr2_11 R2_11 R2_10 VSS rppd w=2u l=40u
xr2_12 R2_10 R2_9 VSS rppd w=2u l=40u
xr2_13 R2_9 R2_8 VSS rppd w=2u l=40u
xr2_14 R2_8 R2_7 VSS rppd w=2u l=40u
xr2_15 R2_7 R2_6 VSS rppd w=2u l=40u
xr2_16 R2_6 R2_5 VSS rppd w=2u l=40u
xr2_17 R2_5 R2_4 VSS rppd w=2u l=40u
xr2_18 R2_4 R2_3 VSS rppd w=2u l=40u
xr2_19 R2_3 R2_2 VSS rppd w=2u l=40u
xr2_20 R2_2 R2_1 VSS rppd w=2u l=40u
xr2_21 R2_1 VSS VSS rppd w=2u l=40u
.ends ptat_core
