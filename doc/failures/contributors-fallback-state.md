# Contributor deck: a sweep from a transient operating point

**Seen in:** the first version of the contributor deck (benches/blocks/error_contributors.py, schematic), tt, seed 17, every device's mismatch on, code 16. Its two DC sweeps started at 27 C. The operating point of the upward sweep failed gmin and source stepping and fell back to the transient one, and the sweep then read 1.513798 V at 125 C, 6.1 mV (1.6 C) below the same seed started at 20 C. The downward sweep, whose operating point converged by gmin stepping, read 0.6997 V at -40 C against 0.8832 V from a start at 33.7 C. The sum of the eleven group runs of that seed, none of which fell back, gave 1.68 C at 125 C against 0.08 C for the run itself.

**Cause:** not found. At 27 C both runs agree within 15 uV, and the sweeps that followed are DC solutions, so the sensor appears to have a second DC state at this seed that meets the normal one near 27 C and departs from it towards both ends of the range. The function bench's own sweep starts cold at -40 C and reads 1.188155 V at 27 C and code 25, which matches the normal state.

**Fix:** both sweeps of the deck start one step away from 27 C (20 C upward, 33.7 C downward) and the script refuses a run whose two 27 C readings differ by more than 0.2 mV. A run that stays in the second state through both sweeps would still pass that check, and the sample-by-sample sum of the groups against the all-on run is printed to catch it. Seed 17 then converges without the fallback and reads 1.519900 V at 125 C. The second state itself is not diagnosed. A DC sweep of seed 17 from a transient start, with the node voltages of both states at 125 C, is the next step.
