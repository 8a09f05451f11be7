# Filter area and ripple shift

The filters CQ, CFI and CF in ptat_core are sized by sizing/filters.py from a rectification model whose node ripple is measured, not estimated. benches/blocks/ripple_ac.sp runs both sensors at tt, 3.0 V and 27 C with 1 V of ac on the supply behind each 10 ohm feed, one point a decade from 1 MHz to 1 GHz. The same deck drives 1 A of ac across the place of each filter capacitor in turn, so the script can change any filter by the compensation theorem and keep the rest of the network exact. `make sizing` runs the deck before the script, and a missing or garbled output stops the script.

## Model

Every path is a mean shift at VPTAT in C, with the node ripple scaled to 100 mV at the supply.

| Path | Mean shift | Parameters from the ac run |
| --- | --- | --- |
| Junction | -(\|v_VA\|^2 - \|v_QB\|^2) / (4 n VT) of delta-VBE | n from Q1's ic/gm |
| Input pair | (\|v_INP-TAIL\|^2 - \|v_INN-TAIL\|^2) / (4 n VT) of delta-VBE | n from XM1's ids/gm |
| Mirror gate | n VT \|v_PGATE-VDD\|^2 / (2 Vov^2) times 2 % mismatch | Vov = 2 ids/gm of xm1a |
| Tap | sum over the selected switches of Re(v_g (v_near - v_far)*) / (2 Vov) at VTAP | Vov from each switch |

The mirror holds the junction currents, so the loop settles at a current whose drop across R1 is short by the difference of the two junction shifts. A delta-VBE error reaches VPTAT through VPTAT/delta-VBE of the operating point and is divided by S_nom. In the tap path v_g is the switch gate less its channel mid-point, and the switches carry no dc current, so the conductance ripple mixed with the ripple across each switch must average to zero. The body effect of the switches is left out. The mirror mismatch is assumed because an ac run cannot see it. The buffer path (under 0.02 C in doc/failures/ripple-attempts.md) is not modelled.

## Prediction against the transistor level

`python3 sizing/filters.py` (model) beside the ripple bench (`signoff sim signoff/caution_therm.toml ripple --corner tt --at fripple=F --at vdd=3.0`, recorded on 2026-12-25), tt, 3.0 V, schematic.

| Frequency | Sensor | Junction (C) | Tap (C) | Model (C) | Transistor (C) |
| --- | --- | --- | --- | --- | --- |
| 100 MHz | filtered | -0.102 | +0.244 | +0.142 | +0.071 |
| 100 MHz | plain | -0.731 | +0.237 | -0.495 | -0.545 |
| 1 GHz | filtered | -0.081 | +0.234 | +0.153 | not run |
| 1 GHz | plain | -5.727 | +0.235 | -5.492 | not run |

The input pair and mirror gate paths are under 0.001 C in every case. The junction path agrees with the core path of the transient probe at 100 MHz (-0.108 C), and the tap path is 27 % above the probe's 0.192 C, so the filtered total, a difference of two paths, is twice the transistor figure. The node ripple of the ac run matches the transient probe within 3 % on VA, QB, TAIL, IOUT, R2B and VTAP at 100 MHz.

## Sizing

Only the junction, input pair and mirror gate paths depend on these filters, so they are judged together as a sum of magnitudes against half of the 0.25 C row, worst over 1 MHz to 1 GHz. No credit is taken for the tap path's opposite sign, because it comes from the string and its share changes over the corners.

| Filter | Placed | Least from the model | What sets the placed value |
| --- | --- | --- | --- |
| CQ | 18 x 18 um | 17 x 17 um (0.118 C) | ripple, the junction path |
| CFI | 12 x 12 um | none (0.103 C without it) | neither; the input pair's own 5.67 pF sets the RFI pole at 10.8 MHz, 32 times the 335 kHz crossover, with or without CFI |
| CF | 40 x 40 um | none (0.087 C without it) | the loop's phase margin, 48.7 deg at 20 x 20 um and 60.25 deg at 40 x 40 um (tt), against a 50 deg limit |

CQ is the least area that meets the budget. CFI is not needed by the model, and removing it would have to be checked against the phase margin (the input filters cost 3 to 4 deg). CF is larger than ripple needs and is held by stability.

## Area table

Worst shift over 1 MHz to 1 GHz at tt, 3.0 V, one filter scaled at a time with the others as placed (`python3 sizing/filters.py`, model from the schematic ac run).

| Filter | Scale | Capacitance each | Area, all units | Core paths, worst | Total with tap, worst |
| --- | --- | --- | --- | --- | --- |
| CQ | 0.50 | 243 fF | 324 um^2 | 0.253 C | +0.020 C |
| CQ | 0.75 | 364 fF | 486 um^2 | 0.146 C | +0.101 C |
| CQ | 1.00 | 486 fF | 648 um^2 | 0.102 C | +0.153 C |
| CQ | 1.50 | 729 fF | 972 um^2 | 0.058 C | +0.195 C |
| CQ | 2.00 | 972 fF | 1296 um^2 | 0.037 C | +0.211 C |
| CFI | 0.50 | 108 fF | 144 um^2 | 0.102 C | +0.152 C |
| CFI | 0.75 | 162 fF | 216 um^2 | 0.102 C | +0.152 C |
| CFI | 1.00 | 216 fF | 288 um^2 | 0.102 C | +0.153 C |
| CFI | 1.50 | 324 fF | 432 um^2 | 0.101 C | +0.153 C |
| CFI | 2.00 | 432 fF | 576 um^2 | 0.101 C | +0.154 C |
| CF | 0.50 | 1200 fF | 800 um^2 | 0.097 C | +0.153 C |
| CF | 0.75 | 1800 fF | 1200 um^2 | 0.100 C | +0.153 C |
| CF | 1.00 | 2400 fF | 1600 um^2 | 0.102 C | +0.153 C |
| CF | 1.50 | 3600 fF | 2400 um^2 | 0.105 C | +0.152 C |
| CF | 2.00 | 4800 fF | 3200 um^2 | 0.107 C | +0.152 C |

Note that a larger CQ moves the signed total away from zero, because it removes the junction path that partly cancels the tap path at tt. The string capacitors on IOUT and R2B, not these filters, are the way to reduce the tap path. The model was run at tt only, and the 1 GHz transistor figures were not in at the time of this table.
