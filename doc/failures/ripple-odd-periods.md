# Ripple bench: halves of half a period at 5 MHz

**Seen in:** `make ripple-sweep CORNER=fast VDD=3.0 LOW=1e6 HIGH=5e7`, schematic. The 5 MHz point gave no figure, because the halves of the averaging window read +0.129 C and -0.158 C and ripple_post refused the unsettled average (0.0129 C whole).

**Cause:** the window was max(1 us, 2 / fripple). At 5 MHz that is 5 periods, so each half held 2.5 periods, and the 0.9 mV of VPTAT ripple at the fundamental did not average out within a half. Every frequency where 1 us is an odd or fractional number of periods (3, 5, 7 MHz and so on) is affected. The row's own points (1, 10, 100 MHz and 1 GHz) hold an even number of periods and were never affected.

**Fix:** benches/ripple.sp and benches/blocks/ripple_probe.sp take the smallest even number of periods that fills 1 us, `2 / fripple * max(1, floor(fripple * 1u / 2 + 0.999))`. The window is unchanged at the row's points (2 us at 1 MHz, 1 us from 2 MHz up to 1 GHz). At 5 MHz it is 1.2 us, and the rerun sweep gave a settled figure there.
