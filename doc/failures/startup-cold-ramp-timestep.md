# Start-up bench stops at -40 C with 3.6 V or ff devices

**Seen in:** `make crossings CORES=6` (the sign-off startup deck through `signoff sim` on the crossing configuration, schematic). At ff, -40 C, 3.0 V, at ff, -40 C, 3.6 V and at ss, -40 C, 3.6 V the ramp case stopped with "Timestep too small" in q.xdut.xcore.xq1_1 (npn13G2), 1.7 to 2.1 us into the 10 us supply ramp, with the supply near 0.6 to 0.76 V. No settle_error_pct was printed, so these three cases have no start-up figure. The same deck runs at ss, -40 C, 3.0 V with wcs passives (the slow corner) and with bcs passives (0.464 %).

**Cause:** numerical, not the circuit. The core's npn13G2 sits near zero current while the supply is still below a diode drop, and at -40 C the model's step control collapses there. With the ramp case's step held to 20 ns instead of 50 ns, `signoff sim build/crossings/crossings_step.toml startup --corner ff_cold_3v0 --samples 0` (a copy of benches/startup.sp in build/ with only that step changed) ran to the end: settle_error_pct = 0.0150 % (ramp 0.0021 %, EN restart 0.0150 %), idd_ua = 47.655 (schematic). The other two cases were not run again.

**Fix:** the ramp case of benches/startup.sp now holds its step to 20 ns, about 2.5 times the ramp case's time points and a small part of the bench, whose 2 ms EN case dominates. The crossing run after the change is in doc/corner_crossings.md.
