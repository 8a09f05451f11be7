# loop_ota

loop_ota is the core loop amplifier. It compares VB (INP) with VA (INN) and drives CTRL, which sets the mirror gate PGATE through RF. A high CTRL turns the mirror down. The amplifier is a folded cascode with a PMOS input pair in its own n-well on TAIL, NMOS folding sinks, NMOS cascodes and a cascoded PMOS mirror load. It biases itself from one core mirror unit on BOTA and also makes PCAS for the core cascodes.

TAIL is a port because the input filter capacitors CFI in ptat_core return to it.

## Ports

| Pin | Direction | Description |
| --- | --- | --- |
| VDD, VSS | supply | 3.0 to 3.6 V |
| INP | input | VB through RFI |
| INN | input | VA through RFI |
| TAIL | analog | common source and well of the input pair |
| CTRL | output | mirror control, about VDD - 0.92 V |
| PCAS | output | gate of the core PMOS cascodes |
| BOTA | input | one PTAT mirror unit (about 5 uA at 27 C) into the bias diode |
| ENB | input | high holds BOTA at VSS |

## Devices

Every stack of equal devices in series counts as one device of the summed length.

| Devices | Size | Reason |
| --- | --- | --- |
| XM1, XM2 input pair | 240u/10u, 24 fingers | 2400 um^2 each for a low threshold mismatch |
| XMT1, XMT2 tail | 27u/10u, two in series | about 3.3 uA, keeps the pair's gm near 27 uS for offset |
| XMS1_x, XMS2_x sinks | 12u/10u, eight in series | low gm against the pair's, replica of the BOTA diode |
| XMC1, XMC2 NMOS cascodes | 20u/1u | low gate-source voltage, sources F1 and F2 near 0.4 V |
| XMPC1, XMPC2 PMOS cascodes | 10u/1u | on PBIAS, keep the mirror drains equal |
| XML1_x, XML2_x mirror | 2u/4u, two in series | small gate area for the mirror pole and low gm for offset |
| XMB1..8 bias diode | 22u/10u, eight in series | takes BOTA, sets the sinks |
| XMNP, XMPB PBIAS branch | 1.5u/10u, 5u/10u | about 1.2 uA, gate of the tail and PMOS cascodes |
| XMNS, XMND1..2 NCAS branch | 6.6u/10u, 1.5u/10u two in series | low diode overdrive, so F1 and F2 stay clear of the input pair at every current |
| XMNQ1, XMNQ2 PCAS sink | 1.5u/10u, two in series | 0.24 of the BOTA unit at every corner, about 1.2 uA at tt |
| XMPQT, XMPQB PCAS diode | 2u/22u over 2.4u/1u | composite diode whose drop follows the core units (see PCAS bias) |
| XMEN | 1u/0.5u | power-down of BOTA |

Every device carries the kit's mismatch (mm_ok is left at its default). The NCAS diode was a stack of four 1u/10u devices, which put F1 and F2 at 0.68 V at 27 C. At the fast corner the operating point then found a second state with about ten times the core current, in which NCAS rose to 3.1 V and drove the input pair into triode.

## PCAS bias

PCAS drives the gates of the eleven core cascodes and of the start-up detector's cascode. It comes from a composite diode, XMPQT (2u/22u) from VDD in series with XMPQB (2.4u/1u), both gates on PCAS, fed by the sink XMNQ1 and XMNQ2 from BOTA. The sink is 0.273 of the BOTA diode by size, but carries 0.236 to 0.246 of a unit in the whole sensor at all three corners from -40 to 125 C (operating points of the whole sensor, extracted core). XMPQB is the 10u/1u unit cascode scaled to that current. It runs at the core cascodes' current density with its source near theirs, so its gate-source voltage, body effect included, equals theirs, and every mirror device sees the source-drain voltage of XMPQT. XMPQT is in triode, and its drop grows with the units' overdrive, so the mirror's source-drain voltage follows its saturation voltage over process and temperature. The earlier 1u/20u diode ran in deep strong inversion, and its drop grew from 1.77 V at slow to 2.43 V at fast, which put the IOUT and BBUF2 cascodes in triode at fast, 125 C and 3.0 V (doc/failures/cascode-headroom.md).

The length of XMPQT shares the headroom between the mirror devices and the cascodes. The mirror devices have the least margin at -40 C, where a unit carries the least current (3.66 uA at slow). The cascodes have the least at 125 C and 3.0 V on IOUT and BBUF2, which sit 1.72 V above VSS at every corner. benches/blocks/pcas_bias.sp puts one unit under the composite diode at these points, with an ideal unit current of 3.6 to 7.5 uA and the sink at 0.24 of it:

| XMPQT | Mirror margin (V) | Cascode margin (V) |
| --- | --- | --- |
| 2u/18u | 0.124 | 0.286 |
| 2u/20u | 0.149 | 0.233 |
| 2u/22u | 0.173 | 0.183 |
| 2u/24u | 0.197 | 0.134 |

The figures are from `python3 benches/blocks/run.py benches/blocks/pcas_bias.sp --corner fast`. A margin is the source-drain voltage less the device's saturation voltage (vdss of the PSP model).

In the whole sensor the margin is judged by the cascode_margin bench, whose smallest cascode margin is the project row cascode_margin (at least 0.1 V). It sweeps the sensor from -40 to 125 C in 2.5 C steps at 3.0, 3.3 and 3.6 V and at codes 0 and 31, judges the margins at -40, -10, 20, 50, 80 and 125 C, reads each unit's internal node from the extracted core (the mirror straps carry the texts N1 to N11 for this) and takes the saturation voltages from a copy of a unit and of the detector in the testbench, on the sensor's own PGATE and PCAS. The smallest margins (`signoff sim signoff/caution_therm.toml cascode_margin --corner CORNER --samples 0`, extracted core) are:

| Corner | Cascode margin (V) | Where | Mirror margin (V) | Where |
| --- | --- | --- | --- | --- |
| tt | 0.231 | xm9b (BBUF2), 3.0 V, 125 C, code 31 | 0.180 | xmsa (detector), 3.0 V, -40 C, code 31 |
| slow | 0.269 | xm9b (BBUF2), 3.0 V, 125 C, code 31 | 0.171 | xmsa (detector), 3.0 V, -40 C, code 0 |
| fast | 0.185 | xm9b (BBUF2), 3.0 V, 125 C, code 31 | 0.190 | xm7a (BOTA), 3.0 V, -40 C, code 31 |

With the 1u/20u diode of the previous revision the same bench at fast gave -0.120 V for the cascodes (xm9b, 3.0 V, 125 C, code 31) and 0.373 V for the mirror devices.

With the composite diode the supply sensitivity and the low-frequency ripple at fast fell (`signoff sim signoff/caution_therm.toml dcpsr --corner CORNER --samples 0` and `signoff sim signoff/caution_therm.toml ripple --corner CORNER --samples 0 --at fripple=F --at vdd=3.0`, extracted core):

| Figure | 1u/20u diode | Composite diode |
| --- | --- | --- |
| supply sensitivity at fast (C per 100 mV) | 0.0316 | 0.00128 |
| supply sensitivity at tt and slow (C per 100 mV) | | 0.000475, 0.000515 |
| ripple shift at fast, 1 MHz, filtered (plain) (C) | 0.0372 (0.0358) | 0.0275 (0.0265) |
| ripple shift at fast, 100 MHz, filtered (plain) (C) | 0.0708 (0.483) | 0.0385 (0.389) |
| ripple shift at slow, 1 GHz, filtered (plain) (C) | 0.223 (6.86) | 0.232 (7.13) |

The 100 MHz and 1 GHz figures of the old diode are those of clean-clone run 6, and the others come from single runs. The fast 1 MHz shift at 3.0 V fell by only a quarter and is still nearly the same in both sensors, and at 3.5 V it is 0.0174 C with either diode (0.0174 C in run 6, 0.0174 C now), so a path other than the cascodes sets it. That path was not diagnosed. The slow 1 GHz shift rose by 0.009 C and leaves 0.018 C to the row's limit. XMPQT has about twice the old diode's gate area, so PCAS follows VDD more closely at high frequency, and PCAS couples onto VA in the drawn core; this is a likely cause that was not checked.

## Figures

The block figures come from benches/blocks/loop_ota_dc.sp and benches/blocks/ota_offset.py (30 seeds) at tt. The loop figures come from the loop_stability bench of signoff (schematic, no mismatch).

| Figure | Value | Run |
| --- | --- | --- |
| supply current with BOTA's 5 uA | 13.40 uA | loop_ota_dc, tt |
| DC gain | 69.3 dB | loop_ota_dc, tt |
| gm at 1 kHz | 27.2 uS | loop_ota_dc, tt |
| gm phase at 300 kHz, 1 MHz | -9.6, -30.7 deg | loop_ota_dc, tt |
| systematic offset | -0.081 mV | loop_ota_dc, tt |
| offset sigma (limit 0.2 mV) | 0.278 mV | ota_offset, tt, seeds 1 to 30 |
| offset mean, worst | 0.069 mV, 0.481 mV | ota_offset, tt, seeds 1 to 30 |
| loop phase margin, crossover | 62.62 deg, 308 kHz | loop_stability, tt |
| loop phase margin, crossover | 63.05 deg, 286 kHz | loop_stability, slow |
| loop phase margin, crossover | 62.93 deg, 312 kHz | loop_stability, fast |

The loop figures are for the present core (Q1's branch at three 10u/8u units, CF cap_cmim 30u x 30u, CQ 18u x 18u, CTAIL 1 pF in ptat_core) from the sign-off of `.ci/run` on a clean clone (`signoff run signoff/caution_therm.toml`, schematic, 2026-12-25). The block figures above were measured on the first landing's netlist, whose amplifier differs only in the PCAS branch (a 2u/10u diode then, the composite diode now). With the first CF of 20u x 20u and the first core the loop gave 48.7 deg at tt and 48.8 deg at slow (doc/failures/loop_phase_margin.md). A 1 pF tail capacitor in the amplifier and a larger CQ were tried against 1 GHz ripple on the first core and taken out again (doc/failures/ripple-attempts.md, attempt 1); the tail capacitor now sits in ptat_core as CTAIL. The offset is 0.278 mV sigma against the plan's 0.2 mV, which was set for a delta-VBE of kT/q ln 8; with ln 24 it costs about 0.33 C at 125 C, within the 0.36 C that the error budget gives it (design review finding 2). With mismatch on every device, the earlier OTA (mirror 4u/7u) gave 0.238 mV over the same 30 seeds, so the input pair and sinks need more area or the sinks less gm.

## Input filter pole

At tt RFI is 2.62 kOhm, R1 16.5 kOhm with the present core (10.97 kOhm before) and CFI 0.218 pF. The input device's gate-source capacitance is 2.42 pF, but its well is TAIL, so the gate-bulk part also returns to TAIL and the gate's whole capacitance is 5.19 pF. With the plan's formula, 1/(2 pi (RFI + R1)(CFI + Cgs)), the pole is 3.15 MHz counting Cgs alone and about 1.5 MHz counting the whole gate (estimates from these values), 10.2 and 5.0 times the 308 kHz crossover at tt. Measured in the loop (benches/blocks/input_filter_pole.sp, schematic core) the pole is 1.36 MHz, 4.5 times the 302 kHz crossover at tt and 4.6 times at slow; three attempts on the input pair are recorded in doc/failures/input-filter-pole.md.
