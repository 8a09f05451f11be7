# Restart after EN stops at ss, -40 C, 3.6 V

**Seen in:** `make crossings` on the core of clean-clone run 6 (the sign-off startup deck through `signoff sim` on the crossing configuration, schematic). At ss, -40 C, 3.6 V the EN case of the startup bench stopped with timestep too small on Q1 (xq1_1, npn13G2) at 2.00004 ms, 40 ns after EN rises, so the case had no settle_error_pct. The power-up ramp case of the same run settled to 0.018 %. A copy with the EN case's step limit cut from 50 to 20 ns stopped at the same instant.

**Diagnosis:** four copies of the EN case at this crossing, each with the schematic core with self-heating on (commit 5ace3dd). The first is the startup bench itself through `signoff sim` on a one-corner configuration of the crossing. The other three are benches/blocks/en_restart.sp (`python3 benches/blocks/run.py benches/blocks/en_restart.sp --corner slow --set vdd=3.6 --set res=wcs --tag ss_cold_3v6`, 5.9 minutes on one core). Each starts EN low with the supply up, and reads VPTAT against its mean over the last 5 us.

| Copy | EN-low phase | EN edge | Result | VPTAT 10 us after the edge | Final VPTAT |
| --- | --- | --- | --- | --- | --- |
| as the bench | 2 ms transient | 100 ns | timestep too small on xq2_32, 40 ns after the edge | none | none |
| slower edge | 2 ms transient | 5 us | ran | 0.93640 V (0.51 %) | 0.93162 V |
| 1 Tohm on every node | 2 ms transient | 100 ns | ran | 0.93207 V (0.047 %) | 0.93163 V |
| from the EN-low operating point, 1 Tohm on every node | operating point | 100 ns | ran | 0.93994 V (0.89 %), peak 2.72 V | 0.93163 V |

Without the shunt the EN-low operating point does not converge (gmin, source and transient stepping fail), because with every mirror off the junction and filter nets float. After the 2 ms low phase VA has drifted to 41 mV through the junctions' leakage, where the converged EN-low point holds it at 0.25 mV.

**Cause:** a stall of the simulator, not of the circuit. The same circuit from the same 2 ms state restarts with a 5 us edge, and with the 100 ns edge once every node has 1 Tohm to ground, which draws under 4 pA from any net. The stall falls where the injectors pull PGATE and PCAS down and Q1 and Q2 go from the drifted near-zero state to full current at -40 C, and a shorter step does not clear it. The restart from the fully discharged EN-low point is the slowest of the four: the mirror runs at high current for about 6 us (VPTAT near 2.5 V, PGATE at 1.61 V) before the loop amplifier takes PGATE back, so it reaches 0.89 % 10 us after the edge, inside the startup row's 1 % but with little margin.

**Fix:** none to the circuit for the stall. The record of the circuit's restart at this crossing is the table above.

## On the repaired design

With the pin input stages, the composite PCAS diode and the self-heating on in the schematic core, the same block deck at ss, -40 C, 3.6 V (same command, schematic, run beside clean-clone run 7) restarted in the shunted copy only: 0.93210 V 10 us after the edge against 0.93162 V final (0.052 %). The slow-edge copy stopped with timestep too small on xq2_32 at 2.0025 ms, during the 5 us edge, and the copy from the EN-low operating point stopped on xq1_1 at 10.07 us, 70 ns after its edge.

The startup bench now has the 1 Tohm shunt in its EN case (doc/startup.md, Simulation notes). In the first crossing run of the repaired design it met the startup row at six crossings, among them ss, -40 C, 3.6 V (0.049 %) and ff, -40 C, 3.6 V (0.0075 %), and stopped 70 to 80 ns after the EN edge at ff, -40 C, 3.0 V and at ss, -40 C, 3.0 V with bcs passives. A source of 5 ns breakpoints for 10 us from each case's start cleared those two (0.017 % and 0.13 %) but stopped ff, -40 C, 3.6 V in the supply ramp and ss, -40 C, 3.6 V after the EN edge in the second crossing run (doc/corner_crossings.md), and it stopped the EN case at tt in clean-clone run 7, so it was taken out again. Which copy stops changes with the step control and not with the circuit. Every stop is on an npn13G2 of the core with its self-heating network, near zero current, and every run that gets past the edge settles within 0.19 % of its final value. The two crossings without a figure are listed in signoff/pending as crossing_cold_stalls.
