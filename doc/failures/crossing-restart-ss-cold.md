# Restart after EN stops at ss, -40 C, 3.6 V

**Seen in:** `make crossings CORES=3,6` on the present core (the sign-off startup deck through `signoff sim` on the crossing configuration, schematic). At ss, -40 C, 3.6 V the EN case of the startup bench stopped with timestep too small on Q1 (xq1_1, npn13G2) at 2.00004 ms, 40 ns after EN rises, so the case has no settle_error_pct. The power-up ramp case of the same run settled to 0.018 % (0.9322 V at 20 us against 0.9320 V at the end). The other seven crossings give the row at 0.013 to 0.40 % (doc/corner_crossings.md).

**Cause:** not found. A copy of the deck with the EN case's step limit cut from 50 to 20 ns stopped at the same instant (`python3 benches/blocks/crossings.py --case ss_cold_3v6 --bench startup` in the copy), so a step limit does not clear it, unlike the power-up stop of doc/failures/startup-cold-ramp-timestep.md. The stop falls on the edge where the injectors pull PGATE and PCAS down and Q1 goes from near zero to full current at -40 C.

**Fix:** none yet. The case stays in signoff/pending as crossing_restart_ss_cold. The next step is a run that slows EN's edge or starts the EN case from the operating point of the EN-low state at this crossing, to tell a model stall from a circuit fault.
