# Run time of the sign-off

The critical path of `.ci/run` is the ripple bench at 1 GHz at the slow corner: both sensors in one deck, one ngspice thread, 0.1 us of quiet baseline, 3.6 us of settling and a 1 us window, each at the step that the ripple sets.

## Clean-clone runs

Both runs are `.ci/run` in a fresh clone with an empty HOME on this machine's eight cores, with the present core. The first of them (run 1) held the function bench's earlier operating point settings and failed on one slow mismatch sample (design review R7); the second (run 2) is the run that the README's figures come from. During run 1 the crossing run (`make crossings CORES=3,6`) shared two of the cores for its first half hour, and a one-core test of the start-up crossing the next 13 minutes; run 2 had the machine to itself.

| Run | Started | .ci/run | signoff run | Slow 1 GHz 3.0 V deck | Deck started after the sign-off began |
| --- | --- | --- | --- | --- | --- |
| 1 | 15:36 | 3249 s (54.2 min) | 3143 s | 44.0 min (15:46 to 16:30) | 7.5 min |
| 2 | 16:55 | 2806 s (46.8 min) | 2714 s | 38.2 min (17:04 to 17:42) | 7.0 min |

Before the sign-off, `make -j 8 sizing` (the gm/ID sweeps and the six ac runs of the rectification model) and the tests take about 2 minutes.

## What was changed for time

- The quiet baseline runs ten periods, at least 0.1 us and at most the window, in place of a whole 1 us window. Before the ripple starts the sensor sits at its operating point, yet each step cost as much as a step with ripple. This took 0.9 us off the 5.6 us run at 100 MHz and 1 GHz.
- A copy of the bench with the step cap at 16 points a period in place of 25 gave the same figures to six digits at fast, 3.0 V and 100 MHz (`signoff sim signoff/caution_therm.toml ripple --corner fast --at fripple=1e8 --at vdd=3.0` in both copies, schematic). With ripple on, the solver's own step control sets a step below the cap, so a coarser cap saves nothing.
- The settling time stays at 6 / (2 pi UGF) of the slow corner, 3.3 us with the loop's 286 kHz, kept at 3.6 us. A faster loop is the lever left. The loop's crossover is held near 300 kHz by CF and the phase margin.
- The ripple bench is listed first in signoff/caution_therm.toml, because its 1 GHz decks are the longest runs. In run 2 the sign-off still ran the function bench's 93 runs first, so the slow 1 GHz decks started 7 minutes in; it takes the rows in the order of the locked limits file.

## State

Neither run met the 45 minutes asked of this revision (run 2 took 46.8 minutes), and both are above the 30 minutes that the specification aims at. The slow 1 GHz deck alone takes 38 minutes on the machine alone and 44 minutes with other runs beside it, and it starts about 7 minutes after the sign-off. The drawn core will add extracted capacitance to the same deck. The miss is listed in signoff/pending as ci_time.
