# Ripple over frequency

Filtered and plain sensor shifts under 100 mV peak of supply ripple at the fast corner and 3 V, schematic. The limit of the filtered sensor is 0.25 C.

Made by `make ripple-sweep CORNER=fast VDD=3 LOW=1e+06 HIGH=1e+09 JOBS=3` on 2026-12-25, one `signoff sim signoff/caution_therm.toml ripple` run a point.

| Ripple frequency | Filtered shift (C) | Plain shift (C) | Filtered within limit |
| --- | --- | --- | --- |
| 1 MHz | 0.0361 | 0.0358 | yes |
| 2 MHz | 0.0487 | 0.0449 | yes |
| 5 MHz | 0.0435 | 0.0179 | yes |
| 10 MHz | 0.0394 | 0.0293 | yes |
| 20 MHz | 0.0391 | 0.2008 | yes |
| 50 MHz | 0.0518 | 0.4481 | yes |
| 100 MHz | 0.0690 | 0.4832 | yes |
| 200 MHz | 0.0891 | 0.2126 | yes |
| 500 MHz | 0.1050 | 1.2737 | yes |
| 1 GHz | 0.1073 | 2.9050 | yes |
