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
| XMNQ, XMPQ PCAS branch | 1.5u/10u, 1u/20u | PCAS about 2.0 V below VDD at tt and 1.77 V at slow, so the 10u/8u core mirror units keep 0.6 V or more from source to drain |
| XMEN | 1u/0.5u | power-down of BOTA |

Every device carries the kit's mismatch (mm_ok is left at its default). The NCAS diode was a stack of four 1u/10u devices, which put F1 and F2 at 0.68 V at 27 C. At the fast corner the operating point then found a second state with about ten times the core current, in which NCAS rose to 3.1 V and drove the input pair into triode.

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

The loop figures are for the present core (Q1's branch at three 10u/8u units, CF cap_cmim 30u x 30u, CQ 18u x 18u, CTAIL 1 pF in ptat_core) from the sign-off of `.ci/run` on a clean clone (`signoff run signoff/caution_therm.toml`, schematic, 2026-12-25). The block figures above were measured on the first landing's netlist, whose amplifier differs only in the PCAS diode (2u/10u then, 1u/20u now). With the first CF of 20u x 20u and the first core the loop gave 48.7 deg at tt and 48.8 deg at slow (doc/failures/loop_phase_margin.md). A 1 pF tail capacitor in the amplifier and a larger CQ were tried against 1 GHz ripple on the first core and taken out again (doc/failures/ripple-attempts.md, attempt 1); the tail capacitor now sits in ptat_core as CTAIL. The offset is 0.278 mV sigma against the plan's 0.2 mV, which was set for a delta-VBE of kT/q ln 8; with ln 24 it costs about 0.33 C at 125 C, within the 0.36 C that the error budget gives it (design review finding 2). With mismatch on every device, the earlier OTA (mirror 4u/7u) gave 0.238 mV over the same 30 seeds, so the input pair and sinks need more area or the sinks less gm.

## Input filter pole

At tt RFI is 2.62 kOhm, R1 16.5 kOhm with the present core (10.97 kOhm before) and CFI 0.218 pF. The input device's gate-source capacitance is 2.42 pF, but its well is TAIL, so the gate-bulk part also returns to TAIL and the gate's whole capacitance is 5.19 pF. With the plan's formula, 1/(2 pi (RFI + R1)(CFI + Cgs)), the pole is 3.15 MHz counting Cgs alone and about 1.5 MHz counting the whole gate (estimates from these values), 10.2 and 5.0 times the 308 kHz crossover at tt. Measured in the loop (benches/blocks/input_filter_pole.sp, schematic core) the pole is 1.36 MHz, 4.5 times the 302 kHz crossover at tt and 4.6 times at slow; three attempts on the input pair are recorded in doc/failures/input-filter-pole.md.
