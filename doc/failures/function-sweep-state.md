# Function bench: a sweep that left the search's state

**Seen in:** the function runs of clean-clone run 9 (commit 303fac2, extracted core, stopped at 76 minutes for time). In two of the 93 sweeps VPTAT jumped between the first point (-40 C) and the second: slow sample 3 by -0.28 mV where the curve rises 4.0 mV a degree, and fast sample 2 by 0.84 mV off the slope. Slow sample 3 then stayed 5.2 to 5.7 mV below the curve that continues its -40 C point, and read 1.19426 V at 27 C, 7.4 mV below the target of 1.20164 V, although the search's operating point at the same code (22) had been within half a trim step of it. Its error_c of 1.2109 C was the worst figure of the slow error row, and the same 1.21 C stood in that row in clean-clone runs 7 and 8. Every other sweep stepped within 1.2 % of its mean slope.

**Cause:** the sweep continues from its first point, which is a full operating point at -40 C, and the sparse solver at the next point converged on a second DC solution about 5 mV lower. With the pivot floor lowered (`option pivtol=1e-18`) the same run of slow sample 3 stays on the curve of its -40 C point, reads 1.19966 V at 27 C, in line with the search, and gives error_c 0.367 C; fast sample 2 keeps to 0.7 % of its slope and gives 0.257 C in place of 0.447 C. Those runs (`signoff sim signoff/caution_therm.toml function --corner C`, 30 samples) met the error row at slow and fast with worst figures of 1.018 C (sample 24) and 1.340 C (sample 5). Which node holds the second solution was not found; it sits near the normal state, unlike the states 80 mV lower of doc/failures/contributors-fallback-state.md.

**Fix:** benches/function.sp lowers the pivot floor for its sweep, which also takes a third of the time (doc/run_time.md), and checks the state of the sweep. No step may depart from the mean slope by more than a tenth of it, and VPTAT at 27 C must lie within 0.75 of a trim step of the target; otherwise error_c prints failed. In run 9 the largest departure of a normal sweep was 1.2 % of the slope and the largest distance from the target 0.52 of a step, against 21 % and 107 % for the two sweeps above.
