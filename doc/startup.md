# Start-up cell (startup)

The start-up cell takes the sensor out of its zero-current state at power-up and after EN rises, and it makes ENB for the loop amplifier and the output buffer. A weak reference current is compared with a copy of the core current. While the copy is the smaller, KICK is high and two stacked HV NMOS injectors pull PGATE and PCAS down, so the mirror units and their cascodes conduct. Once the core carries about half its normal current, the detector pulls KICK low and the loop amplifier takes over. A current limit pulls PCAS up if the core runs far above its normal current during the hand-over.

## Operation

The reference is two long PMOS diodes in series from the enable switch to VSS. Each takes about half the rail, so neither sees more than about VDD/2 from gate to source. A stacked copy of the pair sources the same current into KICK and holds it up to about 0.7 V on KICK, where the injectors start to conduct.

| Condition | Reference current (KICK at 0 V) |
| --- | --- |
| tt, 27 C, 3.0 V / 3.3 V / 3.6 V | 0.17 / 0.25 / 0.34 uA |
| slow, -40 C, 3.0 V / 3.6 V | 0.15 / 0.34 uA |
| fast, 125 C, 3.0 V / 3.6 V | 0.19 / 0.34 uA |

The detector is a tenth of a mirror unit on PGATE under its own cascode on PCAS, feeding an NMOS diode (DET) that is mirrored 3:2 onto KICK. The injectors therefore stay on until the core current exceeds about 6.7 times the reference current. The threshold rises with the supply, because the reference follows VDD and the core current does not, and it is highest against the core current at ff, -40 C and 3.6 V. With the first 1:1 copy the injectors stayed half on there (KICK at 0.59 V) and bent VPTAT by about 10 C; with 3:2 KICK sits at 0.058 V at that point (doc/failures/startup-cold-fast-injector.md). A 2:1 copy let go so early that the EN restart at slow overshot and missed the row.

Because the detector is cascoded by PCAS, a core whose cascodes are off reads as dead even when PGATE is low. Both injectors are driven by KICK, so PCAS is pulled down together with PGATE. This covers a restart after a long EN-low phase, in which PCAS has no bias current and rises to VDD.

The current limit compares a second copy of the detector current with eight reference units. The excess is mirrored ten times into PCAS, so the cascodes pinch off. The limit is 2.1 to 7.5 times the normal core current over the three corners and 3.0 to 3.6 V, so it is off in normal operation. It acts on PCAS rather than PGATE because any leak into PGATE becomes an offset of the loop amplifier (4 nA at fast moved VPTAT by 3 mV).

With EN low, PGATE is pulled to VDD, the reference is cut, KICK is held at VSS and ENB is high. ENB also powers down the loop amplifier's bias (BOTA) and the output buffer.

## Static inputs

EN and TRIM4..TRIM0 are static VDD-level CMOS inputs. Every pin is read through two inverters on VDD before it reaches a gate that a level between the rails could leave half on. The first inverter is narrow and long (PMOS 0.3/6, NMOS 0.3/12), so its crowbar current stays small with the pin at VIH or VIL, and the second (1/1, 0.5/1) restores its output to the rails. A 37 fF MIM capacitor from ENI, the first inverter's output in the start-up cell, to VDD holds ENI at VDD while the supply ramps, so the sensor stays off until the input stage can drive. It then starts as before, because ENI falls once VDD passes about 0.9 V at tt and the core needs more than that to conduct. In the start-up cell the restored enable ENR drives the power-down switch xmpoff, and a third inverter (xmenp, xmenn) makes ENB from ENR. In trim_mux the restored bits drive the NOR gates on the select rail VSEL, which therefore see rail levels and carry no static current. The input stages run from VDD rather than VSEL, because their crowbar current through the 130 kohm of VSEL would pull that rail down.

Each pin has a 1.3 Mohm rhigh pull-down (0.5/400 um) to VSS. A floating EN keeps the sensor off, and a floating TRIM pin reads 0. A pin driven high feeds 2.5 uA into its pull-down at tt and 3.3 V, and at most 4.7 uA at ff, 125 C and 3.6 V. The startup bench ties TRIM4 to the supply through 1 kohm, so this current is part of its idd_ua, which was 68.117 uA at tt (`signoff sim signoff/caution_therm.toml startup --corner tt --samples 0`, extracted core) against 65.57 uA without the input stages.

| Parameter | Min | Typ | Max | Unit | Condition |
| --- | --- | --- | --- | --- | --- |
| VIH | 0.7 VDD | | | V | EN and TRIM4..TRIM0 |
| VIL | | | 0.3 VDD | V | EN and TRIM4..TRIM0 |
| Input switching point | 0.454 VDD | 0.465 VDD | 0.475 VDD | V | first inverter |
| Crowbar current, pin at VIL | | 0.17 | 0.36 | uA | each input |
| Crowbar current, pin at VIH | | 0.11 | 0.23 | uA | each input |
| Pull-down current, pin high | 1.6 | 2.5 | 4.7 | uA | each input |

The switching point, crowbar and pull-down rows come from `python3 benches/blocks/run.py benches/blocks/pin_input.sp`, which sweeps TRIM0 of trim_mux alone through 1 kohm (schematic), at tt (27 C, 3.3 V) for the typical column and at slow and fast, each at -40 and 125 C and 3.0 and 3.6 V, for the limits. At VIH and VIL the restored bit stayed within 2 uV of its rail in every case. The EN stage has the same devices.

The pin_levels bench drives EN and every TRIM pin through 1 kohm at VIH and VIL, at codes 16 and 15 so that every TRIM pin is once high and once low, and compares VPTAT with the same code at the rails. It also takes the supply current from a 200 us transient with EN at VIL and the TRIM pins at VIH and VIL, and checks both floating cases. The on cases must show VA within 1 mV of VB and VPTAT within 8 % of S_nom x T, else shift_c prints failed. Results of `signoff sim signoff/caution_therm.toml pin_levels --corner CORNER --samples 0`, which runs the row's supplies 3.0 and 3.6 V, with the extracted core and the other blocks as schematics:

| Corner, supply | shift_c (C, limit 0.25) | idd_off_ua (limit 3) |
| --- | --- | --- |
| tt, 27 C, 3.0 V | 0.0012 | 0.60 |
| tt, 27 C, 3.6 V | 0.0008 | 1.56 |
| slow, -40 C, 3.0 V | 0.0001 | 0.28 |
| slow, -40 C, 3.6 V | 0.0001 | 1.03 |
| fast, 125 C, 3.0 V | 0.0004 | 1.11 |
| fast, 125 C, 3.6 V | 0.0006 | 2.19 |

The current with EN at VIL is the crowbar current of the six input stages and the leakage of the powered-down sensor. Its limit of 3 uA is the six stages at their largest crowbar current (2.2 uA) with 0.8 uA left for leakage. With all TRIM pins floating, VPTAT was within 5 uV of code 0 at the rails in every case. With EN floating behind a source at VDD, EN stayed below 7 uV and VPTAT below 1 uV at the end of the 200 us run.

With the raw pin on the gate of xmpoff (tests/faults/en_no_restore.patch, applied to a copy), EN at VIH turns the switch on against the loop. At tt and 3.6 V, EN at 2.52 V moved PGATE from 2.39 to 2.60 V and VPTAT from 1.201 to 0.478 V, with VA and VB 51 mV apart, so the bench prints shift_c = failed, and at 3.0 V the operating point was not found.

The following devices see the full supply from gate to source, so up to 3.6 V against the 3.3 V for which sg13_hv devices are specified:

| Device | Cell | Role |
| --- | --- | --- |
| xmeip, xmein, xmerp, xmern, xmenp, xmenn | startup | EN input inverters and the ENB inverter |
| xinp0..4, xinn0..4, xrsp0..4, xrsn0..4 | trim_mux | TRIM input inverters |
| xmpoff, xmxoff, xmref | startup | power-down switches |
| XMEN | loop_ota | power-down switch |
| xoff_bias, xoff_out, xswitch | out_buffer | power-down switches |
| xinve0..4, xbufe0..4, xinvf0..4, xbuff0..4 | trim_mux | enable devices of the NOR gates, on VSEL |
| xinvp0..4, xinvn0..4, xbufp0..4, xbufn0..4 | trim_mux | NOR gates on VSEL, with rail-level inputs |

The NOR gates of trim_mux run from VSEL, which carries no static current and so sits at VDD. They saw the full supply before the input stages were added too. The stress run of the next section has not been repeated with the input stages.

## Ports

| Pin | Direction | Description |
| --- | --- | --- |
| VDD | supply | 3.0 to 3.6 V |
| VSS | ground | |
| EN | input | enable, VDD-level CMOS, high is on, 1.3 Mohm pull-down |
| ENB | output | inverted EN to loop_ota and out_buffer |
| PGATE | inout | mirror gate, pulled down at start-up and to VDD with EN low |
| PCAS | inout | cascode gate, pulled down at start-up and up by the current limit |

## Devices

All devices are sg13_hv. Sizes are W/L in um.

| Device | Type | W/L | Reason |
| --- | --- | --- | --- |
| xrpd | rhigh | 0.5/400 | EN pull-down, 1.3 Mohm |
| xmeip, xmein | PMOS, NMOS | 0.3/6, 0.3/12 | EN input inverter, long for a small crowbar current at VIH and VIL |
| xceni | cap_cmim | 5/5 | holds ENI at VDD during the supply ramp |
| xmerp, xmern | PMOS, NMOS | 1/1, 0.5/1 | restores the enable to the rails (ENR) |
| xmenp, xmenn | PMOS, NMOS | 1/0.5, 0.5/0.5 | ENB inverter, input ENR |
| xmpoff | PMOS | 1/0.5 | PGATE to VDD with EN low, power-down switch, gate on ENR |
| xmxoff | NMOS | 0.5/0.5 | KICK to VSS with EN low, power-down switch |
| xmref | PMOS | 0.5/0.5 | cuts the reference with EN low, power-down switch |
| xmrd1, xmrd2 | PMOS | 0.3/10 | reference diode pair, about 0.25 uA at tt, each under VDD/2 |
| xmro1, xmro2 | PMOS | 0.3/10 | copy of the pair into KICK, holds its current to about 0.7 V |
| xmsa | PMOS | 2/4 | detector, a tenth of the 20/4 mirror unit |
| xmsb | PMOS | 1/1 | detector cascode on PCAS, a tenth of the 10/1 unit cascode |
| xmdet, xmkill | NMOS | 2/4, 3/4 | detector diode and its 3:2 copy on KICK |
| xmi1a, xmi1b | NMOS | 1/1 | PGATE injector, two stacked for the rail |
| xmi2a, xmi2b | NMOS | 1/1 | PCAS injector, two stacked for the rail |
| xmlr | PMOS | 2.4/10 | eight reference units, the threshold of the current limit |
| xmls | NMOS | 2/4 | copy of the detector current for the limit |
| xmlc | NMOS | 2/1 | cascode on the mid-rail node NRD, so the sink never holds the rail alone |
| xmld, xmlp | PMOS | 2/1, 20/1 | limit output mirror, ten times the excess into PCAS |

KICK carries an estimated 5 fF wire load. The cell draws about 1.5 uA at tt (reference pair, its copy into KICK, the detector and the limit sink).

## Results

The startup bench has two cases in one run. In the first, the supply ramps from 0 V to VDD in 10 us with EN tied to it, and the run goes on to 60 us. In the second, the supply comes up in 100 us with EN low, EN stays low until 2 ms and then rises in 100 ns through its 1 kohm source, and the run goes on to 2.05 ms. An operating point with EN low does not converge in ngspice, so the low phase is simulated rather than solved. The slower supply ramp of this case avoids a timestep failure of the npn13G2 at slow, 2.5 us into a 10 us ramp with EN low; only the steady EN-low state matters in this case.

The final value of each case is the mean VPTAT over its last 5 us. The error of a case is the largest distance of VPTAT from that final value, from 20 us to the end in the ramp case and from 10 us after the EN edge to the end in the EN case, in percent of the final value. A run whose final state is not the normal one prints the figure as failed (see State checks below). The bench prints settle_ramp_pct and settle_enable_pct, the worse of the two as settle_error_pct, and the supply current over the last 5 us of the ramp case, less the IBIAS current, as idd_ua.

Results of the bench as committed, with the pin input stages, the composite PCAS diode and the EN case's shunt, extracted core and the other blocks as schematics (`signoff sim signoff/caution_therm.toml startup --corner C --samples 0`, single runs beside clean-clone runs 7 and 8):

| Figure | tt | slow | fast |
| --- | --- | --- | --- |
| settle_ramp_pct | 0.0054117 | 0.24098 | 0.010507 |
| settle_enable_pct | 0.022146 | 0.1921 | 0.010757 |
| settle_error_pct (limit 1 %) | 0.022146 | 0.24098 | 0.010757 |
| idd_ua (limit 100 uA at tt) | 68.118 | 48.185 | 99.725 |
| final VPTAT, ramp / EN case (V) | 1.2011 / 1.2011 | 0.93161 / 0.93162 | 1.599 / 1.599 |
| VA - VB at the end, ramp / EN case (uV) | 4.1 / 3.3 | 1.7 / 0.9 | 13.4 / 12.4 |

At slow the ramp case's error is VPTAT at 20 us itself, 0.9339 V against 0.9316 V, still falling towards its final value. The supply current includes the pull-down current of TRIM4, which the bench ties to the supply (2.5 uA at tt). The bench took 2.0, 10.4 and 2.5 minutes at tt, slow and fast before these changes. In the same runs PCAS was at VDD at the end of the 2 ms EN-low phase at all three corners (pcas_off_v 3.3, 3.0 and 3.6 V).

## State checks

Every bench that reads a settled state also checks that the state is the normal one. A state counts as normal when both of the following hold at the end of the run, or at the operating point of loop_stability:

| Check | Limit |
| --- | --- |
| VPTAT at code 16 | from state_low x S_nom x T to state_high x S_nom x T, that is 0.9357 to 1.0791 times S_nom x T (1.1244 to 1.2967 V at 27 C) |
| VA - VB | at most 1 mV either way |

T is the run's temperature in kelvin, read from the ngspice variable temp that sign-off sets for the corner. The VPTAT range is the span that the 5-bit trim can bring onto S_nom x T. Code k reads VPTAT(16) (1 + (k - 16) s), where the step s is one string segment over R2 and sixteen segments (0.458 % at tt, 0.453 to 0.463 % over the resistor corners and temperature), so a part can be trimmed only if its VPTAT at code 16 lies between S_nom T / (1 + 15 s) and S_nom T / (1 - 16 s). The bounds and the offset limit are written once, in benches/params.sp (state_low, state_high, state_offset). VA and VB are probed on the core's labelled nets, v(xdut.xcore.va) and v(xdut.xcore.vb).

The checks catch the gross wrong states met so far: VPTAT settled at 3.03 V or 3.06 V is far above the upper bound, and a dead sensor reads near zero. A state close to the normal one is not caught by them. The injector left half on at ff and -40 C (doc/failures/startup-cold-fast-injector.md) bent VPTAT by about 10 C, 4 %, which lies inside the range, and so do two of the DC states of doc/failures/contributors-fallback-state.md.

In the startup benches a wrong state prints settle_ramp_pct, settle_enable_pct, settle_error_pct and, for the ramp case, idd_ua as failed. A run cut short does the same. In a trial copy of the startup bench with the ramp case's offset limit set to 1 nV, run at fast, settle_ramp_pct, idd_ua and settle_error_pct printed failed, settle_enable_pct kept its 0.0097 %, and sign-off judged the startup and supply_current rows not measured. In loop_stability the deck writes its operating point to state.txt, and benches/loop_gain.py, run with --state, prints pm_deg and ugf_hz as failed. At the loop's operating point (`signoff sim signoff/caution_therm.toml loop_stability --corner C --samples 0`, extracted core) VPTAT is 1.2011, 0.93162 and 1.5990 V and VA - VB is 4.0, 1.7 and 13.1 uV at tt, slow and fast, and pm_deg is 62.713, 63.049 and 63.146 deg. The check sits in the script because sign-off takes a post-processing script's figure over the deck's: in a trial copy of the deck with the offset limit set to 1 nV, the deck's own `pm_deg = failed` line was judged as 62.713 deg, the script's value.

## Power-up with mismatch

The row startup_mismatch runs benches/startup_mismatch.sp with 30 mismatch samples at tt, slow and fast. The deck is the ramp case alone: the supply ramps from 0 V in 10 us with EN and TRIM4 following it through 1 kohm, and the run ends at 60 us. It starts from the operating point at zero supply with no nodeset, and a failed operating point stops the run instead of falling back to a transient one, so a sample that powers up into another state shows it. The figure is settle_error_pct as in the ramp case, with the same state checks. The EN case stays in the nominal startup row only, because its 2 ms low phase is the long part of that bench.

Results (`signoff sim signoff/caution_therm.toml startup_mismatch --corner C`, 30 samples, extracted core, other blocks schematic, the deck as committed with KLU):

| Corner | Samples in the normal state | settle_error_pct, least to worst | Final VPTAT (V) | VA - VB (mV) | Core-minutes for 30 samples |
| --- | --- | --- | --- | --- | --- |
| tt | 30 of 30 | 0.0036 to 0.0081 % (sample 13) | 1.1424 to 1.2419 | -0.514 to 0.519 | 12 |
| slow | 30 of 30 | 0.134 to 0.455 % (sample 13) | 0.8852 to 0.9641 | -0.498 to 0.537 | 22 |
| fast | 30 of 30 | 0.0082 to 0.0171 % (sample 26) | 1.5223 to 1.6520 | -0.532 to 0.500 | 11 |

Below 0 C the deck holds the step to 10 ns, because two samples stopped at slow at 20 ns (doc/failures/startup-mismatch-cold-timestep.md). The deck factors its matrix with KLU at every corner, which gives the figures of the sparse solver and took a fifth of its time at slow (doc/run_time.md).

Every sample settled into the normal state. The lowest final VPTAT is 4.9 % below the nominal at tt and 5.2 % below S_nom x T at slow, against 6.4 % that the trim can take up, and the largest VA - VB is about half the 1 mV limit.

## Restart after a long EN-low phase

The case was raised in review: at the slow corner and a steady 3.0 V, EN is low for milliseconds, PCAS drifts towards VDD and the cascodes turn off, and a detector that sees only PGATE turns the injector off before any cascoded branch conducts. The second case of the startup bench is this case. At the end of the 2 ms low phase PCAS equals VDD at all three corners, and at slow VPTAT stays within 0.168 % of its final value from 10 us after the EN edge on.

For comparison, a raw run at slow with the PCAS injector removed and the detector cascode gate tied to VSS left VPTAT at 15 mV 50 us after EN rose, with PCAS still at 2.47 V and KICK low.

## Device voltages

The run benches/blocks/startup_stress.sp (`python3 benches/blocks/run.py benches/blocks/startup_stress.sp --corner fast`, 3.6 V, 125 C, schematic, run on the present core) ramps the supply with EN high, holds EN low from 60 to 560 us and raises it again. It prints the largest gate-source and drain-source voltage of each device over the whole run, and prints no figures if the run stops early. It uses gear integration as the sign-off runs do: with the default trapezoidal rule the npn13G2 stopped the run at the falling EN edge, and the earlier deck then printed figures of the cut run.

| Device | max abs Vgs (V) | max abs Vds (V) |
| --- | --- | --- |
| ENB inverter PMOS / NMOS | 3.600 / 3.600 | 3.600 / 3.601 |
| reference switch xmref | 3.600 | 0.551 |
| reference diodes xmrd1 / xmrd2 | 1.558 / 2.177 | 1.558 / 2.177 |
| reference copy xmro1 / xmro2 | 1.558 / 2.592 | 1.855 / 2.133 |
| detector xmsa / xmsb | 1.806 / 1.597 | 3.029 / 3.482 |
| detector diode xmdet / kill xmkill | 0.799 / 0.799 | 0.799 / 2.353 |
| PGATE injector top / bottom | 1.900 / 2.353 | 3.586 / 0.453 |
| PCAS injector top / bottom | 2.319 / 2.353 | 3.588 / 0.248 |
| limit xmlr / xmls / xmlc | 1.558 / 0.799 / 0.899 | 0.431 / 1.651 / 2.280 |
| limit xmld / xmlp | 0.498 / 0.498 | 0.498 / 3.542 |
| PGATE pull-up xmpoff | 3.600 | 1.806 |
| KICK pull-down xmxoff | 3.601 | 2.353 |
| loop_ota power-down XMEN | 3.601 | 1.670 |
| out_buffer xswitch / xoff_out | 3.039 / 3.601 | 3.612 / 3.029 |
| trim_mux first gates, PMOS (bits 0 to 3) / NMOS (bit 4) | 3.601 / 3.600 | 3.600 / 0.076 |
| trim_mux first gates, NMOS (bits 0 to 3) / PMOS (bit 4) | 0.002 / 0.002 | 3.663 / 3.602 |
| trim_mux pass switches, highest select line above R2B | 3.258, never above 3.3 V (3.432 for 83 ns before the select rail) | |

Gate-source voltage above 3.3 V is seen by the EN and TRIM input gates and by the power-down switches (xmref, xmpoff, xmxoff, XMEN, xoff_out). The pass switches' select lines are gated by ENB, so with EN low every select line is at VSS. Their drivers run from the select rail VSEL, which ptat_core filters with about 130 kohm and 1 pF, so when EN rises the select lines follow the rail's time constant while the string rises below them, and the highest line stays 3.258 V above R2B. Before the rail the lines reached VDD within nanoseconds and held 3.432 V for 83 ns, and without the ENB gating the pass switches held 3.60 V for the whole EN-low phase. Every other gate of the start-up cell stays below 2.6 V. The stacked branches do not share the rail evenly when they are off. With EN low the upper devices of the injector stacks, the detector cascode and the buffer switch hold 3.5 to 3.6 V from drain to source, because leakage sets the middle node near one end. The limit output xmlp is a single device from VDD to PCAS and holds 3.54 V while the injector pulls PCAS down. The drain-source rating of these devices should be checked against the process specification.

## Simulation notes

The npn13G2 stopped runs with timestep too small near zero collector current, at the start of the ramp and shortly after the EN edge, at a 100 ns or 200 ns step limit, and in the ramp case at 50 ns at -40 C with ff devices or 3.6 V (doc/failures/startup-cold-ramp-timestep.md). The bench holds the ramp case to 20 ns steps and the EN case to 50 ns. The EN case also puts 1 Tohm from every node to ground (`option rshunt=1e12`), which draws under 4 pA from any net: at ss, -40 C and 3.6 V the junction nets that drift during the EN-low phase otherwise stopped the run 40 ns after the edge, where a 5 us edge restarted the same state (doc/failures/crossing-restart-ss-cold.md). A failed operating point is not allowed to fall back to ngspice's transient operating point, and a run cut short or a measure that found nothing prints no figure.
