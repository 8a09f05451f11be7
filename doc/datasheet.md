# caution_therm datasheet

caution_therm is a PTAT temperature sensor for the laser-driver and SerDes die of an optical transceiver, built in IHP SG13G2. It gives a voltage VPTAT of about 4.0 mV/K (1.20 V at 27 C) to a neighbouring ADC and sources a PTAT bias current IBIAS into the same ADC. The core is a delta-VBE loop of npn13G2 in a 1:8 common-centroid array (4 and 32 devices, with Q1's branch at three units of current, a density ratio of 24) with a cascoded sg13_hv PMOS mirror, closed by a folded-cascode amplifier. VPTAT is taken from a 32-tap trim string in the output branch and driven onto the ADC's sampling capacitor by a two-stage Miller buffer.

A 100 mV peak supply ripple at 1, 10 and 100 MHz and 1 GHz shifts the mean of VPTAT by at most 0.25 C (0.231 C worst in run 10, extracted core). The ripple itself also reaches VPTAT (Integration). A plain delta-VBE loop rectifies such ripple, because the square-law devices and the junctions turn gate-source and base-emitter ripple into a DC shift of current. caution_therm removes that shift with RC gate-source low-pass filters on the mirror gates (RF, CF), on the loop amplifier inputs (RFI, CFI) and on the trim switches' select rail (VSEL), with a capacitor on the amplifier's input tail (CTAIL) and with capacitors across the two core junctions (CQ). All of them are placed in the drawn core, ptat_core.

## Block diagram

```
 VDD ---+-------------+---------------------+------------------+
        |             |                     |                  |
     startup      ptat_core (drawn)      loop_ota          out_buffer
   (PGATE, PCAS,   Q1, Q2, R1, mirror,   folded cascode    two-stage Miller
    ENB)           RF/CF, RFI/CFI, CQ     INP INN -> CTRL   VTAP -> VPTAT ---> VPTAT (2 pF)
        |             |    |                                   ^
  EN ---+             |    +-- IOUT --> trim_mux (32 taps) ----+
                      |                 TRIM4..TRIM0
                      +-- IBIAS -----------------------------------------------> IBIAS (ADC diode)
```

The drawn core measures 373.5 um by 146.0 um (54532 um2, `signoff run signoff/ptat_core.toml` of run 6, doc/layout.md).

![ptat_core as drawn](../layout/ptat_core.png)

## Pins

| Pin | Direction | Description |
| --- | --- | --- |
| VDD | supply | 3.0 to 3.6 V |
| VSS | ground | substrate and return |
| EN | input | enable, static VDD-level CMOS, high is on |
| TRIM4..TRIM0 | input | static slope trim, VDD-level, code 16 nominal |
| VPTAT | output | PTAT voltage, S_nom = 4.00347 mV/K |
| IBIAS | output | PTAT current sourced into the ADC |

## Operating conditions

| Parameter | Condition |
| --- | --- |
| Supply VDD | 3.0 to 3.6 V from a 10 ohm source |
| Supply ripple | 100 mV peak from 1 MHz to 1 GHz at the source, ahead of its 10 ohm |
| Junction temperature | -40 to 125 C |
| VPTAT load | 2 pF (the ADC's sampling capacitor) |
| IBIAS load | the ADC's diode-connected sg13_hv_nmos (4 um / 2 um) |

## Static inputs

EN and TRIM4..TRIM0 are VDD-level CMOS inputs. Each is read through a long-channel inverter and a restoring inverter on VDD before it reaches any switch, and has a 1.3 Mohm pull-down to VSS.

| Parameter | Min | Typ | Max | Unit | Condition |
| --- | --- | --- | --- | --- | --- |
| VIH | 0.7 VDD | | | V | EN, TRIM4..TRIM0 |
| VIL | | | 0.3 VDD | V | EN, TRIM4..TRIM0 |
| Input switching point | 0.454 VDD | 0.465 VDD | 0.475 VDD | V | first inverter |
| Input current, pin high (pull-down) | 1.6 | 2.5 | 4.7 | uA | each input |
| Input stage current, pin at VIL | | 0.17 | 0.36 | uA | each input, from VDD |
| Input stage current, pin at VIH | | 0.11 | 0.23 | uA | each input, from VDD |

The switching point and currents come from `python3 benches/blocks/run.py benches/blocks/pin_input.sp --corner C` (schematic), at tt for the typical column and at slow and fast, each at -40 and 125 C and 3.0 and 3.6 V, for the limits. A floating EN reads low, so the sensor is off, and a floating TRIM pin reads 0 (pin_levels bench, floating cases). The VPTAT shift with every pin at VIH or VIL and the supply current with EN at VIL are rows of the characteristics table.

## Electrical characteristics

The corners are tt (27 C, 3.3 V), slow (ss, -40 C, 3.0 V, resistors, capacitors and bipolars at wcs) and fast (ff, 125 C, 3.6 V, bcs). Minimum and maximum are taken over the three corners and, where the Samples column says so, over 30 fixed-seed mismatch samples at each corner. Typical is tt without mismatch, and for the ripple rows the worst point at tt. Every figure is from run 10 (`.ci/run` on a clean clone, `signoff run signoff/caution_therm.toml`, commit eed66da, 2026-12-26) unless the row says otherwise. "Extracted core" means that ptat_core is simulated from its extracted netlist (capacitance only) and loop_ota, startup, trim_mux and out_buffer from their schematics; the sign-off table calls these runs schematic because not every cell is drawn.

| Parameter | Min | Typ | Max | Unit | Samples | Netlist |
| --- | --- | --- | --- | --- | --- | --- |
| VPTAT at 27 C, trimmed code | 1.1988 | 1.2011 | 1.2043 | V | yes | extracted core |
| VPTAT slope, -40 to 125 C end points | 3.959 | 4.003 | 4.054 | mV/K | yes | extracted core |
| Trim code found at 27 C | 8 | 16 | 28 | | yes | extracted core |
| Error from the nominal line after the 27 C trim, -40 to 125 C (limit 2.0) | 0.060 | 0.096 | 1.34 | C | yes | extracted core |
| Shift of VPTAT's mean under 100 mV peak ripple at the source, 1 MHz to 1 GHz, VDD 3.0 and 3.5 V (limit 0.25) | 0.00013 | 0.193 | 0.231 | C | no | extracted core |
| Supply EMIRR, 100 mV peak, 1 MHz to 1 GHz | 40.7 | 42.2 | 105.5 | dB | no | extracted core |
| Same shift without the filters (caution_therm_plain, for comparison) | 0.0077 | 5.13 | 7.11 | C | no | schematic |
| DC supply sensitivity, 3.0 to 3.6 V, per 100 mV (limit 0.1) | 0.00048 | 0.00048 | 0.0013 | C | no | extracted core |
| VPTAT error from 20 us after a 10 us supply ramp, and from 10 us after EN rises (limit 1) | 0.011 | 0.022 | 0.24 | % | no | extracted core |
| Power-up from zero, worst of 30 samples a corner (project row, limit 1) | 0.0036 | | 0.455 | % | yes | extracted core |
| Supply current, IBIAS excluded (limit 100 at tt) | 48.2 | 68.1 | 99.7 | uA | no | extracted core |
| Supply current with EN at 0.3 VDD, 3.0 and 3.6 V (project row, limit 3) | 0.28 | 1.56 | 2.19 | uA | no | extracted core |
| VPTAT shift with EN and TRIM at 0.7 and 0.3 VDD against the rails (project row, limit 0.25) | 0.000097 | 0.0011 | 0.0012 | C | no | extracted core |
| Smallest mirror cascode margin above saturation, 3.0 to 3.6 V, -40 to 125 C, codes 0 and 31 (project row, limit 0.1) | 0.185 | 0.231 | 0.269 | V | no | extracted core |
| IBIAS into the ADC diode | 7.25 | 10.19 | 14.77 | uA | no | extracted core |
| Core loop phase margin (limit 50) | 62.8 | 62.8 | 63.2 | deg | no | extracted core |
| Core loop unity-gain frequency (run 6) | 281 | 302 | 307 | kHz | no | extracted core |
| Buffer phase margin into 2 pF (limit 50) | 77.2 | 78.9 | 79.1 | deg | no | extracted core |
| Buffer unity-gain frequency (run 6) | 2.93 | 3.42 | 3.74 | MHz | no | extracted core |
| Output noise, 1 Hz to 10 kHz, .noise estimate | 0.025 | 0.029 | 0.035 | C rms | no | extracted core |
| Model against transistors, VPTAT from -40 to 125 C at the transistors' code (model.max_error_c, limit 0.3) | 0.0124 | 0.0143 | 0.0193 | C | no | model against extracted core |
| Model over transistors, rectified shift of the plain sensor at 3.0 V and 100 MHz (model.rect_ratio, stretch 0.5 to 2) | 0.810 | 1.58 | 1.58 | | no | model against schematic |
| Error after the 27 C trim over 1000 mismatch draws a corner (`make model-yield`, on run 6's fits) | | 0.439 mean | 1.95 worst | C | draws | model |

The model rows come from run 10's model bench, and the yield row from `make model-yield` on run 6's fits (doc/model.md).

Supply current and IBIAS are read at the end of the start-up bench's ramp case, so their minimum is at slow (-40 C, 3.0 V) and their maximum at fast (125 C, 3.6 V). The largest temperature error is a fast-corner sample, and the nominal fast corner reads 0.59 C. The supply current at fast includes the 2.5 to 4.7 uA that TRIM4's pull-down draws from the supply, to which the bench ties the pin. The smallest EMIRR is at slow, 1 GHz and 3.0 V, and EMIRR is 20 log10(100 mV / |shift x S_nom|).

## Trim

The slope is trimmed once, at 27 C. The code is searched with a binary search on TRIM4..TRIM0, most significant bit first: a trial code is kept when VPTAT is at or below the target S_nom x 300.15 K (1.20164 V), and the result is then compared with the next code up, keeping the one whose VPTAT is nearer the target. S_nom is the value in benches/params.sp, and the search is the one in benches/function.sp. The residual offset VPTAT(27 C) - S_nom x 300.15 K is stored with the code and subtracted from every later reading, so the temperature is (VPTAT - offset) / S_nom - 273.15 K.

A higher code raises VPTAT. One step is about 0.45 % of the slope (0.445 to 0.455 % at the corner crossings, `make crossings`, schematic trim_mux, doc/corner_crossings.md), and the search found codes from 8 to 28 over the 90 mismatch samples of run 7.

## Integration

- VPTAT is designed for the 2 pF sampling load. Only a static 2 pF load has been simulated. How fast VPTAT recovers when the ADC switches on a sampling capacitor at another voltage has not been simulated, so no acquisition time is given. A larger or resistive load has not been simulated either.
- The ripple itself also reaches VPTAT, least attenuated at 1 MHz, so the ADC must average each reading over many periods of the lowest ripple frequency, or filter VPTAT, to stay within the ripple row's shift of the mean.
- IBIAS is sourced from two cascoded mirror units and must be returned to VSS through the ADC's own diode. Over 0 to VDD - 0.7 V on the pin it changes by 0.088 % at tt, 0.0067 % at slow and 0.29 % at fast, and VPTAT by under 0.03 uV (`python3 benches/blocks/run.py benches/blocks/ibias_compliance.sp --corner C`, code 16, schematic core).
- EN and TRIM4..TRIM0 are static VDD-level inputs with the levels of the static inputs table, driven through 1 kohm in the benches. A pin held high draws its pull-down current from the driver. No bench changes the code while the sensor runs.
- With EN low, PGATE is pulled to VDD, so every mirror branch including IBIAS is off, and VPTAT is pulled to VSS (2.2 nV at the end of the start-up bench's 2 ms EN-low phase at tt).
- VPTAT is within 1 % of its final value 20 us after the start of a 10 us supply ramp with EN tied to VDD, and 10 us after EN rises at a steady supply, and stays within it to the end of the run (worst 0.24 %, slow).
- During the supply ramp VPTAT overshoots to about 2 V at slow and 1.9 V at tt before it settles (start-up plot below). Readings taken in the first 20 us after the ramp starts are not valid.

## Devices above the process rating

The sg13_hv devices are rated for 3.3 V, while VDD reaches 3.6 V. The table covers the static states, with EN high and with EN low, and one start-up state, xmlp's, from the stress run named below. The voltages during supply ramps and EN edges on the present design are not in it. The input inverters and the trim NOR gates are listed from their netlists. The rows for ptat_core's mirror cascodes, loop_ota's input pair, tail, cascodes and bias devices, and out_buffer's xpull and xtail come from operating points of the whole sensor at 3.6 V, code 16, with EN low. loop_ota's tail device XMT1 is above 3.3 V at tt and at slow process and temperature, not at fast; the other devices in these rows were read at fast. The other devices come from the stress run `python3 benches/blocks/run.py benches/blocks/startup_stress.sp --corner fast` (3.6 V, 125 C, schematic, doc/startup.md), which ramps the supply, holds EN low for 500 us and raises it again, and found them above the 3.3 V for which sg13_hv devices are specified. The stress run has not been repeated since the input stages were added. A static input sees its voltage for as long as the supply is up, a power-down switch for as long as EN holds it off or on, and an EN-low stack for as long as EN is low. No lifetime figure for 3.6 V on these devices was taken from the kit's documents, so the list is for the integrator's reliability review.

| Device | Cell | Voltage above 3.3 V | Condition |
| --- | --- | --- | --- |
| EN input and ENB inverters (xmeip, xmein, xmerp, xmern, xmenp, xmenn) | startup | Vgs and Vds up to VDD | static input |
| TRIM input inverters (xinp, xinn, xrsp, xrsn, bits 0 to 4) | trim_mux | Vgs and Vds up to VDD | static input |
| NOR gates and their enable devices on VSEL (xinvp, xinvn, xbufp, xbufn, xinve, xbufe, xinvf, xbuff) | trim_mux | Vgs up to VSEL, which sits at VDD | static input |
| power-down switches xmref, xmpoff, xmxoff | startup | Vgs 3.60 V | EN low or high |
| power-down switch XMEN | loop_ota | Vgs 3.60 V | EN low or high |
| power-down switch xoff_out | out_buffer | Vgs 3.60 V | EN low or high |
| buffer switch xswitch | out_buffer | Vds 3.61 V | EN low |
| PGATE and PCAS injectors, upper devices | startup | Vds 3.59 V | EN low |
| detector cascode xmsb | startup | Vds 3.48 V | EN low |
| current limit output xmlp | startup | Vds 3.54 V | PCAS pulled down at start-up |
| mirror cascodes xm1b to xm11b | ptat_core | Vgd up to VDD | EN low |
| input pair XM1, XM2 | loop_ota | Vgs up to VDD | EN low |
| cascodes XMC1, XMC2, upper sink devices XMS1_1, XMS2_1, bias devices XMNP1, XMNQ1, XMNS1 | loop_ota | Vgd up to VDD | EN low |
| tail device XMT1 | loop_ota | Vds up to VDD | EN low, tt and slow |
| bias device xpull, tail source xtail | out_buffer | Vds up to VDD | EN low |

The off stacks do not share the rail evenly because leakage sets their middle node near one end. The trim pass switches stay at or below 3.26 V above the string, because their select rail VSEL is filtered.

## Plots

The plots were drawn from run 6's folders with `python3 scripts/datasheet_plots.py --runs build/signoff/caution_therm --model-sweep build/model/ripple_sweep.csv --label "run 6, commit e76ee9c, extracted core"`, after `make model-ripple` in the same clone (`make datasheet` runs both). Every plot names its source folder.

![VPTAT and its error after the 27 C trim](plots/vptat.png)

![Ripple shift and supply EMIRR](plots/ripple.png)

In the ripple plot, solid lines are the filtered sensor (extracted core) and dotted lines the plain sensor (schematic). Crosses are the model's shift at three points a decade (doc/model.md), from ac runs of the schematic core, so at 1 GHz the filtered sensor's crosses sit 25 to 35 % below the extracted points. The dashed line is the 0.25 C limit (40 dB).

![Start-up on a 10 us supply ramp](plots/startup.png)

![Core loop gain](plots/loop.png)

![Output buffer loop gain](plots/buffer.png)
