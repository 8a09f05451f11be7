# Output noise by device

The noise row integrates the output noise of VPTAT from 1 Hz to 10 kHz and divides it by the nominal slope S_nom (3.9534 mV/K). Its stretch limit is 0.05 C rms. The sign-off noise bench reads 0.0439 C at tt, 0.0383 C at slow and 0.0523 C at fast (schematic), so the fast corner misses the stretch limit.

benches/blocks/noise_contributors.sp runs the same .noise analysis on the whole sensor at one corner and prints every noise generator of the noise2 plot, integrated over the band. benches/blocks/noise_contributors.py adds the generators of each device as powers and lists the devices by their share of the output noise power. The kit's OSDI devices print a device-level entry that is not the sum of their generators, so only the generators are added. The script checks that the generators sum to the printed total within 1 %, and it fails otherwise. The run uses the default sparse solver, because KLU breaks .noise.

Every figure below is schematic, without mismatch, from `make noise-contributors CORES=6` (`python3 benches/blocks/noise_contributors.py --cores 6`), which runs the deck at tt and fast through benches/blocks/run.py. The slow corner was not run. The totals equal the sign-off noise bench (173.60 uV rms, 0.0439 C at tt and 206.89 uV rms, 0.0523 C at fast).

## Largest devices

| Device | Block | tt (uV rms) | tt (C rms) | tt share (%) | fast (uV rms) | fast (C rms) | fast share (%) |
| --- | --- | --- | --- | --- | --- | --- | --- |
| xm2a (VB branch mirror) | ptat_core | 97.87 | 0.0248 | 31.8 | 117.91 | 0.0298 | 32.5 |
| xm3a (output branch mirror) | ptat_core | 33.01 | 0.0084 | 3.6 | 39.78 | 0.0101 | 3.7 |
| xm4a (output branch mirror) | ptat_core | 33.01 | 0.0084 | 3.6 | 39.78 | 0.0101 | 3.7 |
| xm1a (VA branch mirror) | ptat_core | 31.79 | 0.0080 | 3.4 | 38.28 | 0.0097 | 3.4 |
| xm1 (input pair) | loop_ota | 52.74 | 0.0133 | 9.2 | 59.34 | 0.0150 | 8.2 |
| xm2 (input pair) | loop_ota | 52.72 | 0.0133 | 9.2 | 59.30 | 0.0150 | 8.2 |
| xml2_1 (mirror load) | loop_ota | 46.81 | 0.0118 | 7.3 | 58.56 | 0.0148 | 8.0 |
| xml1_1 (mirror load) | loop_ota | 46.65 | 0.0118 | 7.2 | 58.31 | 0.0148 | 7.9 |
| xml2_2 (mirror load) | loop_ota | 39.08 | 0.0099 | 5.1 | 49.91 | 0.0126 | 5.8 |
| xml1_2 (mirror load) | loop_ota | 38.93 | 0.0098 | 5.0 | 49.68 | 0.0126 | 5.8 |

The same ten devices lead at both corners, in the same order. Device names are under xdut.xcore (ptat_core) and xdut.xota (loop_ota).

## By block

| Block | tt (uV rms) | tt (C rms) | tt share (%) | fast (uV rms) | fast (C rms) | fast share (%) |
| --- | --- | --- | --- | --- | --- | --- |
| loop_ota | 124.23 | 0.0314 | 51.2 | 147.96 | 0.0374 | 51.1 |
| ptat_core | 120.29 | 0.0304 | 48.0 | 143.49 | 0.0363 | 48.1 |
| out_buffer | 15.27 | 0.0039 | 0.8 | 17.73 | 0.0045 | 0.7 |
| trim_mux | 1.95 | 0.0005 | 0.0 | 2.52 | 0.0006 | 0.0 |
| startup | 0.01 | 0.0000 | 0.0 | 0.43 | 0.0001 | 0.0 |
| bench loads and sources | 0.00 | 0.0000 | 0.0 | 0.00 | 0.0000 | 0.0 |

## Poly resistors

Every rppd, rhigh and rsil instance of ptat_core (R1 as xr1a and xr1b in rppd with xr1c in rsil, R2 as xr2_1 to xr2_21, RF as xrf in rhigh, RFI as xrfia and xrfib) and trim_mux (xseg0 to xseg30) shows a non-zero noise contribution at both corners, so no kit resistor is silent in .noise. The script fails when one is. The largest are xr1a and xr1b (20.2 uV each at tt), xrfia and xrfib (14.2 uV each) and xr1c (6.6 uV). The string segments above the selected tap (xseg16 and up at code 16) contribute about 1e-10 V, because they sit in series with the output branch's current source and carry no signal to the tap.

## The largest term

xm2a, the 20u/4u mirror device of the VB branch, gives about a third of the output noise power at both corners, and 96 % of its own term is flicker noise (94.4 of 97.9 uV at tt). Its noise current flows through R1 into Q2, so it most likely appears at VB as a differential signal that the loop cannot remove and reaches VPTAT with the output branch's gain. The VA branch device xm1a drives Q1 without R1 and gives about a tenth of that power.

The term can be lowered in three ways, each of which changes the core:
- a larger gate area for the mirror units (flicker power falls as 1/(W L), so four times the area halves the term's voltage), at the cost of PGATE capacitance and so of the loop's dominant pole;
- an rppd degeneration resistor in the source of every mirror unit, which divides the device's noise current by about 1 + gm R and also improves the mirror's matching, at the cost of headroom in the branches;
- a lower gm/ID in the mirror (a longer device at the same width), which lowers the noise current for a given gate-referred flicker voltage.

Removing xm2a's term entirely would bring the fast corner from 0.0523 C to about 0.043 C, below the stretch limit. The loop OTA's mirror load (xml1_x, xml2_x, 2u/4u) is the next target: its four devices give 25 % of the power, almost all flicker (45.2 of 46.65 uV for xml1_1 at tt), and a larger area there costs little because the load sits at an internal node.
