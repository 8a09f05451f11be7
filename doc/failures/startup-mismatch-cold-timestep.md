# Power-up with mismatch stopped at slow

**Seen in:** `signoff sim signoff/caution_therm.toml startup_mismatch --corner slow --samples 30 -j 1` (extracted core, other blocks schematic), with the deck at a 20 ns step limit as in the startup bench. Samples 13 and 25 stopped with "Timestep too small" on one npn13G2 of the core (q.xdut.xcore.x129) at 2.84 us, with the supply near 0.85 V, so the row had no value for them. The other 28 samples settled into the normal state, the worst at 0.504 % (sample 26).

**Cause:** numerical, the same stop as in doc/failures/startup-cold-ramp-timestep.md. At -40 C the npn13G2 near zero current, early in the ramp, defeats the step control at 20 ns in some mismatch samples.

**Fix:** benches/startup_mismatch.sp holds the step to 10 ns below 0 C and keeps 20 ns at tt and fast. Copies of the two stopped run folders with only the step changed to 10 ns, run by hand with ngspice, reached 60 us: sample 13 settled to 0.9270 V with settle_error_pct 0.155 % and sample 25 to 0.9289 V with 0.240 %, in 93 and 87 s against about 45 s a sample at 20 ns. The whole row at slow with the change is in doc/startup.md.

**Later:** with nominal devices the same deck stopped at tt with the sparse solver (timestep too small at 2.65 us on q.xdut.xcore.x94), while KLU reached 60 us with settle_error_pct 0.0054 %. The deck now factors with KLU at every corner (doc/run_time.md), and the row met at all three corners with it.
