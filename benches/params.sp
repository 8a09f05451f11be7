* nominal slope: vptat(27 c) / 300.15 k of the typical nominal design at code 16
* 1.20164 v / 300.15 k, from signoff sim signoff/caution_therm.toml function --corner tt --samples 0 (schematic)
.param snom=4.00347e-3
