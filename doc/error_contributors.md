# Error contributors

The error row's spread is one slope error that pivots at the 27 C trim point. Over the 30 mismatch samples of the function bench, the errors at -40 C and 125 C are correlated at -1.00, so the spread at 125 C is the whole story. This page splits that spread into groups of devices. Each group is simulated with its own mismatch and every other device's mismatch switched off, over the same 30 seeds as the error row, and the group variances are compared with the run that has all mismatch on. All figures are from the schematic.

The table is for the first landing's core, with Q1 and Q2 each fed by one 20u/4u mirror unit (delta-VBE kT/q ln 8). The present core answers it: Q1's branch runs at three units of current (kT/q ln 24, which scales every term that enters as a delta-VBE error by ln 8 / ln 24 = 0.65), the mirror units are 10u/8u (half the gm/ID at the same gate area, so the Q1 and Q2 and output unit terms fall by about half again), and a larger rsil share of R1 centres the nominal error. The table was not run again on the present core. `make contributors` runs it on the committed netlists, about 840 runs. The present core's error figures are in the README's results table.

## Results

Sigma of the ideal-trim error at 125 C over seeds 1 to 30, code 16 (schematic):

| Group | Devices | tt (C) | fast (C) | Share at tt | Share at fast |
| --- | --- | --- | --- | --- | --- |
| Q1 and Q2 mirror units | xm1a, xm2a | 0.679 | 0.662 | 63.0 % | 62.6 % |
| loop amplifier mirror load | XML*, XMPC* | 0.329 | 0.323 | 14.8 % | 14.9 % |
| output, IBIAS and bias units | xm3a to xm9a | 0.245 | 0.239 | 8.2 % | 8.1 % |
| loop amplifier input pair | XM1, XM2 | 0.230 | 0.229 | 7.2 % | 7.5 % |
| loop amplifier folding sinks | XMS* | 0.198 | 0.199 | 5.4 % | 5.7 % |
| rest of the loop amplifier | tail, cascodes, bias | 0.119 | 0.110 | 1.9 % | 1.7 % |
| output buffer | out_buffer | 0.098 | 0.098 | 1.3 % | 1.4 % |
| R1, R2 and trim string | xr1*, xr2_*, xseg* | 0.010 | 0.010 | 0.0 % | 0.0 % |
| core cascodes | xm1b to xm9b | 0.003 | 0.003 | 0.0 % | 0.0 % |
| npn13G2 | xq1_*, xq2_* | 0.002 | 0.001 | 0.0 % | 0.0 % |
| start-up | startup | 0.001 | 0.002 | 0.0 % | 0.0 % |
| other | filters, trim switches, bench loads | 0.000 | 0.000 | 0.0 % | 0.0 % |
| root sum square | | 0.863 | 0.845 | 101.9 % | 102.0 % |
| all mismatch on | every device | 0.855 | 0.837 | 100 % | 100 % |
| all mismatch off | none | 0.000 | 0.000 | | |

Parts of two groups, run the same way at fast and kept out of the sum:

| Part | Devices | fast (C) |
| --- | --- | --- |
| output units | xm3a, xm4a | 0.239 |
| loop amplifier and buffer bias units | xm7a to xm9a | 0.000 |
| loop amplifier mirror devices | XML* | 0.287 |
| loop amplifier load cascodes | XMPC* | 0.146 |

The output units carry all of their group, so the IBIAS and bias units add nothing. The load cascodes matter because the mirror's diode is taken at the cascode drain (X1), so a cascode's threshold moves its unit's drain-source voltage.

The core cascodes, the npn13G2 array, R1, R2 and the trim string, the start-up cell and the remaining devices (filters, trim switches, bench loads) each give under 0.01 C. The npn13G2 area spread (10 % a device) and the resistor mismatch are ratio errors constant in temperature, which the slope trim removes exactly. What survives the trim is every error that acts as a voltage offset on delta-VBE or on VPTAT.

## Method

The deck is the function bench's circuit at code 16 with two DC sweeps, from 20 C up to 125 C and from 33.7 C down to -40 C in 7 K and 6.7 K steps, both passing 27 C one step after their start. The error is that of an exact, continuous gain trim at 27 C:

err(T) = VPTAT(T) x 300.15 K / VPTAT(27 C) - T (in K)

S_nom cancels, and the trim's 0.45 % steps add nothing. A mirror unit's threshold mismatch gives a current ratio error that falls with temperature, and the loop amplifier's and buffer's offsets are constant in temperature. In both cases the gain trim at 27 C turns the error into a slope error, which this metric keeps.

The kit switches a device's mismatch off with the instance parameter mm_ok=0. Its agauss and gauss calls then draw no random number, so every later device would receive another device's draw and the seed would become a different sample. The script therefore runs a copy of the kit's model files in build/contributors/models, in which each switched call still draws and multiplies its deviation by the switch. A run with all mismatch on reproduces the function bench's sample exactly (seed 12 at tt, which the bench trims to code 16, reads 1.189160 V at 27 C in both), and the run with all mismatch off has no spread.

The tables were made with `taskset -c 0,1,2 python3 benches/blocks/error_contributors.py --corners CORNER --sets ...` for tt and fast, 30 seeds, schematic. `make contributors` runs the same script over every group at both corners, about 18 x 30 runs a corner of 4 s each.

The summary is written to build/contributors/summary_CORNER.txt. Every run must print both sweeps with their full number of points and the same VPTAT at 27 C within 0.2 mV (doc/failures/contributors-fallback-state.md).

The runs behind the tables started both sweeps at 27 C. Every run printed its two 27 C readings in agreement and none fell back to the transient operating point, except tt seed 17 with all mismatch on, which is taken from a start at 20 C (doc/failures/contributors-fallback-state.md). The committed script starts at 27 C in the same way and repeats only such a run from further out, so it reproduces these figures (six repeated runs agree to the printed digit).

| Check | tt | fast |
| --- | --- | --- |
| largest difference, sum of the group errors against the all-on error of the same seed (C) | 0.085 | 0.085 |
| all-on sigma at -40 C (C), correlation with 125 C | 0.557, -0.999 | 0.546, -0.999 |
| function bench sigma at 125 C (C) against the ideal trim's | 0.822 against 0.855 | 0.771 against 0.837 |
| correlation of the function bench's error at 125 C with the ideal trim's, seed by seed | 0.987 | 0.988 |

The groups add up to the all-on run seed by seed, so the groups are independent and nothing is missing. The function bench's sigma is a little lower than the ideal trim's, because its trim code is chosen on the same 27 C reading and its steps add a spread that is partly correlated with the slope error.

## Function bench baseline

`taskset -c 0,1,2 signoff sim signoff/caution_therm.toml function --corner tt --samples 30`, and the same at fast, schematic. The row figure is the worst error_c of the 30 samples. Sigmas are taken from each sample's vptat.txt after the bench's own trim.

| Corner | Worst error_c (C) | Samples above 2 C | Sigma at 125 C (C) | Sigma at -40 C (C) | Correlation | Nominal error at 125 C (C) |
| --- | --- | --- | --- | --- | --- | --- |
| tt | 2.942 (sample 29) | 4 | 0.822 | 0.545 | -0.998 | 0.766 |
| fast | 2.929 (sample 29) | 5 | 0.771 | 0.513 | -0.998 | 0.762 |

Only tt sample 17 prints ngspice's transient operating point fallback. All seven operating points of its trim search fell back, and its final sweep did not. The same deck with a 60 us settling transient (`optran 1 1 1 20n 60u 0`, a copy in build/fallback) gives the same trim_code (25) and error_c (1.720709 C) as the 20 us one, and its VPTAT at 27 C after the trim (1.188155 V) is within half a step of the target. The fast corner has no fallback.

## Design levers

The Q1 and Q2 mirror units give 63 % of the variance, and the loop amplifier another 29 %, most of it from its mirror load rather than its input pair. Every large term is an error on delta-VBE: 0.679 C at 125 C is a 0.69 % slope error, about 0.38 mV on the 54 mV of delta-VBE at 27 C, and the loop amplifier's groups together (0.46 C) are about 0.26 mV, in line with its block-level offset sigma of 0.278 mV. The output units (0.245 C) act on the gain through R2 and the buffer (0.098 C) on VPTAT directly. The npn13G2 area spread and the resistor mismatch, which the plan's first budget feared most, are removed by the slope trim.

The variances below are the tt column, 0.745 C^2 in all (0.863 C):

| Change | Terms it scales | Sigma at 125 C (C) |
| --- | --- | --- |
| none | | 0.86 |
| Q1's branch at p = 2 times Q2's current, area ratio still 1:8, delta-VBE = kT/q ln 16 | mirror units and loop amplifier by (ln 8 / ln 16)^2 = 0.56 | 0.67 |
| the same, Q1's branch from two mirror units | Q1 and Q2 mirror units by a further 0.75 | 0.62 |
| every core mirror unit four times the area at the same W/L (40u/8u) | Q1, Q2 and output units by 0.25 | 0.60 |
| loop amplifier mirror devices (XML*) sixteen times the area | that part by 1/16 | 0.82 |
| all three | | 0.38 |

The first two rows cost one more mirror unit and about 5 uA at 27 C, with R1 raised by ln 16 / ln 8 for the same current. Larger core units add gate capacitance on PGATE, which moves the loop's dominant pole and lets CF shrink. The loop amplifier's mirror was kept small for its pole, so its area must be traded against the loop's phase margin. A lower gm/Id in the mirror units and in the loop amplifier's sinks and load reduces the same terms without area, within the headroom of the core and the folding nodes. None of these changes has been simulated. The nominal design adds 0.77 C at 125 C at tt on top of the random part, so the row's worst sample also needs the nominal slope and bow reduced.
