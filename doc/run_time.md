# Run time of the sign-off

The critical path of `.ci/run` is the ripple bench at 1 GHz: both sensors in one deck, one ngspice thread, 0.1 us of quiet baseline, 3.6 us of settling and a 1 us window, each at the step that the ripple sets (25 points a period, 117509 points a deck). The ripple deck factors its matrix with KLU at the slow corner, where the sparse solver is 6.7 times slower than at tt, and with sparse elsewhere.

## Clean-clone runs

Every run is `.ci/run` in a fresh clone with an empty HOME on this machine's eight cores.

| Run | Commit | Started | .ci/run | signoff run | Longest deck | Deck started after the sign-off began |
| --- | --- | --- | --- | --- | --- | --- |
| 1 | 912a206 | 15:36 | 3249 s (54.2 min) | 3143 s | slow 1 GHz, 3.0 V: 44.0 min | 7.5 min |
| 2 | 8e922dc | 16:55 | 2806 s (46.8 min) | 2714 s | slow 1 GHz, 3.0 V: 38.2 min | 7.0 min |
| 3 | 7769c8d | 19:08 | 1486 s (24.8 min) | 1395 s | tt 1 GHz, 3.5 V: 15.2 min (slow 1 GHz, 3.0 V: 14.3 min) | 6.5 min |
| 4 | 49ceab8 | 19:49 | 2520 s (42.0 min) | 2364 s | fast 1 GHz, 3.0 V: 24.9 min (slow 1 GHz, 3.0 V: 15.2 min) | 14.5 min |
| 5 | 51ec7f4 | 21:16 | 2183 s (36.4 min) | 1991 s | tt 1 GHz, 3.0 V: 19.4 min (slow 1 GHz, 3.0 V: 15.2 min) | 12.7 min |
| 6 | e76ee9c | 00:08 (26th) | 2667 s (44.5 min) | 2505 s for caution_therm | tt 1 GHz, 3.0 V: 25.4 min (slow 1 GHz, 3.0 V: 19.6 min) | 13.0 min |
| 7 | a10db00 | 06:18 (26th) | 4307 s (71.8 min) | 3279 s for the rows of caution_therm, 790 s for its faults | 1 GHz decks from 15.5 to 44.2 min | 15.5 min |
| 8 | 0447c08 | 07:22 (26th) | 3934 s (65.6 min) | 3125 s for the rows of caution_therm, 632 s for its faults | | |
| 9 | 303fac2 | 10:29 (26th) | stopped at 76 min | | | |
| 10 | eed66da | 12:08 (26th) | 6642 s (110.7 min) | 5255 s for the rows of caution_therm, 1053 s for its faults | 1 GHz decks, 54 to 73 min each | 11.3 min |

Runs 1 to 3 simulate the schematic core, runs 4 to 7 the extracted core (the sign-off then also runs signoff/ptat_core.toml, about 1.5 minutes). Runs 1 and 2 used the sparse solver in the ripple deck, run 3 KLU at every corner, runs 4 to 6 KLU at the slow corner only. During run 1 the crossing run (`make crossings CORES=3,6`) shared two of the cores for its first half hour, and a one-core test of the start-up crossing the next 13 minutes; run 2 had the machine to itself. During run 3 the kit's DRC deck and LVS ran on single layout blocks (about 15 s each, on one or two cores), and three single-corner benches ran beside it for about four minutes (`signoff sim signoff/caution_therm.toml function --corner tt`, `loop_stability --corner slow`, and `signoff run signoff/ptat_core.toml` on two cores). Run 3's figures equal run 2's except the ripple rows, which differ by at most 4e-5 C (KLU against sparse). During run 4 a diagnosis of the ripple row (nine single-thread ripple decks, doc/failures/extracted-ripple-coupling.md) and four single ripple decks shared the machine from its 20th minute; run 5 had the machine to itself, and so did run 6, which added the model bench (three runs of about 4 minutes each under load) and the second planted circuit fault (the function row at three corners; both circuit faults together took 78 s).

In run 3 the sign-off ran the function bench's 93 runs for its first 6.5 minutes, started the six 1 GHz decks between 6.5 and 8.9 minutes, and ended 23.2 minutes in when the last of them (fast, 3.5 V) finished; the start-up, stability, noise and supply decks and the planted fault ran beside them. Before the sign-off, `make -j 8 sizing` (the gm/ID sweeps and the six ac runs of the rectification model) and the tests take about 1.5 minutes.

## What was changed for time

- **KLU in the ripple deck.** Short copies of the 1 GHz deck (0.4 us, 10008 time points, one core each, four or five at once; `rusage all` after the transient, in scratch folders beside the CI run 2 folders, schematic) split the cost of a step:

  | Copy | Solver | Wall | Matrix load | Matrix factor | Iterations |
  | --- | --- | --- | --- | --- | --- |
  | slow, 3.0 V, both sensors | sparse | 192.9 s | 68.6 s | 106.2 s | 27515 |
  | slow, filtered sensor alone | sparse | 134.6 s | 47.4 s | 76.3 s | 27515 |
  | slow, plain sensor alone | sparse | 112.5 s | 43.0 s | 60.2 s | 27515 |
  | slow, both, reltol 1e-3 | sparse | 196.6 s | 74.3 s | 105.4 s | 27515 |
  | tt, 3.0 V, both sensors | sparse | 99.7 s | 71.5 s | 15.9 s | 27515 |
  | slow, 3.0 V, both sensors | klu | 73.8 s | 56.8 s | 6.5 s | 27515 |
  | tt, 3.0 V, both sensors | klu | 86.6 s | 69.0 s | 6.8 s | 27515 |

  Every copy took the same 27515 Newton iterations and rejected no point: the slow deck was twice as long as the tt deck because the sparse solver's factorisation took 6.7 times as long at ss and -40 C, not because of more steps. With KLU the two sensors' VPTAT agreed with the sparse runs within 0.001 uV at slow and 0.01 uV at tt over all 10008 points. Run 3 ran every ripple deck with KLU. On the drawn core KLU's operating point search ended in NaN at tt and fast (the first iterations hit a singular matrix at an internal node of a start-up PMOS, and gmin, source and transient stepping all failed), while sparse converged at every corner and supply; a 1 Tohm shunt on every node mended tt at 3.0 V only. Since run 3 the deck therefore switches to KLU (`option klu` in its control section) only at -40 C, where the sparse factorisation is slow, and at 1 MHz its figures then equal a sparse copy's within 3e-6 C at slow, 3.0 and 3.5 V (extracted). Whole decks with `signoff sim signoff/caution_therm.toml ripple --corner C --samples 0 --at fripple=1e9 --at vdd=3.0` (three at once with a fourth run, schematic) took 12.7 minutes at slow, tt and fast (38.2, 17.0 and 16.8 minutes in run 2) and gave 0.144459, 0.124591 and 0.107266 C filtered and 6.85562, 4.93914 and 2.90504 C plain (run 2: 0.14446, 0.124565, 0.107265 C and 6.85562, 4.93927, 2.90504 C). The slow 100 MHz, 3.5 V deck took 1.5 minutes (3.5 in run 2) and gave 0.0474238 C (0.0473979). The noise bench keeps the sparse solver, which .noise needs (tool notes).
- **Nodesets of the plain sensor.** The ripple deck set v(xplain.xcore.va) and v(xplain.xcore.vb), which the plain core does not have (its junction nets are its ports inn and inp), so ngspice ignored them with a warning in every run. They now name xplain.inn and xplain.inp; the plain figures above are unchanged.
- **The quiet baseline** runs ten periods, at least 0.1 us and at most the window, in place of a whole 1 us window. Before the ripple starts the sensor sits at its operating point, yet each step cost as much as a step with ripple. This took 0.9 us off the 5.6 us run at 100 MHz and 1 GHz.
- **The step cap stays at 25 points a period.** At 100 MHz a copy with 16 points a period gave the same figures to six digits at fast, 3.0 V (`signoff sim signoff/caution_therm.toml ripple --corner fast --at fripple=1e8 --at vdd=3.0` in both copies, schematic), so the solver's own step control set the step there. At 1 GHz the cap binds: the decks above wrote 117509 points for 4.7 us, 25 a period, and the short copies accepted 10008 points in 0.4 us. A coarser cap at 1 GHz would change the integration of the figure and was not tried.
- **The settling time stays at 3.6 us.** It is 6 / (2 pi UGF) of the slow corner (3.3 us with the loop's 286 kHz) with a margin. The waveform of run 2's slow 1 GHz, 3.0 V deck shows that it cannot be shortened: the filtered sensor's mean over 0.2 us blocks after the ripple starts overshoots to -0.1439 C at 1.5 to 1.7 us, falls back to -0.1396 C at 2.5 to 2.7 us and creeps to -0.1450 C at 4.5 to 4.7 us (the plain sensor: -7.02, -6.59 and -6.87 C). A window starting 1 us earlier would read about 2 % low, and the slow tail still rises 0.0002 C per 0.2 us at the end of the run, so the window's 0.14446 C is 0.4 % below the last 0.2 us block and a little more below the settled shift.
- **The order of the rows.** The ripple bench is listed first in signoff/caution_therm.toml, because its 1 GHz decks are the longest runs. The sign-off still runs the function bench's 93 runs first (about 6.5 minutes on eight cores), since it takes the rows in the order of the locked limits file, so the slow 1 GHz decks start about 7 minutes in.

## State

Run 3 took 24.8 minutes on the schematic core, under the 45 minutes asked of that revision and the 30 minutes that the specification aims at. With the extracted core, run 5 took 36.4 minutes, under the 60 minutes allowed for the drawn core and above the 30-minute aim. The extracted core's larger netlist made the function bench's 93 runs take 12.7 minutes (6.5 on the schematic) and the sparse 1 GHz decks at tt and fast 18 to 19 minutes; the slow decks with KLU took 15 minutes. The 1 GHz decks at tt and fast are now the critical path. In run 6 the function bench's 93 runs took 13.5 minutes, the 1 GHz decks started 13.0 to 16.0 minutes in and ran 19.4 to 25.4 minutes beside the model bench, the start-up bench (15.1 minutes at slow) and the rest, and the whole `.ci/run` took 44.5 minutes, still under the 60 minutes allowed.

Run 7 added the project rows cascode_margin, pin_levels, enable_low_current and startup_mismatch and the planted fault en_no_restore. Its run folders give the core-minutes of each bench and the minute at which its first run started and its last ended:

| Bench | Core-minutes | Start (min) | End (min) |
| --- | --- | --- | --- |
| function | 129.6 | 0.0 | 17.6 |
| ripple | 157.8 | 15.5 | 44.2 |
| startup | 8.8 (tt stopped early) | 21.6 | 26.7 |
| cascode_margin | 25.3 | 30.7 | 43.6 |
| startup_mismatch | 79.5 | 36.3 | 51.9 |
| pin_levels | 8.3 | 51.6 | 54.6 |
| fault en_no_restore (pin_levels on the patched copy) | 25.5 | 54.7 | 67.8 |
| fault buffer_pair_length (function) | 3.5 | 54.7 | 57.2 |
| fault buffer_miller_length (buffer_stability) | 0.5 | 54.7 | 55.0 |

The other benches took under a core-minute each. The sign-off ran the project rows after the ripple decks and the faults after every row, so startup_mismatch, pin_levels and the faults added about 24 minutes to the end of the run. On the patched copy of en_no_restore most operating points fail and go through gmin, source and transient stepping before the run is voided, so that fault alone took 13 minutes on two cores. The whole `.ci/run` took 71.8 minutes, over the 60 minutes allowed with the drawn core, and is listed in signoff/pending as ci_time.

## Changes after run 8

Run 8 took 65.6 minutes, so the benches that fill the end of the run were made cheaper. Each change was timed on single runs of the extracted core in scratch clones, several at once on this machine, and the figures below come from those runs.

- **KLU in the start-up decks.** benches/startup_mismatch.sp factors its matrix with KLU at every corner. With nominal devices a run took 43, 23 and 21 s at slow, tt and fast, where the sparse solver took 218 s at slow and 30 s at fast with equal figures, and stopped the tt run with timestep too small at 2.65 us on an npn13G2 near zero current. The whole row with KLU (`signoff sim signoff/caution_therm.toml startup_mismatch --corner C`, 30 samples) met at every corner with the figures of run 7 (0.0081, 0.4551 and 0.0171 % at tt, slow and fast) in 12, 22 and 11 core-minutes. benches/startup.sp takes KLU below -20 C in both cases, as the ripple deck does: at slow it ran in 5.2 minutes in place of about 15, with a settle figure of 0.24099 % (0.241 % with sparse).
- **An early stop in the pin-level bench.** benches/pin_levels.sp stops at the first operating point that fails, and prints shift_c and idd_off_ua as failed, because any ngspice error voids the run anyway. On the copy patched by en_no_restore a run at tt, 3.0 V took 2.0 minutes in place of 5.1, since each failed operating point goes through gmin, source and transient stepping before it gives up.
- **What was tried and not taken.** KLU also cut the function bench's temperature sweep from 66 to 71 s to 19 to 21 s at every corner, with equal figures in nominal runs. With mismatch, though, 2 of 30 samples at slow and 3 of 30 at fast stopped inside the sweep, where KLU's operating point fallback failed, so the function bench keeps the sparse solver. The sweep costs about 24 Newton iterations a point, and a 5 C step took about 100 a point, so a coarser sweep saves little (66 s in place of 71 s at slow). The cascode_margin bench with KLU reached a state with VPTAT off its line at 3.3 and 3.6 V at tt, which its state check caught, so it keeps the sparse solver too.
- **The sparse solver's pivot floor.** A clean-clone run of commit 303fac2 with the changes above (run 9) was stopped at 76 minutes, while its start-up mismatch row ran. Block layout jobs shared the machine for its first half hour and solver experiments for its last, so its time is no measure; its slow 1 GHz ripple decks gave 0.23124 and 0.22089 C at 3.0 and 3.5 V, as before. It showed that the function bench's 93 runs took 22 minutes, so the 1 GHz decks started late. The experiments found the cause of the slow temperature sweep. With the sparse solver's default pivot floor (pivtol 1e-13) a pivot was rejected and the matrix ordered again at every iteration: a sweep at tt took 137 s and 4294 iterations under load, and with `.option pivtol=1e-18` 48 s and 4269 iterations, with VPTAT equal within 1e-9 V. Nominal function runs with the option gave error_c within 3e-7 C of the runs without it at all three corners, and the cascode_margin bench at tt gave the same 0.231247 V in 306 s, while the same deck without it, started beside it, had reached only its third sweep after 1000 s. benches/function.sp sets the option for its sweep and benches/cascode_margin.sp for the whole deck. With mismatch one slow sample changed: without the option its sweep had left the normal state (doc/failures/function-sweep-state.md).

## Run 10

Run 10 (commit eed66da) had the changes above and the machine to itself but for single-thread jobs at the lowest group priority. Its sign-off began 3.6 minutes into the run. The function bench's 93 runs took 11.4 minutes (12:12 to 12:24), against 15.5 to 17.6 in runs 7 and 8, and every row of signoff/caution_therm.toml was met, 14 of 14 items in 5255 s. The 1 GHz ripple decks set the time: they started 11.3 to 20.5 minutes into the sign-off and ran 54 minutes (slow, KLU) and 69 to 73 minutes (tt and fast, sparse), where run 7's took about 28. The function bench, whose runs are mostly operating points and sweeps, ran at run 7's speed per iteration, so the day's machine was slower for the long transient decks alone; why is not known. The planted fault en_no_restore then ran its pin_levels decks at slow for more than 12 minutes each, where the early stop had brought a tt run to 2 minutes, because at -40 C the failing operating point itself takes that long. The whole run took 6642 s (110.7 minutes) and ended in SIGNOFF PASS for both configurations, with every planted fault caught. ci_time stays in signoff/pending.

