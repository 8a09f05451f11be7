# caution-therm

caution-therm is a PTAT temperature sensor IP in IHP SG13G2 for the laser-driver and SerDes die of an optical transceiver. It gives a voltage VPTAT of about 4.0 mV/K (1.20 V at 27 C) to a neighbouring ADC, and a PTAT bias current IBIAS for the same ADC. It runs from 3.0 to 3.6 V over junction temperatures from -40 to 125 C.

Its main figure is the shift of VPTAT's mean, at most 0.25 C while 100 mV peak of supply ripple from 1 MHz to 1 GHz, applied at the source ahead of its 10 ohm, rides on its rail. The ripple itself also reaches VPTAT, so the ADC must average or filter each reading (doc/datasheet.md, Integration). A plain delta-VBE loop rectifies such ripple, because square-law devices and junctions turn gate-source and base-emitter ripple into a DC shift of current. caution-therm removes that shift with RC gate-source low-pass filters on the mirror gates (RF, CF), on the loop amplifier inputs (RFI, CFI) and on the trim switches' select lines (a filtered select rail, VSEL), with a capacitor on the loop amplifier's input tail (CTAIL) and with capacitors across the two core junctions (CQ). All of them sit in ptat_core. A second top cell, caution_therm_plain, is the same sensor without them, and the ripple testbench runs both side by side.

## Block diagram

```
 VDD (3.0 to 3.6 V, 10 ohm source)
  |
  +-- startup ----- pulls PGATE and PCAS down until a cascoded branch conducts; makes ENB
  |
  +-- ptat_core --------------------------------------------------------+
  |     cascoded PMOS mirror on PGATE/PCAS (sg13_hv_pmos, 10u/8u units)  |
  |     Q1 (4 x npn13G2, 3 units) | R1 + Q2 (32 x npn13G2, 1 unit)       |
  |     CQ on VA and VB                                                  |
  |     RF/CF gate filter  CTRL -> PGATE                                 |
  |     RFI/CFI input filters  VA -> INN, VB -> INP (CFI to TAIL), CTAIL |
  |     select rail filter VDD -> VSEL                                   |
  |     output branch IOUT (2 units), IBIAS branch, bias branches        |
  +----------------------------------------------------------------------+
        | INP INN TAIL              | CTRL           | IOUT  | R2B | VSEL
        v                           ^                v       ^     v
     loop_ota (folded cascode) -----+            trim_mux -----+-----+
                                                 (32-tap string, 5-level tree)
                                                     | VTAP
                                                     v
                                                 out_buffer (two-stage Miller) --> VPTAT (2 pF ADC load)
```

## Results

The core ptat_core is drawn (doc/layout.md, 373.5 um x 146.0 um, 54532 um2) and every row below simulates its extracted netlist, with the other blocks as schematics. The other four blocks are drawn too, but their netlists, configurations and layout keys are not in the project yet (drawn_blocks in signoff/pending), and the wiring between blocks is not drawn; the sign-off's table calls such a run schematic, because not every cell is drawn. With the four drawn blocks extracted as well, the slow, 3.0 V, 1 GHz ripple point has no margin left: it fails the ripple row with 100 mV at the pin and sits on the limit with 100 mV at the source. The figures come from the sign-off of `.ci/run` on a clean clone with an empty HOME (`signoff run signoff/caution_therm.toml`, run 10, commit eed66da, started at 12:08 on 2026-12-26; doc/run_time.md), unless the row names another run. Every row of signoff/caution_therm.toml was met (14 of 14 items in 5255 s), its three planted circuit faults were caught (1053 s), and signoff/ptat_core.toml passed DRC, LVS, extraction, the collector_emitter row and its planted layout fault. Both configurations ended in SIGNOFF PASS. The whole .ci/run took 6642 s (110.7 minutes), more than the 60 minutes allowed (ci_time in signoff/pending): on this day's machine each 1 GHz ripple deck ran 54 to 73 minutes, against about 28 in run 7. The slow error figure is 1.02 C where runs 7 and 8 gave 1.21 C, because the function bench's sweep of one slow sample had left the normal state in those runs (doc/failures/function-sweep-state.md). Corners: tt (27 C, 3.3 V), slow (ss, -40 C, 3.0 V, resistors, capacitors and bipolars at wcs) and fast (ff, 125 C, 3.6 V, bcs). The last four rows are the project's own, beside the specification's rows.

| Row | Limit | tt | slow | fast | State |
| --- | --- | --- | --- | --- | --- |
| function_typical, error after the 27 C trim (C) | at most 2.0 at tt | 0.0957 | | | met, extracted core |
| function, the same at every corner, nominal devices (C) | at most 2.0 | 0.0957 | 0.111 | 0.591 | met, extracted core |
| error, worst of 30 mismatch samples a corner (C) | at most 2.0 | 1.25 | 1.02 | 1.34 | met, extracted core |
| ripple, worst over 1 MHz to 1 GHz and 3.0 and 3.5 V (C) | at most 0.25 | 0.193 | 0.231 | 0.159 | met, extracted core |
| ripple_unfiltered, the same without the filters (C) | stretch, no limit | 5.13 | 7.11 | 3.27 | printed, schematic |
| supply_sensitivity, per 100 mV over 3.0 to 3.6 V (C) | at most 0.1 | 0.000475 | 0.000515 | 0.00128 | met, extracted core |
| startup, worst error from 20 us after a 10 us ramp and from 10 us after EN rises, state checked (%) | at most 1 | 0.0221 | 0.241 | 0.0108 | met, extracted core |
| loop_phase_margin, state checked (deg) | at least 50 | 62.79 | 63.12 | 63.23 | met, extracted core |
| buffer_phase_margin (deg) | at least 50 | 78.89 | 79.14 | 77.15 | met, extracted core |
| supply_current, ADC bias excluded (uA) | at most 100 at tt | 68.12 | | | met, extracted core |
| noise, 1 Hz to 10 kHz, .noise estimate (C rms) | stretch, 0.05 | 0.0285 | 0.0246 | 0.0346 | printed, extracted core |
| collector_emitter, largest npn13G2 VCE from -40 to 125 C (V) | at most 1.0 | 0.779 | 0.783 | 0.777 | met, extracted core (signoff/ptat_core.toml) |
| model_agreement, model against transistors on VPTAT at the transistors' code (C) | at most 0.3 | 0.0143 | 0.0193 | 0.0124 | met, model against extracted core |
| rectification_model, model over transistors, plain sensor, 3.0 V, 100 MHz | stretch, 0.5 to 2 | 1.58 | 0.810 | 0.982 | printed, model against schematic |
| cascode_margin, smallest mirror cascode above saturation, 3.0 to 3.6 V, -40 to 125 C, codes 0 and 31 (V) | at least 0.1, project row | 0.231 | 0.269 | 0.185 | met, extracted core |
| pin_levels, VPTAT shift with EN and TRIM at 0.7 and 0.3 VDD, 3.0 and 3.6 V (C) | at most 0.25, project row | 0.00108 | 0.000098 | 0.00117 | met, extracted core |
| enable_low_current, supply current with EN at 0.3 VDD, 3.0 and 3.6 V (uA) | at most 3, project row | 1.56 | 1.03 | 2.19 | met, extracted core |
| startup_mismatch, power-up from zero, worst of 30 samples, state checked (%) | at most 1, project row | 0.00814 | 0.455 | 0.0171 | met, extracted core |

The drawn core against the schematic's estimates (extracted netlist of commit 51ec7f4, capacitance only):

| Net | Extracted wiring (fF) | Schematic estimate (fF) |
| --- | --- | --- |
| VA | 76.9 | 8 |
| VB | 63.0 | 8 |
| PGATE | 161.2 | 30 |
| PCAS | 51.6 | 30 |
| IOUT | 37.4 | 15 |
| IBIAS | 39.1 | 20 |
| all nets | 1047 | 121 |

![VPTAT and its error after the 27 C trim at tt](doc/plots/vptat_typical.png)

The plot above is generated: `make typical` writes it with benches/vptat_table.py from the function bench at tt (schematic).

Ripple shift of the filtered sensor at each point (extracted core), with the plain sensor's in brackets (schematic, C, run 7):

| Corner, supply | 1 MHz | 10 MHz | 100 MHz | 1 GHz |
| --- | --- | --- | --- | --- |
| tt, 3.0 V | 0.00743 (0.00959) | 0.00120 (0.0302) | 0.0392 (0.0395) | 0.193 (5.13) |
| tt, 3.5 V | 0.00551 (0.00789) | 0.00104 (0.0425) | 0.0369 (0.0644) | 0.185 (4.93) |
| slow, 3.0 V | 0.00629 (0.0119) | 0.00105 (0.0516) | 0.0553 (0.162) | 0.231 (7.11) |
| slow, 3.5 V | 0.00563 (0.0112) | 0.000510 (0.0575) | 0.0528 (0.203) | 0.221 (6.77) |
| fast, 3.0 V | 0.0174 (0.0164) | 0.000181 (0.0428) | 0.0284 (0.398) | 0.159 (3.23) |
| fast, 3.5 V | 0.00731 (0.00765) | 0.000132 (0.0172) | 0.0246 (0.109) | 0.150 (3.27) |

On the schematic every filtered point was the core junction path alone, with Q1's base-emitter ripple from the loop amplifier's tail as its source (doc/failures/ripple-attempts.md); the drawn core adds the supply ripple that its wiring couples onto VA, which sets the 1 GHz points (0.144 C at slow on the schematic, 0.223 C extracted in run 6; doc/failures/extracted-ripple-coupling.md). The composite PCAS diode moved the slow 1 GHz point to 0.231 C, with 0.019 C left to the limit, and took the fast points at 1 and 10 MHz down (0.0372 and 0.0378 C at 3.0 V in run 6), because the cascodes no longer leave saturation there (doc/loop_ota.md). The plain sensor keeps the trim switch tree's path as well. `make ripple-sweep` runs the bench between the row's frequencies at one corner; at fast and 3.0 V, 1, 2 and 5 points a decade from 1 MHz to 1 GHz, the filtered shift was 0.036 to 0.107 C on the schematic core (doc/ripple_sweep.md); the sweep was not run on the extracted core. The sizing printout (`make sizing`) puts the rectification model beside the ripple bench at tt (doc/filter_area.md). `make model-ripple` sets the model's shift at three points a decade beside these points (doc/model.md). signoff/pending lists six items that no sign-off row judges and that are still open: the CI run time over 60 minutes, the input filter pole against the plan's eight times, the npn13G2 VBE below its model's stated range, the first landing's second DC state of the contributor deck, which was not reproduced on the present core, and two groups of corner crossings outside CI that have no figure because the simulator stops (the startup bench's EN case at ff and ss, -40 C, 3.0 V, and the pin level bench's operating point at ff, -40 C, 3.6 V and ff, 125 C, 3.0 V).

## Commands

The sensor at typical, printing VPTAT against temperature (and writing doc/plots/vptat_typical.png):

    make typical

On a fresh clone this also builds the drawn core, and it installs gdstk into `PYTHON_EXE` and numpy, matplotlib and pytest into `PYTHON` where they are missing.

The tests:

    make test

The datasheet is doc/datasheet.md; `make datasheet` redraws its plots from the last sign-off run. The model of the sensor is described in doc/model.md. `make layout` draws the core into build/gds/ptat_core.gds (doc/layout.md), `make bench BENCH=ripple CORNER=slow` runs one testbench at one corner, `make sizing` rebuilds the gm/ID tables from kit sweeps, runs the ac decks of the rectification model and prints every sizing calculation, and `make signoff` runs the whole sign-off.

Runs outside CI, each recorded in doc/ with its command:

| Target | Run | Record |
| --- | --- | --- |
| `make ripple-sweep CORNER=fast VDD=3.0 JOBS=3` | the ripple bench at 1, 2 and 5 points a decade from 1 MHz to 1 GHz | doc/ripple_sweep.md |
| `make crossings JOBS=8` | every block's shortest bench and the cascode margin and pin level benches at the corner crossings, eight cases side by side | doc/corner_crossings.md |
| `python3 benches/blocks/run.py benches/blocks/en_restart.sp --corner slow --set vdd=3.6 --set res=wcs` | the EN restart at ss, -40 C, 3.6 V with a slow edge, a 1 Tohm shunt and from the EN-low operating point | doc/failures/crossing-restart-ss-cold.md |
| `make noise-contributors` | output noise by device at tt and fast | doc/noise.md |
| `make contributors` | error spread at 125 C by mismatch group, 30 seeds at tt and fast | doc/error_contributors.md |
| `make model-yield` | the model's error after the trim over 1000 mismatch draws a corner | doc/model.md |
| `make model-ripple` | the model's ripple shift at three points a decade beside the transistor points | doc/model.md |

## Required tools

- `signoff`, the project's sign-off command. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending.
- ngspice with the IHP SG13G2 kit under `$PDK_ROOT` (models compiled for ngspice, OSDI).
- Python 3 with numpy, matplotlib and pytest, which `make test` and `make typical` install from PyPI where they are missing.
- For the layout, a Python with KLayout's `klayout` module (named by `PYTHON_EXE`) and gdstk, which `make layout` installs into it from PyPI where it is missing. The drawn core's DRC, LVS and extraction are made by `signoff`.

## Layout of the project

| Folder | Contents |
| --- | --- |
| ip/ | one hand-written SPICE subcircuit per block, and the top cells caution_therm and caution_therm_plain |
| benches/ | the sign-off testbenches and their post-processing, benches/blocks/ the block testbenches |
| sizing/ | gm/ID table sweeps and the sizing scripts |
| layout/ | the gdstk script of the drawn core, its four block scripts, the kit device cells it places, and a picture of the core |
| model/ | the sensor's equations, the model bench that fits and checks them, its block decks and the records made from it |
| scripts/ | the generator of ptat_core_plain and the ripple sweep |
| signoff/ | the sign-off configuration, the equal copy of the locked limits, and the pending list |
| doc/ | block pages, the design review table and notes on each design failure |
| tests/ | tests of the project's own measurement code, with their inputs in tests/cases/, and the planted faults in tests/faults/ |
