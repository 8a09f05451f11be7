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

## State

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
