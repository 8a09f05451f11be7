# Loop amplifier mirror load at four times its area

**Seen:** the contributor table (doc/error_contributors.md) puts the loop amplifier's mirror load (XML1_x, XML2_x, 2u/4u, two in series) second in the error spread. A copy with the load at 4u/8u, four times the gate area at the same W/L, gave a loop phase margin of 47.8, 50.2 and 46.6 deg at tt, slow and fast against 60.8, 62.4 and 59.9 deg before (`signoff sim signoff/caution_therm.toml loop_stability --corner C`, schematic, with Q1's branch at three units and CF at 56u x 56u).

**Cause:** the load's gate capacitance on X1 sets the mirror pole of the folded cascode, which is one of the loop's main non-dominant poles. Four times the gate area at the same gm moves it down by four.

**Fix:** the load was left at 2u/4u. Its share of the spread falls with the larger delta-VBE instead. A load with less gm for the same area (longer and narrower) is the lever left for a later revision.
