# Ripple row: attempts after the buffer fix

The ripple row asks for at most 0.25 C at every corner, 3.0 and 3.5 V, 1 MHz to 1 GHz. These are the attempts made after the buffer's tail and tap capacitors (buffer-tail-ripple.md). All runs are `signoff sim signoff/caution_therm.toml ripple --corner C --samples 0 --at fripple=F --at vdd=V`, schematic.

## Attempt 1: loop amplifier tail capacitor and larger CQ

**Seen:** at tt, 3.0 V and 1 GHz the filtered sensor shifted by 0.131 C. A raw AC run of the filtered sensor at 1 GHz gave 6.7 mV on the loop amplifier's TAIL, which the input pair's 5 pF of gate capacitance and CFI handed to INN and INP and RFI on to VA, where CQ held it to 1.26 mV. Q1's base-emitter ripple is VA's while R1 keeps Q2's a tenth of it, and the square law put the shift of that path near 0.08 C.

**Tried:** 1 pF from TAIL to VSS in loop_ota and CQ from 18 x 18 to 26 x 26 um. In the AC run TAIL fell to 0.90 mV and VA to 0.33 mV.

**Result:** worse. The transient at tt, 3.0 V, 1 GHz gave 0.168 C, and the whole sign-off run with it gave 0.159 C at tt and 0.443 C at fast at 100 MHz, 3.0 V. The plain sensor, which shares loop_ota, fell from 5.43 to 0.081 C at tt and 1 GHz, so the tail path is the plain sensor's main one but not the filtered sensor's. Both changes were taken out again. With CQ at 26 x 26 alone, fast at 100 MHz and 3.0 V gave 0.427 C.

## Attempt 2: fast corner, 100 MHz, without the attempt 1 changes

**Seen:** 0.379 C at fast, 3.0 V and 100 MHz, against 0.0129 C for the plain sensor in the same run. An AC run at that corner showed less ripple on every core node of the filtered sensor than of the plain one (VA 1.65 against 3.74 mV, QB 0.62 against 1.18 mV, the input pair's gate-source ripple under 0.11 mV), so the shift does not follow the first-order ripple at the fundamental.

## Attempt 3: CTRL held to VDD

**Tried:** the filtered sensor's CTRL followed VDD at only 26 % at fast and 100 MHz, so the loop amplifier's PMOS output stack saw about 75 mV of drain-source ripple, which the plain sensor's CTRL, tied to PGATE, does not. 0.22 pF from CTRL to VDD (pole near 4 MHz with RF) raised CTRL to 86 % of the supply ripple.

**Result:** no change: 0.376 C at fast, 3.0 V, 100 MHz, and the loop's phase margin fell by about 2 degrees (56.8 deg at tt). The capacitor was taken out again.

## Diagnosis: one filter element out at a time

Four copies of the project, each with one element of ptat_core changed, were run at fast, 3.0 V and 100 MHz (same command):

| Change | Filtered shift (C) |
| --- | --- |
| none | 0.379 |
| CQ left out | 0.046 |
| CFI left out | 0.379 |
| RF a short and CF left out | 0.388 |
| RFI a short | 0.360 |

CQ alone makes the shift at fast and 100 MHz. At tt and 100 MHz the same copy without CQ shifted by -0.496 C (halves -0.495 and -0.498 C), against +0.0708 C with CQ in the whole sign-off run, so CQ adds a positive part of about 0.45 to 0.57 C that, at tt, nearly cancels a negative one of the junctions and the loop amplifier; at fast the balance is lost. cap_cmim is a linear capacitor in series with 55 mOhm in the kit's model, so CQ does not rectify by itself; it changes how the ripple divides between the junctions and the loop amplifier's inputs. The plan's reason for CQ is the 1 GHz case (design review finding 4), so CQ cannot simply go.

## State before the diagnosis

The ripple row is not met at fast and 3.0 V: 0.379 C at 100 MHz and 0.337 C at 1 GHz in the whole sign-off run of 2026-12-25 06:58; the other 22 points are 0.0027 to 0.121 C. Without CQ the copy gave 3.02 C at tt, 3.0 V and 1 GHz, so CQ cannot go. The row stays in signoff/pending. The probed runs below find the cause.

## Diagnosis by device

The filtered sensor alone was run under the ripple bench's supply, timing and averaging window, with zero-volt probes in copies of ptat_core and loop_ota under build/blocks/ (`python3 benches/blocks/ripple_probe.py --corner C --set vdd=3.0 --fripple 1e8`, schematic, C = fast and tt). Its VPTAT shift equals the whole sign-off run's at both corners (0.3792 C at fast, 0.0708 C at tt). Every mean shift is the average over the ripple window less the quiet baseline's, and the ripple is half the peak-to-peak swing over the window. The saturation margin is the smallest |vds| over the window less the device's own vdsat (PSP's vdss at the end of the run).

| Voltage | Mean shift, fast | Ripple (pk), fast | Mean shift, tt | Ripple (pk), tt |
| --- | --- | --- | --- | --- |
| xm1a vds | +130.0 uV | 15.24 mV | +191.4 uV | 15.86 mV |
| xm3a vds | +130.0 uV | 15.22 mV | +191.0 uV | 15.84 mV |
| xm1b vgs | +96.7 uV | 6.66 mV | +129.8 uV | 7.33 mV |
| xm3b vgs | +96.7 uV | 6.68 mV | +130.2 uV | 7.35 mV |
| q1 vbe (va) | -25.2 uV | 1.54 mV | -31.0 uV | 1.50 mV |
| q2 vbe (qb) | -11.0 uV | 0.57 mV | -12.5 uV | 0.54 mV |
| va - vb | +3.5 uV | 0.36 mV | +1.4 uV | 0.33 mV |
| vb - qb (r1) | -17.8 uV | 1.29 mV | -19.9 uV | 1.26 mV |
| inp - inn | -3.4 uV | 0.04 mV | -1.4 uV | 0.04 mV |
| xm1 vgs (inp - tail) | +17.3 uV | 0.10 mV | +19.9 uV | 0.11 mV |
| xm2 vgs (inn - tail) | +20.7 uV | 0.09 mV | +21.2 uV | 0.10 mV |
| tail | -45.7 uV | 2.22 mV | -51.9 uV | 2.18 mV |
| pgate - vdd | +49.1 uV | 0.86 mV | +52.5 uV | 0.84 mV |
| pcas - vdd | +226.7 uV | 21.90 mV | +321.2 uV | 23.18 mV |
| ctrl | +33.9 uV | 25.99 mV | +50.4 uV | 14.90 mV |
| ctrl - vdd | +29.8 uV | 81.70 mV | +46.3 uV | 86.50 mV |
| iout | -402.6 uV | 36.52 mV | -455.1 uV | 33.28 mV |
| r2b | -350.3 uV | 30.16 mV | -395.7 uV | 27.32 mV |
| vtap | +1511.5 uV | 3.15 mV | +334.6 uV | 5.00 mV |
| buffer xpair_p vgs (vtap - tail) | +32.5 uV | 2.41 mV | +75.7 uV | 4.15 mV |
| buffer xpair_n vgs (vptat - tail) | +20.3 uV | 0.51 mV | +21.0 uV | 0.55 mV |
| vptat - vtap (buffer) | -12.2 uV | 2.91 mV | -54.7 uV | 4.70 mV |
| vptat | +1499.2 uV | 0.91 mV | +279.9 uV | 0.76 mV |

| Device current | Quiet, fast | Mean shift, fast | Quiet, tt | Mean shift, tt |
| --- | --- | --- | --- | --- |
| xm1a | 7.304 uA | -1.75 nA (-240 ppm) | 5.031 uA | -1.82 nA (-361 ppm) |
| xm3a | 7.304 uA | -1.75 nA (-240 ppm) | 5.031 uA | -1.82 nA (-361 ppm) |
| q1 | 7.304 uA | -1.71 nA (-234 ppm) | 5.031 uA | -1.79 nA (-356 ppm) |
| q2 | 7.304 uA | -1.75 nA (-239 ppm) | 5.031 uA | -1.82 nA (-362 ppm) |
| xm1 (inp) | 2.438 uA | -0.55 nA (-224 ppm) | 1.647 uA | -0.59 nA (-358 ppm) |
| xm2 (inn) | 2.442 uA | -0.65 nA (-266 ppm) | 1.650 uA | -0.63 nA (-380 ppm) |
| xmt1 (tail) | 4.880 uA | -0.98 nA (-200 ppm) | 3.297 uA | -0.99 nA (-300 ppm) |

| Mirror device | Saturation margin on the ripple peak, fast | tt |
| --- | --- | --- |
| xm1a | 203 mV | 133 mV |
| xm3a | 202 mV | 133 mV |

The mean shifts of every core current are equal within 2 % and follow the shift across R1 exactly (-17.8 uV of 74.4 mV is -240 ppm at fast), so the core's part of the shift is set by VB - QB alone. That in turn is the junctions' rectification, because Q1 carries 1.5 mV of ripple against Q2's 0.55 mV and its base-emitter voltage falls by 25 to 31 uV, while the loop holds INP - INN within 3.4 uV. Q1's ripple current (314 nA at fast) is near what TAIL's 2.2 mV drives through the input pair's gate capacitance and RFI into VA, and the mirror's own current ripple (26 nA) is a tenth of it. The TAIL trial below confirms the path, since halving TAIL's ripple halves Q1's. The core path is therefore -0.10 C at both corners.

The positive part is not in the core. The output current's shift pulls IOUT and R2B down by 350 to 460 uV, yet VTAP rises by 1.51 mV at fast and 0.33 mV at tt. IOUT and R2B carry 27 to 37 mV of ripple, and the switch tree into the 0.5 pF of xtap_cap turns it into a mean shift of VTAP. The likely mechanism, not separated by a run, is that the selected switches' gates sit at VDD, so their on-resistance moves with the same ripple that the string carries. The buffer adds under 0.02 C. CQ's effect in the earlier attempts is most likely its effect on the core path. If the tap term is unchanged without CQ, the runs without it put the junction term near -0.43 C at fast and -0.69 C at tt, against a tap term of 0.48 and 0.19 C.

PCAS carries 22 to 23 mV of ripple against VDD, which reaches the cascodes' gate-source (6.7 to 7.4 mV) and the mirror's drain-source (15 to 16 mV). The mirror devices still keep 133 mV (tt) and 202 mV (fast) of saturation margin on the ripple peaks, and the mirror's current ripple is 0.4 to 0.7 % of its current, so this path is not what makes the shift.

### Trials

One change at a time in copies of ip/ptat_core.sp and ip/loop_ota.sp under build/trials/, same command with `--cell ptat_core=...` or `--cell loop_ota=...`, at 3.0 V and 100 MHz. The core path is the relative shift of the mirror current times VPTAT over S_nom, the tap path is VTAP's shift less the mean of the IOUT and R2B shifts over S_nom, and the buffer path is the shift of VPTAT - VTAP over S_nom. The three add up to the filtered shift within 0.001 C.

| Change | Corner | Filtered shift (C) | Core path (C) | Tap path (C) | Buffer path (C) | Q1 vbe ripple | xm1a vds ripple | IOUT ripple |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| none (committed design) | fast | +0.379 | -0.096 | +0.478 | -0.003 | 1.54 mV | 15.24 mV | 36.52 mV |
| none (committed design) | tt | +0.071 | -0.108 | +0.192 | -0.014 | 1.50 mV | 15.86 mV | 33.28 mV |
| 1 pF IOUT to VSS | fast | +0.074 | -0.096 | +0.170 | -0.001 | 1.54 mV | 15.58 mV | 5.08 mV |
| 1 pF IOUT to VSS | tt | -0.046 | -0.109 | +0.066 | -0.003 | 1.50 mV | 16.15 mV | 4.25 mV |
| 1 pF IOUT to VSS and 1 pF R2B to VSS | fast | -0.026 | -0.096 | +0.070 | -0.000 | 1.54 mV | 15.59 mV | 3.79 mV |
| 1 pF IOUT to VSS and 1 pF R2B to VSS | tt | -0.086 | -0.109 | +0.024 | -0.001 | 1.50 mV | 16.15 mV | 3.33 mV |
| 1 pF TAIL to VSS | fast | +0.435 | -0.039 | +0.478 | -0.003 | 0.75 mV | 15.25 mV | 36.52 mV |
| PCAS RC (180 kohm, 0.49 pF to VDD) | fast | +0.381 | -0.086 | +0.469 | -0.003 | 1.43 mV | 2.22 mV | 35.44 mV |
| PCAS RC (180 kohm, 0.49 pF to VDD) | tt | +0.082 | -0.094 | +0.187 | -0.013 | 1.38 mV | 1.85 mV | 32.00 mV |
| string capacitors and TAIL capacitor | fast | +0.029 | -0.040 | +0.070 | -0.000 | 0.75 mV | 15.60 mV | 3.79 mV |
| string capacitors and TAIL capacitor | tt | -0.012 | -0.034 | +0.024 | -0.001 | 0.72 mV | 16.16 mV | 3.33 mV |

The string capacitors remove the tap path (0.48 to 0.07 C at fast) and leave the core path, and the TAIL capacitor removes most of the core path (-0.10 to -0.04 C) and leaves the tap path. With both, no path is above 0.07 C at either corner. The PCAS filter cuts the mirror's drain-source ripple from 15 to 2 mV but moves the core path by only 0.01 C, which confirms that the cascode gate is not a path that matters. In that trial the PCAS rows of the probe still read the loop amplifier's side of the filter, so its cascode gate-source figures are not comparable and are left out.

The loop's phase margin at tt is 59.8 deg with the TAIL capacitor and 60.4 deg with the PCAS filter, against 58.4 deg for the committed design in doc/loop_ota.md (`signoff sim signoff/caution_therm.toml loop_stability --corner tt` in a copy of the project with the trial netlist, schematic). IOUT and R2B are outside the loop, so the string capacitors do not enter the phase margin, and they were not run through loop_stability.

The frequency sweep at fast and 3.0 V (doc/ripple_sweep.md, committed design) misses at 50 MHz as well, with 0.285 C. That point lies between the row's frequencies and was not probed.

The combined change was also run at fast and 50 MHz and at tt and 1 GHz (same command, `--fripple 5e7` and `--fripple 1e9`), and the committed design at fast and 50 MHz.

| Design | Corner, frequency | Filtered shift (C) | Core path (C) | Tap path (C) | Buffer path (C) | IOUT ripple | VTAP ripple |
| --- | --- | --- | --- | --- | --- | --- | --- |
| committed | fast, 50 MHz | +0.285 | -0.067 | +0.358 | -0.008 | 30.63 mV | 5.03 mV |
| string capacitors and TAIL capacitor | fast, 50 MHz | +0.011 | -0.032 | +0.043 | -0.000 | 3.85 mV | 1.95 mV |
| string capacitors and TAIL capacitor | tt, 1 GHz | +0.121 | -0.030 | +0.152 | -0.000 | 1.08 mV | 1.00 mV |

At 1 GHz the committed design gave 0.131 C (attempt 1), so the change helps little there. The string ends carry only 1.1 mV of ripple at 1 GHz, yet VTAP still rises by 0.48 mV, so at that frequency the tap path is fed inside the switch tree, most likely through the gate capacitance of the switches whose gates sit at VDD. The 1 GHz point stays within the limit, but the tap path is not small there. Holding the select lines to VSS through an RC at the switch gates is the next candidate, and it has not been tried.

### Proposed change

1 pF of cap_cmim (26 x 26 um) from IOUT to VSS and another from R2B to VSS, best placed in trim_mux at the ends of the string, and 1 pF of cap_cmim (26 x 26 um) from TAIL to VSS in loop_ota. With the string and R2 the string capacitors give a time constant near 0.1 us, which the start-up bench has not yet seen. None of this was run through the whole sign-off, and the change is not yet in ip/.

## Attempt 4: string ends, tail and select rail

The candidates were built as copies of ip/trim_mux.sp and ip/loop_ota.sp under build/trials/att4/, with ip/ left as committed:

| Candidate | trim_mux | loop_ota |
| --- | --- | --- |
| A | 1 pF cap_cmim (26 x 26 um) from IOUT and from R2B to VSS, at the two ends of the string | 1 pF cap_cmim (26 x 26 um) from TAIL to VSS |
| B | as A, and the select drivers' PMOS pull-ups (xinvp, xinve, xbufp, xbufe sources and n-wells) on a local rail VSEL, fed from VDD through rhigh w=0.5u l=40u (130 kohm at typ) with 1 pF cap_cmim from VSEL to VSS | as A |
| B2 | the select rail of B without the string capacitors | as A |
| C | per-line RC on the ten select lines | as A |

C was to be built only if B left the tap path above 0.05 C at 1 GHz. B leaves it at 0.0001 C, so C was not built. B2 was added when the string capacitors turned out to cost start-up settling (below).

### Probe runs

Command: `python3 benches/blocks/ripple_probe.py --corner C --set vdd=V --fripple F --cell trim_mux=build/trials/att4/trim_mux_b.sp --cell loop_ota=build/trials/att4/loop_ota_tail.sp` (trim_mux_vsel.sp for B2), schematic. The probe now prints the split into the core, tap and buffer paths as defined under Trials above. The rows of A are its earlier runs read again with `--data`.

| Candidate | Corner, supply, frequency | Filtered shift (C) | Core path (C) | Tap path (C) | Buffer path (C) | Q1 vbe ripple | TAIL ripple | IOUT ripple | VTAP ripple |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| A | fast, 3.0 V, 100 MHz | +0.029 | -0.040 | +0.070 | -0.000 | 0.75 mV | 0.98 mV | 3.79 mV | 1.85 mV |
| A | tt, 3.0 V, 100 MHz | -0.012 | -0.034 | +0.024 | -0.001 | 0.72 mV | 0.91 mV | 3.33 mV | 2.27 mV |
| A | tt, 3.0 V, 1 GHz | +0.121 | -0.030 | +0.152 | -0.000 | 0.65 mV | 0.89 mV | 1.08 mV | 1.00 mV |
| B | fast, 3.0 V, 100 MHz | -0.040 | -0.040 | -0.000 | -0.001 | 0.75 mV | 0.98 mV | 0.85 mV | 0.14 mV |
| B | fast, 3.0 V, 1 GHz | -0.044 | -0.044 | -0.000 | -0.001 | 0.71 mV | 0.97 mV | 0.75 mV | 0.14 mV |
| B | tt, 3.0 V, 1 GHz | -0.031 | -0.030 | -0.000 | -0.001 | 0.65 mV | 0.89 mV | 0.66 mV | 0.11 mV |
| B | slow, 3.0 V, 1 GHz | -0.035 | -0.035 | -0.000 | -0.000 | 0.60 mV | 0.84 mV | 0.59 mV | 0.09 mV |
| B | fast, 3.5 V, 1 GHz | -0.043 | -0.042 | -0.000 | -0.000 | 0.68 mV | 0.94 mV | 0.71 mV | 0.13 mV |
| B2 | fast, 3.0 V, 100 MHz | -0.042 | -0.040 | -0.002 | -0.001 | 0.75 mV | 0.98 mV | 5.86 mV | 0.36 mV |
| B2 | fast, 3.0 V, 1 GHz | -0.045 | -0.044 | -0.001 | -0.001 | 0.71 mV | 0.97 mV | 14.14 mV | 0.12 mV |
| B2 | tt, 3.0 V, 1 GHz | -0.032 | -0.030 | -0.000 | -0.001 | 0.65 mV | 0.89 mV | 13.25 mV | 0.09 mV |

With the select rail the tap path is gone at every point run. The select gates also coupled ripple into the string itself: with the rail alone IOUT carries 5.9 mV at fast and 100 MHz against 36.5 mV for the committed design, and 0.85 mV with the string capacitors as well. What remains is the core path alone, -0.030 to -0.044 C, a single term with no balancing partner. Its largest device term is Q1's base-emitter shift (-6.7 to -7.6 uV), driven by 0.84 to 0.98 mV on TAIL through the input pair's gate capacitance and RFI. A at fast and 1 GHz and B2 at slow and at 3.5 V were not run.

The core path follows TAIL's ripple almost in proportion: 1 pF on TAIL took TAIL from 2.2 to 0.98 mV and the core path from -0.096 to -0.040 C at fast and 100 MHz. From these two points TAIL already carries about 0.8 pF of its own, so halving the core path again (to about -0.02 C) would need about 2.8 pF on TAIL in place of 1 pF, a cap_cmim near 43 x 43 um. That is an estimate from two runs, not a run, and the loop's phase margin and the start-up settling below would have to be checked again. With the row at 0.25 C it is not needed.

### Sign-off benches

Each was run in a copy of the project under build/trials/ with the candidate netlists in its ip/, schematic. The committed figures are the project's recorded results (README.md), except start-up, which was run with the same command in a copy with ip/ as committed.

| Command | Figure | B | B2 | Committed |
| --- | --- | --- | --- | --- |
| `signoff sim signoff/caution_therm.toml ripple --corner fast --samples 0 --at vdd=3.0 --at fripple=1e8` | shift_c | 0.0403 C (halves -0.0403, -0.0404) | 0.0422 C (halves -0.0422, -0.0422) | 0.379 C |
| same | shift_plain_c | 0.0733 C | 0.0741 C | 0.0129 C |
| `signoff sim signoff/caution_therm.toml ripple --corner fast --samples 0 --at vdd=3.0 --at fripple=1e9` | shift_c | 0.0400 C (halves -0.0400, -0.0401) | not run | 0.337 C |
| same | shift_plain_c | 0.1000 C | not run | 3.62 C |
| `signoff sim signoff/caution_therm.toml function --corner tt --samples 0` | error_c, trim_code | 0.766 C, 16 | 0.766 C, 16 | 0.766 C, 16 |
| `signoff sim signoff/caution_therm.toml loop_stability --corner tt` | pm_deg | 59.77 deg | 59.76 deg | 60.25 deg |
| `signoff sim signoff/caution_therm.toml startup --corner slow` | settle_error_pct | none, the ramp case stopped | none, the ramp case stopped | 0.443 % |

The sign-off ripple bench agrees with the probe at fast and 100 MHz (0.0403 C for B and 0.0422 C for B2 in both) and reads 0.0400 C for B against the probe's 0.0443 C at 1 GHz. The plain sensor, which shares trim_mux and loop_ota, moved from 0.013 to 0.073 C (B) and 0.074 C (B2) at 100 MHz. It has no limit.

### Start-up at slow

Every copy with any of the changes stops in the startup bench's ramp case with "Timestep too small" at 2.51 to 2.57 us on xq1_1, the npn13G2 stop that the enable case already avoids with a slower ramp. The stop is numerical. The same bench with the ramp case's largest step cut from 50 to 25 ns (a trial copy of benches/startup.sp) runs through, with settle_ramp_pct 0.056 % for B and 0.041 % for B2 and idd_ua 38.789 uA for both, against 0.028 % and 38.789 uA for the committed design. In that copy B2 gave settle_error_pct 0.503 %, which meets the row. The enable case is a real loss. Its error 10 us after the EN edge, from the same command in copies with one part at a time, is:

| Copy | settle_enable_pct |
| --- | --- |
| committed | 0.443 % |
| select rail only | 0.443 % |
| TAIL capacitor only | 0.50 % |
| string capacitors only | 0.64 % |
| B2 (select rail and TAIL capacitor) | 0.503 % |
| B (all three) | 1.03 % |

The limit is 1 %, so B misses the startup row at slow while B2 keeps most of the committed margin. The string capacitors make most of the loss, and they are not needed once the select rail is in.

### EN low and power-up

The select lines were checked with benches/blocks/startup_stress.sp, which now also measures each select line with EN low, on the supply ramp and at the end (`python3 benches/blocks/run.py benches/blocks/startup_stress.sp --corner fast`, 3.6 V, 125 C, schematic, in this clone and in the copy with B2). With B2 every select line stays below 0.5 uV while EN is low, and the lines that are low in use stay below 0.12 V on the ramp, the same as the committed design. The lines end at the same levels, 0.15 mV below VDD for those that are high, which is the rail's drop at 125 C. The highest gate-source voltage of the pass switches against R2B falls from 3.43 to 3.19 V, because the select lines now lag the supply ramp through the rail's RC. B has the same rail and gave the same levels, with 3.23 V for the pass switches, in a trial copy of the deck.

### Choice

B2 is the recommended change: the select rail in trim_mux and 1 pF on TAIL in loop_ota, without the string capacitors. The startup bench's ramp case needs its largest step cut to 25 ns before the row can be measured with any of these changes. None of this has been through the whole sign-off run, and the change is not yet in ip/.

## Design change and state

The change that was built differs from the choice above in where the parts sit, after a review of the change: the select rail's resistor and capacitor (xrsel, xcsel) and the 1 pF TAIL capacitor (xctail) are in ptat_core's filter block, trim_mux takes VSEL as a port, and the plain sensor ties its VSEL to VDD and has no TAIL capacitor, so it keeps both paths for the side-by-side comparison. The core itself changed at the same time (Q1's branch at three units of current, 10u/8u mirror units, CF 30u x 30u; doc/error_contributors.md and doc/failures/restart-large-cf.md).

The ripple row is met at every point in the sign-off run of `.ci/run` on a clean clone (schematic; the figures per point are in the README). The worst points are 0.144 C at slow, 3.0 V, 1 GHz, 0.125 C at tt, 3.0 V, 1 GHz and 0.108 C at fast, 3.5 V, 1 GHz, and each is the core junction path alone, with the same sign at every corner. The sweep at fast and 3.0 V between the row's frequencies peaks at 0.107 C at 1 GHz (doc/ripple_sweep.md). The largest remaining term is Q1's base-emitter ripple, fed from TAIL through the input pair's gate capacitance and RFI; a larger CTAIL or CQ lowers it (doc/filter_area.md).
