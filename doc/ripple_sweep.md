# Ripple over frequency

Filtered and plain sensor shifts under 100 mV peak of supply ripple at the fast corner and 3 V, schematic. The limit of the filtered sensor is 0.25 C.

Made by `make ripple-sweep CORNER=fast VDD=3 LOW=1e+06 HIGH=5e+07` on 2026-12-25, one `signoff sim signoff/caution_therm.toml ripple` run a point.

| Ripple frequency | Filtered shift (C) | Plain shift (C) | Filtered within limit |
| --- | --- | --- | --- |
| 1 MHz | 0.0285 | 0.0499 | yes |
| 2 MHz | 0.0310 | 0.0370 | yes |
| 5 MHz | 0.0005 | 0.0189 | yes |
| 10 MHz | 0.0209 | 0.0503 | yes |
| 20 MHz | 0.1062 | 0.1206 | yes |
| 50 MHz | 0.2851 | 0.1924 | no |
