# Pin input stages: supply ramp and operating point

**Seen in:** the first versions of the EN and TRIM input stages. Every figure below is from the extracted core with the other blocks as schematics, from `signoff sim signoff/caution_therm.toml BENCH --corner CORNER --samples 0` unless a deck is named.

| Input stage | Run | Result |
| --- | --- | --- |
| first inverters 1/20 and 0.5/20 | startup, tt | timestep too small at 2.313 us of the 10 us supply ramp, on an npn13G2 of the core |
| first inverters 1/20 and 0.5/20 | loop_stability and dcpsr, tt | gmin stepping, source stepping and the transient operating point failed |
| first inverters 0.3/6 and 0.3/12 | startup, slow | timestep too small at 23.05 us of the 100 us supply ramp with EN low |
| first inverters 0.3/6 and 0.3/12 | loop_stability, tt | operating point failed as above; dcpsr converged |

**Cause:** Both start-up failures were rerun to just before the stop from the failing runs' own netlists. With the 20 um devices at tt, 2.0 us into the ramp (VDD 0.66 V, EN following it), ENI was still at 0.17 V and ENB at 0.27 V, because the large gates coupled ENI up with the ramp and the subthreshold current could not pull it back. The previous single inverter held ENB at 0.002 V there. With the narrow devices at slow and EN low, ENI sat at 0.38 V, ENR at 0.43 V and ENB at 0.26 V with VDD at 0.6 V, so the chain held no defined state during the ramp. The half-level enable changed the trajectory of the whole sensor near zero current, where the npn13G2 model stalls. No physical cause was found for the failed operating points: the 1.3 Mohm pull-downs alone or the input stages alone let dcpsr converge, and an ideal 1.3 Mohm resistor in place of the rhigh pull-downs failed loop_stability in the same way.

**Fix:** The first inverters are 0.3/6 and 0.3/12, with the W/L and so the crowbar current of the first version at about a fifth of its gate area, and a 37 fF cap_cmim from ENI to VDD holds ENI at VDD during the ramp, so the sensor is off until the input stage drives. Both ramp cases were rerun at the three corners from the failing netlist with the capacitor added and ran to the end. In the ramp with EN high at tt, ENB peaked at 0.87 V and fell below 0.1 V at 2.67 us. The whole startup bench then met its row at every corner (0.021 % at tt, 0.213 % at slow, 0.010 % at fast). loop_stability now starts its operating point from the nodesets that the function and ripple benches use, and it gives the same operating point and phase margin as before the input stages (VPTAT 1.2011 V, 62.713 degrees at tt).
