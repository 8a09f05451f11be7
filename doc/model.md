# Model

The model computes VPTAT against temperature at a trim code from the sensor's own equations, together with its mismatch spread, its rectified ripple shift and its output noise. model/sensor.py holds the equations. model/bench.py is the `model` command bench of signoff/caution_therm.toml. At each corner it fits the model's parameters from block simulations and then holds the model against the whole sensor's own runs. No figure of the model is typed in. Every run simulates what it fits, through $SIGNOFF_HEADER and $SIGNOFF_NETLIST, so the drawn core enters as its extracted netlist.

## Equations

The loop holds VA on VB, so one mirror unit carries a current I given by

    I R1(T) = dVBE(I, T) + Vos,ota(T)
    dVBE = NF(T) VT ln 24 + rs(T) (3/4 - 1/32) I
    NF(T) = NF27 (1 + TNF dT + TNF2 dT^2)

where dT is the temperature less 27 C. Q1's branch runs three units through four npn13G2 and Q2's one unit through thirty-two, a density ratio of 24. The series term rs carries the junctions' series resistance and their self-heating, since both raise the VBE of Q1's more heavily loaded devices in proportion to the current. TNF2 carries the pair's Early term and any further bend of NF. The output branch of two units drops VPTAT on R2 and the string up to the selected tap:

    VPTAT = 2 I (R2(T) + code Rseg(T)) + Vos,buf(T)
    R(T) = R27 (1 + TC1 dT + TC2 dT^2)

The trim takes the code whose VPTAT at 27 C lies nearest S_nom x 300.15 K, as the function bench's search does, and the error is the function bench's figure (the residual 27 C offset removed, largest deviation from S_nom x T from -40 to 125 C).

## Parameters

Each corner's parameters come from three block decks in model/decks/, each a DC temperature sweep from -40 to 125 C in 5 K steps.

| Deck | Circuit | Parameters |
| --- | --- | --- |
| core_dc.sp | ptat_core (the extracted netlist) and trim_mux at the transistors' code, mirror and cascodes off, branch currents forced into INN, INP and IOUT, PTAT from 5 uA a unit at 27 C, and again at half that | NF27, TNF, TNF2 and rs from VA - QB at both currents; R1 from VB - QB, R2 from R2B, Rseg from IOUT - R2B over 31 segments |
| ota_offset.sp | loop_ota with its inputs at VA's level, BOTA at the unit current, CTRL held at a mirror unit's gate voltage | Vos,ota(T) as a cubic; the mirror unit's gm/ID against temperature |
| buffer_offset.sp | out_buffer with PTAT bias currents and VTAP = S_nom x T | Vos,buf(T) as a cubic |

In core_dc.sp the currents are forced, so the pair's delta-VBE, R1 and the string are read without the loop. The loop amplifier's deck closes a unity-gain loop of ideal sources from CTRL to INN, because with a gain of 100 the operating point search latched with INN far above the rail.

The bench runs benches/function.sp, the function row's own deck, on the whole sensor, reads its trim code and VPTAT sweep, fits the model at that code and prints model.max_error_c, the largest difference between the two sweeps over S_nom. No offset is removed and no second trim is made, so a gain error of the model shows in full. The fitted parameters are written to model_parameters.json in the run folder.

## Rectification

The rectified shift uses the paths of sizing/filters.py, which the bench imports. A node fed through R, with parasitic Cp to the rippling rail and Cgs to the quiet one, carries (Cp R w)^2 v^2 / ((1 + gm R)^2 + ((Cgs + Cp) R w)^2) of mean-square ripple, and a square-law device turns it into a mean current shift of |v|^2 / (2 Vov^2), a junction or a device in weak inversion into a mean voltage shift of |v|^2 / (4 n VT). The node ripple is taken from an ac run of the plain sensor (model/decks/plain_ac.sp, 3.0 V, 1 V of ac behind the 10 ohm feed) rather than from estimated capacitances. The paths are the junctions Q1 against Q2, the loop amplifier's input pair against TAIL, the mirror gates against VDD and the trim switch tree at VTAP (doc/filter_area.md gives each term). The ripple that PCAS carries reaches the sum through the ripple it couples onto VA and VB, which the ac run contains; the cascodes' own rectification only moves the mirror devices' drains and is not a term. The output buffer's path (under 0.02 C in doc/failures/ripple-attempts.md) is left out.

The transistors' figure is the ripple bench's deck (benches/ripple.sp) at 3.0 V and 100 MHz, read by benches/ripple_post.py, as the signed mean of its two half windows. model.rect_ratio is the model's shift over the transistors'.

## Mismatch

The spread uses the groups of the contributor table (doc/error_contributors.md) that carry most of the variance. Each group's sigma comes from the kit's mismatch coefficients, read from sg13g2_moshv_mismatch.lib (threshold 4.5 mV um and current factor 0.4 % um for sg13_hv_pmos, 7 mV um and 0.5 % um for sg13_hv_nmos), and the drawn gate area. A stack of series devices counts as one device of the stack's area.

| Group | Area | Enters the model as |
| --- | --- | --- |
| Q1, Q2 and output mirror units, 10u/8u each | 80 um^2 | relative unit current gm/ID(T) dVth + dbeta, from the ota deck's mirror unit; Q1 against Q2 adds NF VT ln of the ratio to delta-VBE, the output branch against Q2 scales VPTAT |
| loop amplifier input pair, load and folding sinks | 2400, 16 and 960 um^2 a device | one input offset: each group's threshold sigma times its gm over the pair's, and its current factor sigma times I over the pair's gm, added as powers, times sqrt 2 |
| output buffer input pair and mirror | 27 and 400 um^2 a device | one offset on VPTAT, the same way |

The npn13G2 area spread and the resistor mismatch are ratio errors constant in temperature, which the trim removes (each under 0.01 C in the contributor table). The loop amplifier's load cascodes (0.146 C at fast in the contributor table's first core) and the remaining groups are left out. Each draw is trimmed at 27 C as the function bench does it.

## Noise

sensor.noise_c adds the contributors' noise, each integrated from 1 Hz to 10 kHz, as powers and divides by S_nom. benches/blocks/noise_contributors.py uses it for its block table (doc/noise.md). The noise row itself is the .noise bench.

## Results

The model bench in clean-clone run 6 (`.ci/run`, commit e76ee9c, 2026-12-26), extracted core, the other blocks schematic. Single runs with `signoff sim signoff/caution_therm.toml model --corner C --samples 0` gave the same figures.

| Figure | tt | slow | fast |
| --- | --- | --- | --- |
| transistors' trim code | 16 | 17 | 16 |
| NF27 | 1.0233 | 1.0233 | 1.0232 |
| TNF (1/K) | 1.681e-4 | 1.682e-4 | 1.680e-4 |
| R1 at 27 C (kohm) | 16.54 | 18.22 | 14.86 |
| Vos,ota at 27 C (uV) | -3.95 | -4.19 | -4.08 |
| Vos,buf at 27 C (mV) | -0.0166 | -0.0176 | -0.0156 |
| offset sigma, loop amplifier (mV) | 0.299 | 0.295 | 0.303 |
| offset sigma, buffer (mV) | 1.284 | 1.284 | 1.284 |
| model.max_error_c, model against transistors (C) | 0.0157 | 0.0133 | 0.0108 |
| rectified shift, plain sensor, 3.0 V, 100 MHz, model (C) | +0.0583 | -0.139 | +0.500 |
| the same, transistors (C) | +0.0357 | -0.170 | +0.483 |
| model.rect_ratio | 1.64 | 0.820 | 1.03 |

The model_agreement row (at most 0.3 C) holds with a margin of twenty at every corner. The fitted NF27 and TNF sit close to the kit's nf = 1.018 and tnf = 1.5e-4, because they also carry the Early term and the self-heating at the drawn core's currents.

The rectification ratio lies inside the stretch row's factor of two at every corner, but at tt the model's +0.058 C is the sum of -0.178 C from the junctions and +0.238 C from the trim switch tree, so a small error in either term moves the ratio a long way. At slow the junction path leads (-0.279 C against +0.141 C) and at fast the tree (+0.617 C against -0.116 C).

The second planted circuit fault (tests/faults/buffer_pair_length.patch, the buffer's VTAP input device at half length) moves the model's buffer offset. On a patched copy the same bench at tt gave Vos,buf = -68.5 mV at 27 C, trim code 29, and model.max_error_c = 0.087 C, so the model follows the fault, while the function row fails (4.05 C at tt).

## Records

`make model-yield` draws 1000 mismatch samples (seed 1) at each corner from the model bench's fits of the last sign-off run. The table below was made with `make model-yield` in run 6's clone (model, on the extracted core's fits):

| Corner | Nominal error (C) | Sigma at 125 C (C) | Mean (C) | 99th percentile (C) | Worst (C) | Within 2.0 C |
| --- | --- | --- | --- | --- | --- | --- |
| tt | 0.100 | 0.505 | 0.439 | 1.422 | 1.513 | 100.0% |
| slow | 0.092 | 0.489 | 0.399 | 1.278 | 1.437 | 100.0% |
| fast | 0.585 | 0.507 | 0.551 | 1.559 | 1.949 | 100.0% |

The error row's 30 samples of the same run (extracted core) give a sigma at 125 C of 0.508, 0.509 and 0.495 C and a worst error of 1.27, 0.999 and 1.32 C at tt, slow and fast, against the model's 0.505, 0.489 and 0.507 C. The model's sigma lies within 4 % of the samples' at every corner. Every one of the 3000 draws meets the 2.0 C row, and the worst, 1.95 C at fast, sits just inside it.

`make model-ripple` puts the model's shift from 1 MHz to 1 GHz at three points a decade, for both sensors at every corner and at 3.0 and 3.5 V, beside the ripple bench's points of the last sign-off run, and writes build/model/ripple_sweep.csv for the datasheet's plot. Its ac runs (benches/blocks/ripple_ac.sp) simulate the schematic core. Against run 6's transistor points (extracted core) at 3.0 V, from `make model-ripple` in its clone:

| Corner | Frequency | Filtered, model (C) | Filtered, transistors (C) | Plain, model (C) | Plain, transistors (C) |
| --- | --- | --- | --- | --- | --- |
| tt | 100 MHz | -0.031 | -0.041 | +0.059 | +0.036 |
| tt | 1 GHz | -0.137 | -0.187 | -4.91 | -4.94 |
| slow | 100 MHz | -0.044 | -0.057 | -0.139 | -0.170 |
| slow | 1 GHz | -0.161 | -0.223 | -6.89 | -6.86 |
| fast | 100 MHz | -0.059 | -0.071 | +0.500 | +0.483 |
| fast | 1 GHz | -0.105 | -0.162 | -2.85 | -2.91 |

The plain sensor's model follows the transistors within 2 % at 1 GHz. The filtered sensor's model reads 25 to 35 % low at 1 GHz, because its node ripple comes from the schematic core, while the drawn core couples more supply ripple onto VA through its wiring (doc/failures/extracted-ripple-coupling.md). Between 100 MHz and 500 MHz the plain sensor's shift changes sign at tt and fast, where the tree's path and the junctions' cancel.
