# Contributor deck: a sweep from a transient operating point

**Seen in:** the first version of the contributor deck (benches/blocks/error_contributors.py, schematic), tt, seed 17, every device's mismatch on, code 16. Its two DC sweeps started at 27 C. The operating point of the upward sweep failed gmin and source stepping and fell back to the transient one, and the sweep then read 1.513798 V at 125 C, 6.1 mV (1.6 C) below the same seed started at 20 C. The downward sweep, whose operating point converged by gmin stepping, read 0.6997 V at -40 C against 0.8832 V from a start at 33.7 C. The sum of the eleven group runs of that seed, none of which fell back, gave 1.68 C at 125 C against 0.08 C for the run itself.

**Cause:** not found. At 27 C both runs agree within 15 uV, and the sweeps that followed are DC solutions, so the sensor appears to have a second DC state at this seed that meets the normal one near 27 C and departs from it towards both ends of the range. The function bench's own sweep starts cold at -40 C and reads 1.188155 V at 27 C and code 25, which matches the normal state.

**Fix:** a run is accepted only when neither sweep fell back and both read the same VPTAT at 27 C within 0.2 mV. Both sweeps start at 27 C, and a run that fails is repeated with the starts one, two and three steps further out. Seed 17 started at 20 C converges without the fallback and reads 1.519900 V at 125 C, in line with the sum of its groups. Starting every run at 20 C and 33.7 C instead was tried at tt and was worse, because 23 of 540 runs then read two values at 27 C up to 60 mV apart, and 16 runs fell back, while the starts at 27 C fell back once in 960 runs. The second state itself is not diagnosed. The node voltages of both states of seed 17 at 125 C are the next step, and a start-up or function bench whose operating point falls back can meet the same state.

## Seed 17 on the present core

**Seen in:** `python3 benches/blocks/error_contributors.py --corners tt --sets all_on --rerun 17 --jobs 1` (tt, schematic core with the npn13G2 self-heating, every device's mismatch on, code 16). The script's deck now carries the function bench's nodesets. Both sweeps started at 27 C, neither fell back to a transient operating point, and both read 1.211170 V at 27 C (1.605319 V at 125 C, 0.942314 V at -40 C), so the script found one state. The report step then stopped because the other sets had not been run, which is expected for a single set.

Copies of that deck, run by hand outside the project with the script's models and cells, looked for a second state. Each copy ran the script's start pairs of 0 to 3 steps (27/27, 20/33.7, 13/40.4 and 6/47.1 C), once with the nodesets and once without them, and wrote every node of both sweeps:

| Copy | Start steps | Transient fallback | VPTAT at 27 C, upward / downward sweep (V) | VPTAT at 125 C (V) |
| --- | --- | --- | --- | --- |
| with nodesets | 0 to 3 | none | 1.211170 / 1.211170 | 1.605319 |
| no nodeset | 0 | yes | 1.211173 / 2.406302 (state A) | 1.594546 |
| no nodeset | 1 | yes | 1.205109 / 1.131073 (state B) | 1.600633 |
| no nodeset | 2 | yes | 1.204297 / 1.124773 (state C) | 1.598248 |
| no nodeset | 3 | none | 1.211170 / 1.211170 | 1.605319 |
| no nodeset, selft=0 on all 36 npn13G2 | 0 to 3 | none | 1.211701 / 1.211701 | 1.605898 |

Node voltages at 27 C in the downward sweeps (V):

| Net | Normal | State A | State B | State C |
| --- | --- | --- | --- | --- |
| VA | 0.7008 | 0.7178 | 0.6994 | 0.6992 |
| VB | 0.7006 | 0.7176 | 0.6992 | 0.6990 |
| INP | 0.7006 | 0.7176 | 0.6992 | 0.6990 |
| INN | 0.7008 | 0.7178 | 0.6994 | 0.6992 |
| QB | 0.6161 | 0.5491 | 0.6204 | 0.6206 |
| PGATE, CTRL | 2.0878 | 1.8546 | 2.1069 | 2.1084 |
| PCAS | 1.2939 | 0.7013 | 1.3411 | 1.3449 |
| BOTA | 1.1924 | 1.4280 | 1.1728 | 1.1712 |
| TAIL | 1.3786 | 1.4392 | 1.3733 | 1.3728 |
| IOUT | 1.2926 | 2.5697 | 1.2070 | 1.2002 |
| R2B | 1.1206 | 2.2279 | 1.0464 | 1.0406 |
| VTAP | 1.2096 | 2.4047 | 1.1295 | 1.1232 |
| VPTAT | 1.2112 | 2.4063 | 1.1311 | 1.1248 |
| IBIAS | 0.9233 | 1.0574 | 0.9119 | 0.9110 |
| BBUF1 | 0.6934 | 0.7606 | 0.6876 | 0.6871 |
| BBUF2 | 1.2199 | 2.4134 | 1.1405 | 1.1342 |
| KICK | 0.0241 | 0.0143 | 0.0255 | 0.0257 |
| ENB | 0.0000 | 0.0000 | 0.0000 | 0.0000 |

Every other named node of the mirror, the loop amplifier, the buffer and the trim string moves with these. The npn13G2 currents of one device of Q1 (xq1_1) and one of Q2 (xq2_1), saved in the same copies, are not those of a diode-connected transistor at 27 C:

| State | Q1 Ic / Ib / Is | Q2 Ic / Ib / Is | Q2 VBE | Q1 and Q2 temperature rise over dissipation |
| --- | --- | --- | --- | --- |
| normal | 3.57 uA / 4.9 nA / not saved | 152 nA / 0.25 nA / not saved | 0.616 V | 12.1 and 11.7 K/mW |
| A | 6.74 uA / 245 nA / not saved | 11.9 nA / 182 nA / 109 nA | 0.549 V | 4.5 and 4.3 K/mW |
| B | 3.39 uA / -32 nA / -21 nA | 178 nA / -22 nA / -14 nA | 0.620 V | 12.0 and 7.1 K/mW |

In state A, Q2 carries 15 times more base than collector current at a VBE 67 mV below the normal one, with 109 nA a device into the substrate. In state B both base currents are negative. In both, the thermal node's rise no longer follows the device's dissipation through one thermal resistance. Every run with the self-heating printed the model's warning "The temperature limiting function received NaN", and the three copies that fell back had failed gmin and source stepping first. With selft=0 the same copies found no fallback and one state at every start.

A power-up copy of the same seed (supply, EN and TRIM4 ramped from 0 V in 10 us, run to 60 us, no nodeset, no transient fallback) settled to 1.211171 V with VA - VB 0.21 mV, the normal state.

**Cause:** found for the present core, not for the first landing's. On the present core the other states of seed 17 come from the npn13G2 self-heating network: they are reached only through a transient fallback after the model's temperature limiting function returned NaN, they vanish with selft=0, and their junction currents are not physical. They are numerical states of the model, not of the circuit. The first landing's second state, which this note first described, was seen with selft=0 on a core that no longer exists, and it was not reproduced.

**Fix:** none in the design. The function bench keeps its nodesets. The startup_mismatch row powers up 30 samples at each corner from zero with no nodeset (doc/startup.md), and none of them showed another state. States B and C lie inside the state check's VPTAT range at 27 C, so that check alone would not flag them.
