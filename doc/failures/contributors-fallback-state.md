# Contributor deck: a sweep from a transient operating point

**Seen in:** the first version of the contributor deck (benches/blocks/error_contributors.py, schematic), tt, seed 17, every device's mismatch on, code 16. Its two DC sweeps started at 27 C. The operating point of the upward sweep failed gmin and source stepping and fell back to the transient one, and the sweep then read 1.513798 V at 125 C, 6.1 mV (1.6 C) below the same seed started at 20 C. The downward sweep, whose operating point converged by gmin stepping, read 0.6997 V at -40 C against 0.8832 V from a start at 33.7 C. The sum of the eleven group runs of that seed, none of which fell back, gave 1.68 C at 125 C against 0.08 C for the run itself.

**Cause:** not found. At 27 C both runs agree within 15 uV, and the sweeps that followed are DC solutions, so the sensor appears to have a second DC state at this seed that meets the normal one near 27 C and departs from it towards both ends of the range. The function bench's own sweep starts cold at -40 C and reads 1.188155 V at 27 C and code 25, which matches the normal state.

**Fix:** a run is accepted only when neither sweep fell back and both read the same VPTAT at 27 C within 0.2 mV. Both sweeps start at 27 C, and a run that fails is repeated with the starts one, two and three steps further out. Seed 17 started at 20 C converges without the fallback and reads 1.519900 V at 125 C, in line with the sum of its groups. Starting every run at 20 C and 33.7 C instead was tried at tt and was worse, because 23 of 540 runs then read two values at 27 C up to 60 mV apart, and 16 runs fell back, while the starts at 27 C fell back once in 960 runs. The second state itself is not diagnosed. The node voltages of both states of seed 17 at 125 C are the next step, and a start-up or function bench whose operating point falls back can meet the same state.
