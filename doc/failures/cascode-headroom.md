# Output cascodes in triode at fast, hot and 3.0 V

**Seen in:** the cascode_margin bench at fast (`signoff sim signoff/caution_therm.toml cascode_margin --corner fast --samples 0`, extracted core, the other blocks schematic), with the 1u/20u PCAS diode of the earlier loop_ota. The smallest cascode margin was -0.120 V, on xm9b (BBUF2) at 3.0 V, 125 C and code 31, so the BBUF2 and IOUT cascodes ran in triode. The smallest mirror-device margin was 0.373 V. In the same netlist the fast corner's supply sensitivity was 0.0316 C per 100 mV (`signoff sim signoff/caution_therm.toml dcpsr --corner fast --samples 0`), about a hundred times the typical corner's, and the 1 MHz ripple point at fast and 3.0 V gave 0.0372 C filtered and 0.0358 C plain (`signoff sim signoff/caution_therm.toml ripple --corner fast --samples 0 --at fripple=1e6 --at vdd=3.0`).

**Cause:** PCAS came from a 1u/20u PMOS diode fed with about 1.2 uA. The diode runs in deep strong inversion, so its drop moves with the PMOS threshold and mobility far more than the mirror units' own gate-source voltage does. It grew from 1.77 V at slow to 2.43 V at fast, where it left PCAS at 0.6 V against 3.0 V. The mirror devices then took 1.17 V, and the cascodes of the two branches that sit highest (IOUT and BBUF2, about 1.71 V at 125 C at every corner) were left with 0.12 V from source to drain, below their saturation voltage of about 0.24 V.

**Fix:** PCAS now comes from a composite diode that tracks the mirror (doc/loop_ota.md, PCAS bias). With it the smallest cascode margin at fast is 0.185 V and the smallest mirror margin 0.190 V (same bench and corner), and the supply sensitivity at fast falls to 0.00128 C per 100 mV. A first sizing matched the composite's lower device to the sink's ratio by size (0.273 of a unit), but in the whole sensor the sink carries 0.236 to 0.246 of a unit at every corner, which left the mirror devices short of margin at -40 C. The lower device was therefore narrowed to 2.4u and the upper one lengthened from 20u to 22u.
