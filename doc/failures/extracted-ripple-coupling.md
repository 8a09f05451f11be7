# Ripple row missed on the first extracted core

## What was seen

The first drawing of ptat_core (commit 49ceab8) passed DRC and LVS, and clean-clone run 4 simulated its extracted netlist in every bench. The ripple row failed at 1 GHz at every corner, where the schematic had met it:

| Point | Schematic, run 3 (C) | Extracted, run 4 (C) |
| --- | --- | --- |
| slow, 3.0 V, 1 GHz | 0.144 | 0.384 |
| slow, 3.5 V, 1 GHz | 0.136 | 0.371 |
| tt, 3.0 V, 1 GHz | 0.125 | 0.325 |
| fast, 3.0 V, 1 GHz | 0.107 | 0.269 |
| slow, 3.0 V, 100 MHz | 0.0497 | 0.0923 |

The plain sensor, still a schematic, did not move.

## Cause

The slow, 3.0 V, 100 MHz deck of run 4 was rerun with groups of the extracted wiring capacitors taken out of the core's netlist (scratch copies of the run folder, KLU at -40 C as in the bench; the filtered shift, extracted otherwise):

| Capacitors removed | Removed (fF) | Shift (C) |
| --- | --- | --- |
| none | 0 | 0.0923 |
| all wiring | 1081 | 0.0361 |
| every coupling of VA and VB | 142 | 0.0339 |
| every coupling of PCAS | 54 | 0.0482 |
| VDD and PGATE to VA, VB, INN, INP, TAIL and QB | 14 | 0.0589 |
| every coupling of INN, INP and TAIL | 111 | 0.0856 |
| every coupling of QB | 102 | 0.0943 |

The junction net VA made the difference. In the mirror block the PCAS track ran beside the VA track over the whole row (6.1 fF from the block alone, 6.25 fF in the core), and PCAS follows the supply through 20 fF of its own to VDD. VA also took 3.4 fF from VDD and 1.2 fF from PGATE: VA's cascode drains faced the next unit's source 0.78 um away, and the supply and gate stubs of the lower blocks, 2 um wide, crossed the VA and VB tracks of the channel. With CQ at 0.49 pF these few femtofarads put supply ripple on Q1's base-emitter junction, which rectifies it.

## Mend

- The mirror's branch tracks run PCAS, BOTA, BBUF1, BBUF2, IBIAS, IOUT, VB, VA from the cascode gates down, so the junction nets lie farthest from PCAS.
- The unit pitch is 12.4 um in place of 11.4 um, 1.8 um from a cascode drain to the next source.
- The channel stubs are 0.8 um wide in place of the 2 um ports.

VA's couplings fell to 1.86 fF from PCAS, 2.52 fF from VDD and 0.68 fF from PGATE. With `signoff sim signoff/caution_therm.toml ripple --corner C --samples 0 --at fripple=F --at vdd=3.0` on the mended drawing (extracted):

| Point | Shift (C) |
| --- | --- |
| slow, 3.0 V, 1 GHz | 0.223 |
| tt, 3.0 V, 1 GHz | 0.187 |
| fast, 3.0 V, 1 GHz | 0.162 |
| slow, 3.0 V, 100 MHz | 0.0574 |

The same removal runs on the mended drawing at slow, 3.0 V, 100 MHz: taking out VDD and PGATE to VA (3.2 fF) gives 0.0394 C, PCAS to VA (1.9 fF) 0.0478 C, VDD and PGATE to VB (2.0 fF) 0.0600 C, and to INN, INP and TAIL (2.9 fF) 0.0536 C. The VB terms act against the VA terms, but each is a few hundredths of a degree at 100 MHz. What VA still takes from the supply is the largest part of the extracted core's excess over the schematic, and the row at slow and 1 GHz keeps about 10 % of its limit. In clean-clone run 5 (commit 51ec7f4) the whole row was met on the extracted core, worst 0.223 C at slow, 3.0 V, 1 GHz (README).
