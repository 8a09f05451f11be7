# Output noise by device

The noise row integrates the output noise of VPTAT from 1 Hz to 10 kHz and divides it by the nominal slope S_nom (4.00347 mV/K). Its stretch limit is 0.05 C rms. Before the core change (Q1's branch at three units and 10u/8u mirror units) the sign-off noise bench read 0.0439 C at tt, 0.0383 C at slow and 0.0523 C at fast (schematic, whole sign-off run of 2026-12-25 06:58), so the fast corner missed the stretch limit. The figures of the present core are in the README's results table.

benches/blocks/noise_contributors.sp runs the same .noise analysis on the whole sensor at one corner and prints every noise generator of the noise2 plot, integrated over the band. benches/blocks/noise_contributors.py adds the generators of each device as powers and lists the devices by their share of the output noise power. The kit's OSDI devices print a device-level entry that is not the sum of their generators, so only the generators are added. The script checks that the generators sum to the printed total within 1 %, and it fails otherwise. The run uses the default sparse solver, because KLU breaks .noise.

Every figure below is schematic, without mismatch, from `make noise-contributors CORES=0,1` on the present core, which runs the deck at tt and fast through benches/blocks/run.py. The slow corner was not run.

## Largest devices

| Device | Block | tt (uV rms) | tt (C rms) | tt share (%) | fast (uV rms) | fast (C rms) | fast share (%) |
| --- | --- | --- | --- | --- | --- | --- | --- |
| xm2a (VB branch mirror) | ptat_core | 62.66 | 0.0157 | 30.2 | 79.23 | 0.0198 | 32.7 |
| xm1 (input pair) | loop_ota | 34.84 | 0.0087 | 9.3 | 39.18 | 0.0098 | 8.0 |
| xm2 (input pair) | loop_ota | 34.84 | 0.0087 | 9.3 | 39.18 | 0.0098 | 8.0 |
| xml2_1 (mirror load) | loop_ota | 31.04 | 0.0078 | 7.4 | 38.81 | 0.0097 | 7.8 |
| xml1_1 (mirror load) | loop_ota | 30.93 | 0.0077 | 7.3 | 38.65 | 0.0097 | 7.8 |
| xml2_2 (mirror load) | loop_ota | 25.90 | 0.0065 | 5.2 | 33.06 | 0.0083 | 5.7 |
| xml1_2 (mirror load) | loop_ota | 25.81 | 0.0064 | 5.1 | 32.93 | 0.0082 | 5.7 |
| xm3a (output branch mirror) | ptat_core | 23.80 | 0.0059 | 4.4 | 30.10 | 0.0075 | 4.7 |
| xm4a (output branch mirror) | ptat_core | 23.80 | 0.0059 | 4.4 | 30.10 | 0.0075 | 4.7 |
| xr1d (R1 unit) | ptat_core | 13.39 | 0.0033 | 1.4 | 14.64 | 0.0037 | 1.1 |
| total | | 114.11 | 0.0285 | 100 | 138.52 | 0.0346 | 100 |

The same devices lead at both corners, in the same order. Device names are under xdut.xcore (ptat_core) and xdut.xota (loop_ota).

## By block

| Block | tt (uV rms) | tt (C rms) | tt share (%) | fast (uV rms) | fast (C rms) | fast share (%) |
| --- | --- | --- | --- | --- | --- | --- |
| loop_ota | 82.22 | 0.0205 | 51.9 | 97.90 | 0.0245 | 50.0 |
| ptat_core | 77.61 | 0.0194 | 46.3 | 96.35 | 0.0241 | 48.4 |
| out_buffer | 15.28 | 0.0038 | 1.8 | 17.74 | 0.0044 | 1.6 |
| trim_mux | 1.95 | 0.0005 | 0.0 | 2.53 | 0.0006 | 0.0 |
| startup | 0.01 | 0.0000 | 0.0 | 0.29 | 0.0001 | 0.0 |

## Poly resistors

Every rppd, rhigh and rsil instance of ptat_core and trim_mux shows a non-zero noise contribution at both corners (silent_resistors = 0 in the run), so no kit resistor is silent in .noise. The script fails when one is. The string segments above the selected tap contribute about 1e-10 V, because they sit in series with the output branch's current source and carry no signal to the tap.

## The largest term

xm2a, the mirror device of the VB branch, gives about a third of the output noise power at both corners, almost all of it flicker noise. Its noise current flows through R1 into Q2, so it appears at VB as a differential signal that the loop cannot remove. The core change lowered it in two ways: delta-VBE is kT/q ln 24 instead of ln 8, so a given current noise is a smaller share of it, and the 10u/8u unit has half the gm/ID of the 20u/4u unit at the same gate area. The fast corner fell from 0.0523 C to 0.0346 C in this run. Further cuts would come from more gate area in the mirror units (at the cost of PGATE capacitance) or source degeneration, and from the loop amplifier's mirror load, whose area is held by its pole (doc/failures/ota-load-area.md).
