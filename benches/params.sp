* nominal slope: vptat(27 c) / 300.15 k of the typical nominal design at code 16
* 1.20164 v / 300.15 k, from signoff sim signoff/caution_therm.toml function --corner tt --samples 0 (schematic)
.param snom=4.00347e-3

* trim range at code 16, as fractions of snom x t
* code k reads vptat(16) (1 + (k - 16) trim_step), so the trim brings a part onto snom x t only if its
* vptat at code 16 lies between snom t / (1 + 15 trim_step) and snom t / (1 - 16 trim_step)
* trim_step: one 3.91 um rppd segment against r2 and sixteen segments, 540 ohm in 117.9 kohm at tt
* and 27 c, 0.453 to 0.463 % over the resistor corners from -40 to 125 c
.param trim_step=4.58e-3
.param state_low={1/(1+15*trim_step)} state_high={1/(1-16*trim_step)}
* largest va - vb of a settled loop
.param state_offset=1m
