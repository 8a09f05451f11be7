# Input filter pole below eight times the loop crossover

**Seen:** the plan keeps the RFI/CFI pole at least eight times above the loop's crossover at tt. The estimate from RFI, R1, CFI and the input device's whole gate capacitance was about 1.5 MHz, 5.0 times the crossover (signoff/pending, input_filter_pole). The measured pole agrees with the estimate and falls short of the rule at both corners.

**Measurement:** benches/blocks/input_filter_pole.sp wires the leaves as in the loop_stability bench (schematic core, ip/ptat_core.sp), closes the loop at DC through the probe's voltage source and excites it at CTRL. Every mirror unit takes its gate from PGATE, so v(PGATE) stands for the unit current into VB. The deck prints the -3 dB frequency of v(INP)/v(PGATE) and of (v(INP) - v(INN))/v(PGATE), each normalized at 100 Hz, the -45 deg point of the difference, and the phase of both at 300 kHz. The difference is what the input pair amplifies, so its -3 dB point is the figure held against the crossover. Run it with `python3 benches/blocks/run.py benches/blocks/input_filter_pole.sp --corner tt` (or slow). The crossover and phase margin come from `signoff sim signoff/caution_therm.toml loop_stability --corner C --samples 0`, which simulates the extracted core.

The current into VB sees RFI plus the gate capacitance in parallel with R1 and Q2, so the pole of the current to INP is the plan's 1/(2 pi (RFI + R1)(CFI + Cg)). The ratio v(INP)/v(VB) alone shows no clean pole, because VB carries the zero at 1/(2 pi RFI (CFI + Cg)). Below about 30 kHz TAIL follows INP (1.14 times at 100 Hz), which bootstraps CFI and the gate, so the transfer rises by 0.4 dB near 300 kHz before it falls. At slow the pole is only 5 % lower than at tt, because RFI and R1 are both rppd and the crossover falls with them. The plan's allowance for a pole 1.6 times lower at slow is not seen.

**Attempts:** every change was made in ip/loop_ota.sp alone, with junction areas from the rule in its header. The offset figures come from `python3 benches/blocks/ota_offset.py --corner tt` (seeds 1 to 30, block deck), noise from `signoff sim signoff/caution_therm.toml noise --corner fast --samples 0`, ripple from `signoff sim signoff/caution_therm.toml ripple --corner slow --samples 0 --at fripple=1e9 --at vdd=3.0`, and the systematic offset and gm from `python3 benches/blocks/run.py benches/blocks/loop_ota_dc.sp --corner tt`. Pole figures are schematic core, loop, noise and ripple figures extracted core with the amplifier schematic.

1. Input pair at half width, 120u/10u with 12 fingers.
2. Input pair at half length, 240u/5u with 24 fingers, which halves the gate area at a higher gm.
3. Input pair at half width as in attempt 1, with the mirror load at 3u/6u (2.25 times the area of 2u/4u at the same W/L), to spend part of the phase margin gained on the load's share of the offset.

| Figure | Present | 1: pair 120u/10u | 2: pair 240u/5u | 3: pair 120u/10u, load 3u/6u |
| --- | --- | --- | --- | --- |
| pole of the difference, tt | 1.36 MHz | 2.15 MHz | 2.22 MHz | 2.18 MHz |
| pole of INP alone, tt | 1.45 MHz | 2.27 MHz | 2.34 MHz | 2.32 MHz |
| -45 deg of the difference, tt | 1.16 MHz | 1.74 MHz | 2.13 MHz | 1.75 MHz |
| phase of the difference at 300 kHz, tt | -13.4 deg | -8.7 deg | -7.2 deg | -8.6 deg |
| pole of the difference, slow | 1.30 MHz | 2.03 MHz | 2.10 MHz | 2.06 MHz |
| crossover, tt | 302.1 kHz | 248.5 kHz | 336.6 kHz | 243.8 kHz |
| crossover, slow | 281.1 kHz | 231.6 kHz | 312.5 kHz | 227.6 kHz |
| pole over crossover, tt (at least 8) | 4.51 | 8.64 | 6.59 | 8.95 |
| pole over crossover, slow | 4.62 | 8.77 | 6.73 | 9.06 |
| phase margin, tt (at least 50) | 62.71 deg | 72.41 deg | 70.78 deg | 67.12 deg |
| phase margin, slow | 63.05 deg | 72.49 deg | 70.71 deg | 67.45 deg |
| offset sigma, tt | 0.278 mV | 0.358 mV | 0.302 mV | 0.315 mV |
| systematic offset, gm at 1 kHz, tt | -0.081 mV, 27.2 uS | not run | not run | -0.102 mV, 22.5 uS |
| offset worst of 30, tt | 0.481 mV | 0.645 mV | 0.591 mV | 0.599 mV |
| offset share of the error at 125 C | 0.33 C | 0.43 C | 0.36 C | 0.38 C |
| error row, worst of 30 at tt, slow, fast (estimate) | 1.27, 0.999, 1.32 C | 1.44, 1.13, 1.50 C | 1.32, 1.04, 1.37 C | 1.35, 1.06, 1.40 C |
| noise, fast (at most 0.05) | 0.0346 C | 0.0385 C | 0.0330 C | 0.0350 C |
| ripple, slow, 3.0 V, 1 GHz, filtered (at most 0.25) | 0.223 C | 0.227 C | not run | 0.228 C |

The present column's pole, crossover, phase margin, offset and noise were rerun on this netlist. Its ripple figure and the error row's samples are those of clean-clone run 5 (commit 51ec7f4, doc/model.md). The offset share is the sigma times 1.19 C/mV, which an offset of delta-VBE with ln 24 gives at 125 C after the trim at 27 C. The error estimates scale each corner's worst sample by the change of the error sigma at 125 C (0.508, 0.509 and 0.495 C in run 5) when the offset share is replaced. They are estimates, not runs.

Attempts 1 and 3 lower the crossover at slow to 232 and 228 kHz, where 6/(2 pi UGF) is 4.1 and 4.2 us. The ripple bench's settle time of 3.6 us was raised to 4.4 us for their ripple runs, which lengthens the slow 1 GHz run, the longest deck of the sign-off, by about 17 %.

**Cause:** the input pair's gate area is set for offset, and the pole, the crossover and the offset all move with it. A smaller pair raises the pole, but the offset of the sinks and the mirror load, referred through the pair's gm, dominates the spread. The crossover also scales with that gm, so a pair that keeps its gm (attempt 2) keeps the offset but not the ratio, and a pair that loses gm (attempt 1) reaches the ratio with a larger offset.

Both ripple runs had their two halves within 0.3 % of each other. Attempt 3 gives 0.191 C at tt, 3.0 V, 1 GHz (0.187 C in run 5, `--corner tt` of the same command). Its phase margin at fast is 67.53 deg at a 246.3 kHz crossover (loop_stability, fast).

A lower crossover slows the loop's settling, so the startup bench was rerun with attempt 3 at slow (`signoff sim signoff/caution_therm.toml startup --corner slow --samples 0`). It settles to 0.112 % (at most 1 %) with a supply current of 46.6 uA. The startup bench was not run at tt or fast.

**Fix:** none taken, and the row stays in signoff/pending with the measured 4.5 times. Attempt 3 reaches the ratio (8.95 times at tt, 9.06 at slow) and keeps every row that was run, but it moves the error budget instead of closing it. The loop amplifier's offset rises to 0.315 mV sigma, 0.38 C at 125 C against the 0.36 C that the budget gives it, the error row's worst sample is estimated 0.08 C higher at every corner, the ripple margin at slow, 3.0 V and 1 GHz falls from 0.027 C to 0.022 C, and the ripple bench would settle 4.4 us instead of 3.6 us, about 17 % more on the longest deck of the sign-off. The rule guards the phase margin at slow, on the premise that the pole falls there by up to 1.2 times with rppd. The measured pole falls by 5 %, and the loop's phase margin with the present pair is 62.7 deg at tt and 63.1 deg at slow on the extracted core, 13 deg above the row. Attempt 1 reached the ratio at a larger offset, and attempt 2 kept the offset near its budget but reached only 6.6 times. A mirror load of four times the area with the half-width pair might bring the offset back to about 0.30 mV, at a phase margin that doc/failures/ota-load-area.md suggests would fall towards 60 deg. It was not run.

The ip/loop_ota.sp and bench changes of attempt 3 are not in the project. Its figures were made on a copy of the project with those changes (input pair 120u/10u with 12 fingers, mirror load 3u/6u, ripple settle 4.4 us).
