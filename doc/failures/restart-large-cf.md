# EN restart at slow with a larger CF

**Seen:** with Q1's branch at three mirror units the loop gain grows by ln 24 / ln 8, and the loop's phase margin fell to 51.4 deg at tt (crossover 447 kHz) with CF at cap_cmim 40u x 40u (`signoff sim signoff/caution_therm.toml loop_stability --corner tt`, schematic). CF at 56u x 56u restored 60.8, 62.4 and 59.9 deg at tt, slow and fast, but the restart after EN at slow then overshot: 2.40 % of the final VPTAT 10 us after the EN edge on a copy of the startup bench with a 300 us low phase, against the 1 % row and 0.47 % before the change, and the sign-off startup bench stopped with timestep too small 0.4 us after the edge. With CF at 48u x 48u the restart read 0.79 % at 55.5 deg of margin at tt. These runs were made by a review of the change, in a copy of the project (schematic).

**Cause:** the injectors pull PGATE down while the loop amplifier is still waking on its own bias, and a larger CF to VDD holds PGATE low for longer, so VPTAT overshoots and the loop has not recovered 10 us after the edge. The phase margin asked for the larger CF only because each mirror unit's transconductance sets the loop gain.

**Fix:** the mirror units were made 10u/8u (the same area as 20u/4u, a quarter of the W/L), which halves their gm/ID. The loop gain then falls below its first value, so CF could shrink to 30u x 30u (1.35 pF) for 62.6, 63.0 and 62.9 deg at tt, slow and fast. The longer unit needs more drain-source voltage, so the PCAS diode in loop_ota is 1u/20u and puts the mirror drains 0.62 V below VDD at slow. The start-up detector stays a tenth of a unit (1u/8u). The lower gm/ID also lowers the mirror units' share of the error spread, their largest contributor (doc/error_contributors.md).
