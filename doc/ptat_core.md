# ptat_core

ptat_core is the delta-VBE core. A cascoded sg13_hv PMOS mirror on PGATE and PCAS feeds Q1 (four npn13G2) from three units and Q2 (thirty-two npn13G2) through R1 from one unit, so Q1's current density is 24 times Q2's (three times the current on an eighth of the area), and the loop amplifier that holds VA equal to VB sets

    I_unit = NF (kT/q) ln 24 / R1

about 5 uA at 27 C. Every npn13G2 is diode connected, so its collector-emitter voltage equals its base-emitter voltage. Two mirror units source 2 I_unit through the trim string and R2 (IOUT), two feed the ADC (IBIAS), and one each bias the loop amplifier (BOTA) and the output buffer (BBUF1, BBUF2). The gain G = 2 (R2 + r_tap) / R1 takes its small negative temperature coefficient from the rsil part of R1, whose share centres the nominal error after the 27 C trim.

The filters against supply ripple sit in one block at the top of the netlist, which scripts/plain_core.py leaves out when it writes ptat_core_plain:

| Filter | Devices | Value | Purpose |
| --- | --- | --- | --- |
| RF, CF | xrf rhigh 0.5u/60u, xcf cap_cmim 30u x 30u | about 180 kohm, 1.35 pF to VDD | mirror gate filter from CTRL to PGATE; CF with the units' gates sets the loop's dominant pole |
| RFI, CFI | xrfia, xrfib rppd 2u/20u, xcfia, xcfib cap_cmim 12u x 12u | 2.6 kohm, 0.22 pF to TAIL | loop amplifier input filters |
| CTAIL | xctail cap_cmim 26u x 26u | 1 pF, TAIL to VSS | holds the supply ripple that the input pair's n-wells put on TAIL, which the pair's gate capacitance and RFI would hand to VA |
| CQ | xcqa, xcqb cap_cmim 18u x 18u | 0.49 pF, VA and VB to VSS | base-emitter capacitors of Q1 and Q2 |
| select rail | xrsel rhigh 0.5u/40u, xcsel cap_cmim 26u x 26u | about 130 kohm, 1 pF, pole near 1.2 MHz | feeds the trim_mux select drivers (VSEL), so the selected pass switches' gates carry no supply ripple for the switch tree to mix with the string's |

The diagnosis that placed CTAIL and the select rail is in doc/failures/ripple-attempts.md. The plain sensor ties its trim_mux VSEL to VDD.

## Ports

| Pin | Direction | Description |
| --- | --- | --- |
| VDD, VSS | supply | 3.0 to 3.6 V |
| CTRL | input | loop amplifier output, through RF to PGATE |
| PGATE | analog | mirror gate, also sensed and pulled by the start-up cell |
| PCAS | input | cascode gate, from loop_ota, pulled by the start-up cell |
| INP, INN | output | VB and VA through RFI, to the loop amplifier |
| TAIL | analog | the loop amplifier's input common source, return of CFI and CTAIL |
| IOUT | output | 2 I_unit into the top of the trim string |
| R2B | analog | bottom of the trim string, top of R2 |
| IBIAS | output | 2 I_unit to the ADC |
| BOTA, BBUF1, BBUF2 | output | one unit each, bias of loop_ota and out_buffer |
| VSEL | output | filtered rail for the trim_mux select drivers |

## Devices

| Devices | Size | Reason |
| --- | --- | --- |
| xm1a, xm10a, xm11a (Q1), xm2a (Q2), xm3a to xm9a | sg13_hv_pmos 10u/8u | same gate area as the first 20u/4u unit at a quarter of the W/L: half the gm/ID, so a threshold difference moves a unit's current half as much; PCAS from the composite diode in loop_ota keeps them and their cascodes clear of saturation (doc/loop_ota.md) |
| xm*b cascodes | sg13_hv_pmos 10u/1u | low gate-source voltage, on PCAS |
| xq1_1 to xq1_4, xq2_1 to xq2_32 | npn13G2 Nx=1 | 1:8 area ratio in the 6x6 common centroid; the model's self-heating stays on, as in the extracted core, because each of Q1's devices dissipates about 2.6 uW (3.75 uA at about 0.7 V), which the model's thermal resistance of about 11 K/mW turns into about 0.03 K |
| xr1a, xr1b, xr1d, xr1c | three rppd 2u/40u and rsil 1u/133.5u | R1 about 16.5 kohm at 27 C for 5 uA with ln 24; rsil is 5.7 % of R1 |
| xr2_1 to xr2_21 | rppd 2u/40u | R2, the same unit as R1 for ratio tracking |

## Figures

The loop, start-up and error figures of the whole sensor are in the README's results table. Operating points of the whole sensor at code 16 (schematic, an operating-point deck of the whole sensor in a scratch copy, not committed):

| Corner | VDD - PGATE (V) | VDD - PCAS (V) | VA (V) | QB (V) |
| --- | --- | --- | --- | --- |
| tt (3.3 V, 27 C) | 1.210 | 2.003 | 0.701 | 0.617 |
| slow (3.0 V, -40 C) | 1.195 | 1.771 | 0.783 | 0.719 |
| fast (3.6 V, 125 C) | 1.264 | 2.425 | 0.575 | 0.462 |

The VDD - PCAS column is that of the earlier 1u/20u PCAS diode.

Q2's base-emitter voltage at fast and tt lies below the 0.65 to 0.96 V that the npn13G2 model states as its range (signoff/pending, npn_vbe_range).
