# Filter area and ripple shift

The filters CQ, CFI and CF in ptat_core are sized by sizing/filters.py from a rectification model whose node ripple is measured, not estimated. benches/blocks/ripple_ac.sp runs both sensors with 1 V of ac on the supply behind each 10 ohm feed, three points a decade from 1 MHz to 1 GHz (the sizing reads the four decade points), at tt, slow and fast and at 3.0 and 3.5 V (six runs of about 35 s). The same deck drives 1 A of ac across the place of each filter capacitor in turn, so the script can change any filter by the compensation theorem and keep the rest of the network exact. `make sizing` runs the six decks before the script, and a missing or garbled output stops the script. The script reads the filter values from ip/ptat_core.sp, so it follows the netlist as it stands.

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

`python3 sizing/filters.py` (model, present core) beside the ripple bench of the sign-off run of `.ci/run` on a clean clone started at 15:36 on 2026-12-25 (`signoff run signoff/caution_therm.toml`, the same deck as `signoff sim signoff/caution_therm.toml ripple --corner tt --at fripple=F --at vdd=3.0`), tt, 3.0 V, schematic.

| Frequency | Sensor | Junction (C) | Tap (C) | Model (C) | Transistor (C) |
| --- | --- | --- | --- | --- | --- |
| 100 MHz | filtered | -0.026 | -0.001 | -0.027 | -0.035 |
| 100 MHz | plain | -0.178 | +0.238 | +0.059 | +0.036 |
| 1 GHz | filtered | -0.119 | -0.000 | -0.119 | -0.125 |
| 1 GHz | plain | -5.151 | +0.237 | -4.914 | -4.939 |

The input pair and mirror gate paths are under 0.002 C in every case. With the select rail in ptat_core the filtered sensor's tap path is under 0.03 C at every corner, so its total is the junction path alone, and the model gives 0.77 and 0.95 times the transistor figure at 100 MHz and 1 GHz. The plain sensor keeps the tap path, and at 100 MHz its total is a difference of two paths (1.6 times the transistor figure). The worst case of the model, 0.140 C at slow, 3.0 V, stands beside 0.144 C from the ripple bench at slow, 3.0 V and 1 GHz in the same sign-off run. On the first landing's core the model gave twice the filtered transistor figure at 100 MHz, because there the filtered total was the difference of the junction and tap paths.

## Sizing

Only the junction, input pair and mirror gate paths depend on these filters. They are judged together as a sum of magnitudes against half of the 0.25 C row, worst over the six runs and 1 MHz to 1 GHz, which left the other half to the tap path before the select rail removed it. CF is held by the phase margin, CQ is sized without CFI, and CFI is then sized with that CQ.

| Filter | Placed | Least from the model | What sets the placed value |
| --- | --- | --- | --- |
| CQ | 18 x 18 um | 19 x 19 um (0.117 C) | ripple, the junction path at slow and 3.0 V |
| CFI | 12 x 12 um | none (0.117 C without it) | neither, because the input pair's own 5.69 pF sets the RFI pole near 10 MHz, about 32 times the 308 kHz crossover, with or without CFI |
| CF | 30 x 30 um | none (0.120 C without it) | the loop's phase margin, 62.6 deg at 30 x 30 um and 68.1 deg at 40 x 40 um (tt) with the 10u/8u mirror units, against a 50 deg limit and a 60 deg aim |

The placed CQ is one micrometre short of the least side for the half-row budget (0.139 C at slow and 3.0 V against 0.125 C). It meets the row itself, 0.144 C at slow, 3.0 V and 1 GHz in the transistor run, and it was left at 18 x 18 um in this revision. CFI is not needed by the model, and taking it out would have to be checked against the phase margin. CF is larger than ripple needs and is held by stability.

## Area table

Worst shift over the six runs and 1 MHz to 1 GHz, one filter scaled at a time with the others as placed (`python3 sizing/filters.py`, model from the schematic ac runs of the present core). The run that gives the worst figure is in parentheses.

| Filter | Scale | Capacitance each | Area, all units | Core paths, worst | Total with tap, worst |
| --- | --- | --- | --- | --- | --- |
| CQ | 0.50 | 243 fF | 324 um^2 | 0.371 C (slow, 3.0 V) | -0.371 C (slow, 3.0 V) |
| CQ | 0.75 | 364 fF | 486 um^2 | 0.215 C (slow, 3.0 V) | -0.216 C (slow, 3.0 V) |
| CQ | 1.00 | 486 fF | 648 um^2 | 0.139 C (slow, 3.0 V) | -0.140 C (slow, 3.0 V) |
| CQ | 1.50 | 729 fF | 972 um^2 | 0.071 C (slow, 3.0 V) | -0.072 C (slow, 3.0 V) |
| CQ | 2.00 | 972 fF | 1296 um^2 | 0.043 C (slow, 3.0 V) | -0.043 C (slow, 3.0 V) |
| CFI | 0.50 | 108 fF | 144 um^2 | 0.139 C (slow, 3.0 V) | -0.140 C (slow, 3.0 V) |
| CFI | 0.75 | 162 fF | 216 um^2 | 0.139 C (slow, 3.0 V) | -0.140 C (slow, 3.0 V) |
| CFI | 1.00 | 216 fF | 288 um^2 | 0.139 C (slow, 3.0 V) | -0.140 C (slow, 3.0 V) |
| CFI | 1.50 | 324 fF | 432 um^2 | 0.139 C (slow, 3.0 V) | -0.140 C (slow, 3.0 V) |
| CFI | 2.00 | 432 fF | 576 um^2 | 0.139 C (slow, 3.0 V) | -0.140 C (slow, 3.0 V) |
| CF | 0.50 | 675 fF | 450 um^2 | 0.141 C (slow, 3.0 V) | -0.141 C (slow, 3.0 V) |
| CF | 0.75 | 1012 fF | 675 um^2 | 0.140 C (slow, 3.0 V) | -0.140 C (slow, 3.0 V) |
| CF | 1.00 | 1350 fF | 900 um^2 | 0.139 C (slow, 3.0 V) | -0.140 C (slow, 3.0 V) |
| CF | 1.50 | 2025 fF | 1350 um^2 | 0.138 C (slow, 3.0 V) | -0.139 C (slow, 3.0 V) |
| CF | 2.00 | 2700 fF | 1800 um^2 | 0.138 C (slow, 3.0 V) | -0.138 C (slow, 3.0 V) |

On the present core the tap path is small at every corner, so the signed total follows the core paths, and CQ is the only filter whose area moves the worst shift.
