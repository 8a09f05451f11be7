# Core operating point stalled with the npn13G2 self-heating network

**Seen in:** the first operating points of ptat_core (schematic, first landing), which stalled or returned NaN. The npn13G2 model carries a thermal node, and from a start at zero current that node did not converge.

**First fix, withdrawn:** every core transistor was given `selft=0`, on the claim that each device dissipates under a microwatt. The claim was wrong. Q1's four devices carry three mirror units, about 3.75 uA each at 27 C, and dissipate about 2.6 uW each at a VBE near 0.7 V. The extracted core, which every sign-off row simulates, carries no `selft` parameter and so always self-heated, while the schematic core did not.

**Fix:** `selft=0` is removed from ip/ptat_core.sp, so the schematic core, ptat_core_plain (generated from it) and the extracted core all simulate the model's self-heating. The model's thermal resistance for Nx=1 is about 11 K/mW, so each of Q1's devices runs about 0.03 K above the junction temperature. The function bench at tt converged with it on the extracted core (error 0.0952 C, code 16, `signoff sim signoff/caution_therm.toml function --corner tt --samples 0`). The stalls that the thermal node still causes near zero current are met by the start-up benches' step limits (doc/failures/startup-cold-ramp-timestep.md).
