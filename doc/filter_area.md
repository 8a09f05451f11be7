# Filter area and ripple shift

The filters CQ, CFI and CF in ptat_core are sized by sizing/filters.py from a rectification model whose node ripple is measured, not estimated. benches/blocks/ripple_ac.sp runs both sensors with 1 V of ac on the supply behind each 10 ohm feed, one point a decade from 1 MHz to 1 GHz, at tt, slow and fast and at 3.0 and 3.5 V (six runs of about 35 s). The same deck drives 1 A of ac across the place of each filter capacitor in turn, so the script can change any filter by the compensation theorem and keep the rest of the network exact. `make sizing` runs the six decks before the script, and a missing or garbled output stops the script. The script reads the filter values from ip/ptat_core.sp, so it follows the netlist as it stands.

## Model

Every path is a mean shift at VPTAT in C, with the node ripple scaled to 100 mV at the supply. VT is taken at each run's temperature.

| Path | Mean shift | Parameters from the ac run |
| --- | --- | --- |
| Junction | -(\|v_VA\|^2 - \|v_QB\|^2) / (4 n VT) of delta-VBE | n from Q1's ic/gm |
| Input pair | (\|v_INP-TAIL\|^2 - \|v_INN-TAIL\|^2) / (4 n VT) of delta-VBE | n from XM1's ids/gm |
| Mirror gate | n VT \|v_PGATE-VDD\|^2 / (2 Vov^2) times 2 % mismatch | Vov = 2 ids/gm of xm1a |
| Tap | sum over the five selected switches of Re(v_g conj(v_near - v_far)) / (2 Vov), at VTAP | Vov from each switch |

The mirror holds the junction currents, so the loop settles at a current whose drop across R1 is short by the difference of the two junction shifts. A delta-VBE error reaches VPTAT through VPTAT/delta-VBE of the operating point and is divided by S_nom. In the tap path v_g is the switch gate less its channel mid-point. The switches carry no dc current, so the conductance ripple mixed with the ripple across each switch must average to zero, which moves VTAP from the string tap. The body effect of the switches is left out. The mirror mismatch is assumed because an ac run cannot see it. The buffer path (under 0.02 C in doc/failures/ripple-attempts.md) is not modelled.

## Prediction against the transistor level

`python3 sizing/filters.py` (model) beside the ripple bench (`signoff sim signoff/caution_therm.toml ripple --corner tt --at fripple=F --at vdd=3.0`, run on 2026-12-25), tt, 3.0 V, schematic.

| Frequency | Sensor | Junction (C) | Tap (C) | Model (C) | Transistor (C) |
| --- | --- | --- | --- | --- | --- |
| 100 MHz | filtered | -0.102 | +0.244 | +0.142 | +0.071 |
| 100 MHz | plain | -0.731 | +0.237 | -0.495 | -0.545 |
| 1 GHz | filtered | -0.081 | +0.234 | +0.153 | +0.096 |
| 1 GHz | plain | -5.727 | +0.235 | -5.492 | -5.492 |

The input pair and mirror gate paths are under 0.001 C in every case. At 100 MHz the junction path agrees with the core path of the transient probe (-0.108 C), and the tap path is 27 % above the probe's 0.192 C. The filtered total is a difference of these two paths, so it comes out at twice the transistor figure at 100 MHz and 1.6 times at 1 GHz. The plain sensor, where the junction path dominates, is within 10 % at 100 MHz and within 0.1 % at 1 GHz. At fast and 3.0 V the model gives +0.425 C against +0.379 C from the probe at 100 MHz. The node ripple of the ac run matches the transient probe within 3 % on VA, QB, TAIL, IOUT, R2B and VTAP at tt and 100 MHz.

## Sizing

Only the junction, input pair and mirror gate paths depend on these filters. They are judged together as a sum of magnitudes against half of the 0.25 C row, worst over the six runs and 1 MHz to 1 GHz. No credit is taken for the tap path's opposite sign, because the tap path comes from the string and its share changes over the corners. CF is held by the phase margin, CQ is sized without CFI, and CFI is then sized with that CQ.

| Filter | Placed | Least from the model | What sets the placed value |
| --- | --- | --- | --- |
| CQ | 18 x 18 um | 19 x 19 um (0.112 C) | ripple, the junction path at slow and 3.0 V |
| CFI | 12 x 12 um | none (0.112 C without it) | neither, because the input pair's own 5.67 pF sets the RFI pole near 10 MHz, about 30 times the 335 kHz crossover, with or without CFI |
| CF | 40 x 40 um | none (0.098 C without it) | the loop's phase margin, 48.7 deg at 20 x 20 um and 60.25 deg at 40 x 40 um (tt), against a 50 deg limit |

The placed CQ is one micrometre short of the least side (0.128 C at slow and 3.0 V against the 0.125 C budget). CFI is not needed by the model, and taking it out would have to be checked against the phase margin, since the input filters cost 3 to 4 deg. CF is larger than ripple needs and is held by stability.

## Area table

Worst shift over the six runs and 1 MHz to 1 GHz, one filter scaled at a time with the others as placed (`python3 sizing/filters.py`, model from the schematic ac runs). The run that gives the worst figure is in parentheses.

| Filter | Scale | Capacitance each | Area, all units | Core paths, worst | Total with tap, worst |
| --- | --- | --- | --- | --- | --- |
| CQ | 0.50 | 243 fF | 324 um^2 | 0.269 C (slow, 3.0 V) | +0.324 C (fast, 3.0 V) |
| CQ | 0.75 | 364 fF | 486 um^2 | 0.179 C (slow, 3.0 V) | +0.389 C (fast, 3.0 V) |
| CQ | 1.00 | 486 fF | 648 um^2 | 0.128 C (slow, 3.0 V) | +0.425 C (fast, 3.0 V) |
| CQ | 1.50 | 729 fF | 972 um^2 | 0.074 C (slow, 3.0 V) | +0.460 C (fast, 3.0 V) |
| CQ | 2.00 | 972 fF | 1296 um^2 | 0.049 C (slow, 3.0 V) | +0.476 C (fast, 3.0 V) |
| CFI | 0.50 | 108 fF | 144 um^2 | 0.128 C (slow, 3.0 V) | +0.425 C (fast, 3.0 V) |
| CFI | 0.75 | 162 fF | 216 um^2 | 0.128 C (slow, 3.0 V) | +0.425 C (fast, 3.0 V) |
| CFI | 1.00 | 216 fF | 288 um^2 | 0.128 C (slow, 3.0 V) | +0.425 C (fast, 3.0 V) |
| CFI | 1.50 | 324 fF | 432 um^2 | 0.127 C (slow, 3.0 V) | +0.425 C (fast, 3.0 V) |
| CFI | 2.00 | 432 fF | 576 um^2 | 0.127 C (slow, 3.0 V) | +0.426 C (fast, 3.0 V) |
| CF | 0.50 | 1200 fF | 800 um^2 | 0.122 C (slow, 3.0 V) | +0.426 C (fast, 3.0 V) |
| CF | 0.75 | 1800 fF | 1200 um^2 | 0.125 C (slow, 3.0 V) | +0.426 C (fast, 3.0 V) |
| CF | 1.00 | 2400 fF | 1600 um^2 | 0.128 C (slow, 3.0 V) | +0.425 C (fast, 3.0 V) |
| CF | 1.50 | 3600 fF | 2400 um^2 | 0.131 C (slow, 3.0 V) | +0.424 C (fast, 3.0 V) |
| CF | 2.00 | 4800 fF | 3200 um^2 | 0.134 C (slow, 3.0 V) | +0.423 C (fast, 3.0 V) |

A larger CQ moves the signed total away from zero, because it removes the junction path that partly cancels the tap path. The string capacitors on IOUT and R2B, not these filters, are the way to reduce the tap path, which alone gives 0.50 C at fast and 3.0 V in the model. The transistor figures were run at tt and 3.0 V only.
