Design review
=============

The plan was reviewed before design work by working concrete cases through it by hand. A
second reading of the plan and the specification added case 11. The table keeps each failing
case, its severity, the fix, and the row, bench or run that covers it, with its state in this
revision. Figures are schematic and name the run that made them. Runs written as
``signoff sim BENCH CORNER`` are ``signoff sim signoff/caution_therm.toml BENCH --corner CORNER
--samples 0``.

.. list-table::
   :header-rows: 1
   :widths: 4 28 7 26 35

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by, and state
   * - 1
     - Every error row with 30 samples. Each npn13G2 instance has a 10 % sigma of saturation
       current, so one Q1 and eight Q2 spread the slope by 5.1 % (about 5 C at 125 C).
     - high
     - Q1 is four and Q2 thirty-two devices (2.6 % slope sigma). TRIM is a 5-bit slope trim
       of about 0.45 % steps, chosen at 27 C, and the residual offset is removed.
     - Row error (30 samples at tt, slow and fast) and the function bench's trim_code.
       Met in the sign-off of ``.ci/run`` on a clean clone started at 16:55 on 2026-12-25 (finding R3): the worst of 30 samples is 1.08 C at tt, 1.18 C at slow and 1.14 C at fast.
   * - 2
     - A slope trim turns the loop OTA's offset into slope error, 1.8 C at 125 C for each mV.
     - high
     - Input pair of about 1600 um^2 per device and folding sinks with gm well below the pair's,
       for an offset sigma of at most 0.2 mV.
     - Row error, and the OTA offset mismatch run (``benches/blocks/loop_ota_offset.sp``,
       30 seeds at tt). The block's offset sigma is 0.278 mV over 30 seeds at tt (``python3 benches/blocks/ota_offset.py --corner tt``, schematic, first landing; the block's input stage is unchanged since). With delta-VBE at kT/q ln 24 (finding R3) that is 0.34 % of slope, about 0.33 C one sigma at 125 C (computed), within the 0.36 C that the budget gives the term, so the 0.2 mV figure, set for ln 8, is no longer the limit. The error row is judged as a whole.
   * - 3
     - function_typical with nominal devices. The npn13G2 emission coefficient and its
       temperature coefficient bend delta-VBE, about 1 C of bow after the trim against a
       slope taken from first principles.
     - high
     - S_nom is taken from the typical design at code 16. Part of R1 is rsil, whose larger
       temperature coefficient gives the gain a small negative one.
     - Rows function_typical and function. Met at every corner with nominal devices in the whole sign-off run of 2026-12-25 06:58: 0.766 C at tt, 0.402 C at slow and 0.762 C at fast. The model
       (doc/model.md) carries NF(T) with its temperature terms fitted from the extracted pair, and
       the model_agreement row holds it within 0.016 C of the transistors at every corner
       (``signoff sim ... model`` runs, extracted core).
   * - 4
     - Ripple row at the slow corner, 3.0 V and 1 GHz. Ripple reaches Q1 through about
       1.6 fF of cascode drain capacitance and the junctions rectify it, about 1.6 C.
     - high
     - CQ from VA and from VB to VSS in ptat_core only.
     - Row ripple at every corner and supply, with ripple_unfiltered beside it.
       Met at every point in the same run (finding R1): the worst filtered point is 0.144 C (slow, 3.0 V, 1 GHz), each point the junction path alone, while the plain sensor shifts up to 6.86 C. CQ is needed for the junction path (without it the first core shifted 3.02 C at tt and 1 GHz).
   * - 5
     - Ripple row at any frequency. The rectified shift reaches VPTAT through the closed
       loop, so a short average captures only part of it.
     - medium
     - The average starts at least 6/(2 pi UGF) of the slow corner after the ripple starts,
       lasts whole periods after a quiet baseline, and its two halves must agree within 5 %.
     - The ripple post-processing prints both half-window shifts and prints no figure when
       they disagree. ``tests/test_ripple_post.py`` checks the averaging on a waveform with a
       set DC step. Met: every ripple run prints half1_c and half2_c, and the known-answer test passes (``make test``). At tt, 3.0 V and 100 MHz the halves were 0.159375 and 0.159369 C in a run with the loop amplifier tail capacitor that was later taken out (doc/failures/ripple-attempts.md).
   * - 6
     - CF sized at ten times the gate line's parasitic is not what the rectification model
       asks, because the loop removes the common part of the mirror gate ripple.
     - medium
     - CF is sized from the model for the differential part alone, and area goes to CQ.
     - ``sizing/filters.py`` prints the calculation. The filter areas from the drawn core
       wait for the layout (pending row drawn_core).
   * - 7
     - Loop phase margin at the slow corner. A resistor with a large temperature coefficient
       in the input filter lowers the RFI/CFI pole by up to 1.6.
     - medium
     - RFI is rppd, and the pole stays at least eight times above the loop's unity-gain
       frequency at tt.
     - Row loop_phase_margin at every corner. Met in the same run: 62.62 deg at tt, 63.05 deg at slow, 62.93 deg at fast. With the core change R1 is 16.5 kOhm, and the RFI/CFI pole is 3.15 MHz counting gate-source capacitance alone (10.2 times the 308 kHz crossover at tt) and about 1.5 MHz counting the input device's whole gate capacitance (5.0 times, estimates). Measured in the loop (benches/blocks/input_filter_pole.sp, schematic core) the pole is 1.36 MHz, 4.5 times the crossover at tt and 4.6 times at slow, so it falls by 5 % at slow rather than the 1.2 times allowed. Three attempts on the input pair are recorded in doc/failures/input-filter-pole.md; those that reach eight times cost offset beyond its budget, so none is taken. Listed in signoff/pending as input_filter_pole.
   * - 8
     - Function sweep to 125 C at 3.0 V reaches 1.70 V at the top code, above a 1.6 V
       buffer input range.
     - medium
     - Buffer input range 0.85 to 1.75 V at 3.0 V.
     - Buffer DC bench over 0.85 to 1.75 V at the slow corner and at 125 C with 3.0 V
       (``benches/blocks/out_buffer_dc.sp``). Met: the offset moves by less than 3 uV over 0.85 to 1.75 V and the tail keeps at least 0.47 V (doc/out_buffer.md; run before the tail and tap capacitors were added, which do not change the DC operating point). The crossing run on the present core
       (doc/corner_crossings.md, ``make crossings``) puts VPTAT at 0.864 to 1.709 V over codes 0 and 31 and
       the eight crossings, with the buffer offset within 0.030 mV, the tail keeping at least 0.709 V and the
       buffer's phase margin at least 72 deg.
   * - 9
     - Devices rated for 3.3 V see the 3.6 V rail with EN low in the ENB inverter, the
       start-up reference, the TRIM drivers, the injector and the buffer output.
     - medium
     - A branch that holds the rail stacks two devices. Only the static input inverters and
       the power-down switches see VDD across gate and source.
     - Startup bench, and the EN off-on run at the fast corner that prints the largest
       device voltages (``benches/blocks/startup_stress.sp``). Run at fast (3.6 V, 125 C, schematic, doc/startup.md): above 3.3 V from gate to source are only the EN and TRIM input gates and the power-down switches, and no longer the trim_mux pass switches: with the select rail VSEL filtered in ptat_core their select lines stay 3.258 V above R2B at most (run on the present core), where they held 3.432 V for 83 ns before the rail and 3.60 V with EN low before the ENB gating. The upper devices of the off stacks hold 3.5 to 3.6 V from drain to source, which the datasheet must compare with the process rating (listed in signoff/pending).
   * - 10
     - CI on 2 cores. Each 1 GHz ripple run with two sensors may take 4 to 16 minutes.
     - medium
     - One 1 GHz run is timed and its core-minutes are written down, and the ripple bench
       gets its minutes.
     - Measured: 18 min 8 s on one thread at tt and 31 min 37 s at slow, 3.0 V, both sensors (doc/run_time.md). The ripple bench has minutes = 75. The whole sign-off run on eight cores took 68 (4080 s, while other runs shared the cores) minutes, above the 30 minutes that CI aims at.
   * - 11
     - EN low for milliseconds at the slow corner, -40 C and a steady 3.0 V, then high. With
       no mirror current PCAS drifts to VDD and the cascodes turn off. An injector on PGATE
       alone cannot restart the core, and a detector that senses an uncascoded device turns
       the injector off. No bench raised EN at a steady supply.
     - high
     - The start-up cell has a PCAS port and pulls PCAS low together with PGATE, and its
       detector senses a branch cascoded by PCAS. The startup bench raises EN at a steady
       supply after a long low phase and reports the worse settling error of the two cases.
     - Row startup at every corner. Fixed and met in the whole sign-off run of 2026-12-25 06:58: the EN case settles to 0.0202 % at tt, 0.443 % at slow and 0.00702 % at fast 10 us after the edge, with PCAS at VDD at the end of the 2 ms low phase at every corner. The start-up cell has the PCAS port and injector, and its detector is cascoded by PCAS.

Review of the first landing
---------------------------

The first landing was read as a design review (netlists, benches, the CI log of a clean clone
and the pending list). Runs named ``CI`` below are the sign-off of ``.ci/run`` on a clean clone
started at 16:55 on 2026-12-25 (``signoff run signoff/caution_therm.toml``, schematic).

.. list-table::
   :header-rows: 1
   :widths: 4 28 7 26 35

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by, and state
   * - R1
     - Ripple at tt, 3.0 V, 100 MHz is met only because CQ's effect (about +0.5 C) balances the
       junctions and loop amplifier (about -0.5 C). At fast, 3.0 V the balance fails (0.379 C at
       100 MHz, 0.337 C at 1 GHz).
     - high
     - A diagnosis by device (doc/failures/ripple-attempts.md, "Diagnosis by device",
       ``benches/blocks/ripple_probe.py``) found the balance is between the trim tap switch
       tree, whose selected gates carried supply ripple (+0.48 C at fast), and Q1's junction,
       fed from TAIL through the input gate capacitance and RFI (-0.10 C). CQ is needed for the
       junction path. The trim select drivers now run from a filtered rail VSEL (rhigh and
       1 pF in ptat_core), and TAIL has 1 pF to VSS in ptat_core.
     - Row ripple at every corner, with each path small. Met at all 24 points in CI, worst 0.144 C (slow, 3.0 V, 1 GHz). The sweep over frequency
       at fast, 3.0 V is in doc/ripple_sweep.md.
   * - R2
     - sizing/filters.py asked 0 fF for CF and CFI while the plain sensor shifted 5.49 C at tt
       and 1 GHz: the model missed the dominant couplings.
     - high
     - The model now reads node ripple measured by an AC run of both sensors
       (``benches/blocks/ripple_ac.sp``, every corner at 3.0 and 3.5 V) and has one function a
       path (junction, input pair, mirror gate, tap), printed beside the transistor shifts at
       tt for 100 MHz and 1 GHz.
     - ``make sizing`` prints the model, the sizing of CQ, CFI and CF and the area record
       (doc/filter_area.md). The model over-predicts the filtered sensor by 1.6 to 2 times at
       tt on the earlier core, because the filtered total was a difference of two paths.
       CF is held by the loop's phase margin, not by ripple.
   * - R3
     - The error row missed by half its limit (worst 2.94, 3.02, 2.93 C), and no table said
       which devices make the spread.
     - high
     - Contributor table by mismatch group (doc/error_contributors.md): the Q1 and Q2 mirror
       units gave 63 % of the variance. Q1's branch now runs at three units of current
       (delta-VBE kT/q ln 24, area ratio still 1:8), the mirror units are 10u/8u (half the
       gm/ID at the same area), and the rsil share of R1 centres the nominal error.
     - Row error at tt, slow and fast (30 samples). Met in CI: the worst sample is 1.08 C at tt, 1.18 C at slow and 1.14 C at fast, with nominal errors of 0.0975, 0.323 and 0.162 C. The contributor table was not run again on the present core.
   * - R4
     - doc/loop_ota.md described a tail capacitor and a note that were not in the netlist.
     - low
     - The page follows the committed netlist and its figures name their runs.
     - Reading of doc/ against ip/. Mended.
   * - R5
     - CI took 65 minutes on a clean clone; the slow 1 GHz ripple deck is the critical path.
     - medium
     - The quiet baseline runs ten periods (0.1 us at 1 GHz) instead of a whole window. Short
       copies of the 1 GHz deck with ``rusage`` showed the same 27515 Newton iterations at slow
       and tt, with the sparse solver's factorisation 6.7 times longer at ss and -40 C; the
       ripple deck now uses KLU, which gave the same waveforms within 0.01 uV and 2.6 times
       the speed at slow. The settling time stays, because the shift still creeps at 4.7 us.
     - doc/run_time.md, clean-clone run 3 (commit 7769c8d): 24.8 minutes for the whole
       ``.ci/run`` on eight cores (46.8 before), with the six 1 GHz decks at 14 to 15 minutes
       each. With the extracted core KLU's operating point failed at tt and fast, so the deck
       takes KLU at -40 C only; clean-clone run 5 (commit 51ec7f4) took 36.4 minutes with the
       extracted core. Met: under 60 minutes with the drawn core, above the 30-minute aim.
   * - R7
     - An operating point of the function bench converged only by ngspice's transient
       fallback.
     - medium
     - In the first landing's design only tt sample 17 fell back (all seven trim-search
       operating points), and a copy with a 60 us settling transient gave the same trim code
       (25) and error (1.720709 C). On the new core tt sample 3 failed gmin, source and
       transient stepping at its final code; the bench now starts every operating point from
       nodesets near the normal state, and the sample converged directly (0.803 C, code 11).
     - Row error. Met in CI: all 90 samples gave a value; one (slow sample 27) still converged through the transient fallback, with the same figure as in the run before the change. On the extracted core (clean-clone run 5) one operating point of fast sample 10 fell back; a copy of that run with a 60 us settling transient in place of 20 us gave the same trim code (17) and error (0.594695 C).

Review of the core change
-------------------------

The change of R3 and R1 (Q1's branch at three units, a larger CF at first, capacitors against
ripple) was reviewed against the specification before it was built, by working cases in a
copy of the project.

.. list-table::
   :header-rows: 1
   :widths: 4 28 7 26 35

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by, and state
   * - C1
     - With CF at 56u x 56u (for the phase margin at ln 24) the restart after EN at slow
       overshot, 2.40 % 10 us after the edge, and the startup bench stopped with timestep too
       small.
     - high
     - Mirror units at 10u/8u halve the loop gain's rise, so CF is 30u x 30u; the PCAS diode
       is 1u/20u for the units' headroom (doc/failures/restart-large-cf.md).
     - Row startup at every corner. Met in CI: 0.0197 % at tt, 0.159 % at slow, 0.00925 % at fast, and 62.6 to 63.1 deg of loop margin. The crossing ss, -40 C, 3.6 V stops numerically in the EN case (signoff/pending, crossing_restart_ss_cold).
   * - C2
     - Capacitors in trim_mux and loop_ota would reach the plain sensor and take away the
       side-by-side comparison, against "every other block stays plain".
     - medium
     - The TAIL capacitor and the select rail filter sit in ptat_core's filter block, which
       ptat_core_plain leaves out. trim_mux has a VSEL port, which caution_therm_plain ties
       to VDD.
     - Rows ripple and ripple_unfiltered. Met: in CI the plain sensor shifts up to 6.86 C against 0.144 C (slow, 3.0 V, 1 GHz) for the filtered one.
   * - C3
     - The contributor script and the ripple probe missed the new units xm10 and xm11.
     - low
     - Both take them (tests/test_error_contributors.py).
     - ``make test``. Mended.
   * - C4
     - Figures in doc/ divide by the old S_nom and describe the earlier core.
     - low
     - Each page says which core its figures are for, and the pages whose make targets were
       run again carry the new figures.
     - Reading of doc/. The noise, ripple sweep, crossing, start-up stress, filter area and loop amplifier pages carry figures of the present core; the contributor table and the loop amplifier offset run were not run again and their pages say which core they describe.
   * - C5
     - At fast Q2's VBE is 0.46 V and at tt 0.62 V, below the npn13G2 model's stated 0.65 to
       0.96 V. The change does not move Q2's current.
     - low
     - None in this revision. Q2's density is set by 32 devices at about 5 uA, and raising it
       needs more core current or smaller emitters than the kit's npn13G2 with Nx=1.
     - Listed in signoff/pending as npn_vbe_range.

Review of the drawing plan
--------------------------

A reading of the plan for the drawn core found five cases; four concern the drawing and are
taken here, the fifth (W4) belongs to the model and closes with it.

.. list-table::
   :header-rows: 1
   :widths: 4 28 30 38

   * - #
     - Failing case
     - Fix
     - Covered by, and state
   * - W1
     - A circuit fault planted in ip/ptat_core.sp would stop reaching the rows once the core is
       simulated from its layout.
     - The circuit fault buffer_miller_length sits in out_buffer, which stays a schematic.
     - ``signoff run signoff/caution_therm.toml``, faults check. Caught in clean-clone run 3.
   * - W2
     - scripts/plain_core.py copied the core's estimated wire loads, so taking them out of the
       drawn core would strip them from the plain sensor.
     - ip/ptat_core.sp holds no wire loads; the generator writes the plain cell's own and
       refuses a core netlist that still has them.
     - tests/test_plain_core.py. Mended; ip/ptat_core_plain.sp keeps the same seven loads.
   * - W3
     - Noise and filter-area work after the drawing would reopen the layout.
     - Both were settled on the schematic before the drawing (doc/noise.md,
       doc/filter_area.md).
     - Done before the drawing.
   * - W4
     - A model compared after the one-point trim hides its own gain error inside the code
       search.
     - model.max_error_c compares VPTAT at the code that the transistors' search chose, with no
       offset removed.
     - Row model_agreement (model/bench.py). Met at every corner, 0.016 C at most
       (doc/model.md).
   * - W5
     - With no GDS committed, a clean clone has no layout and a layout fault's copy would keep
       the old GDS.
     - .ci/run installs gdstk in the Python that has the klayout module and runs
       ``make layout`` before the sign-off; the layout fault mirror_unit_branch has
       ``build = "make layout"``.
     - ``signoff run signoff/ptat_core.toml``: SIGNOFF PASS with the fault caught by LVS
       (doc/layout.md).

Review of the second landing
----------------------------

The landed design was run at points between and beside the three corners (operating-point and
transient decks of the whole sensor with the schematic core). Each case below is now covered by
a project row of signoff/caution_therm.toml or by a recorded run. Runs written as
``signoff sim BENCH CORNER`` are ``signoff sim signoff/caution_therm.toml BENCH --corner CORNER
--samples 0`` on the extracted core with the other blocks as schematics.

.. list-table::
   :header-rows: 1
   :widths: 4 28 7 26 35

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by, and state
   * - S1
     - ff, 125 C, 3.0 V, code 31: the IOUT cascodes and the BBUF2 cascode left saturation
       (0.12 V source-drain), because PCAS came from a 1u/20u diode in deep strong inversion
       whose drop grew from 1.77 V at slow to 2.43 V at fast. The fast supply sensitivity was a
       hundred times tt's.
     - high
     - PCAS comes from a composite diode in loop_ota: a long PMOS in triode (XMPQT, 2u/22u)
       under a copy of the unit cascode scaled to the sink's current (XMPQB, 2.4u/1u), so that
       the drop tracks the mirror's saturation voltage and the cascodes' own gate-source voltage
       (doc/loop_ota.md, doc/failures/cascode-headroom.md). The unit nodes N1 to N11 are labelled
       in the drawn core so that the margin is read from node voltages.
     - Row cascode_margin (benches/cascode_margin.sp, at least 0.1 V from 3.0 to 3.6 V, -40 to
       125 C, codes 0 and 31). Clean-clone run 7: 0.231 V at tt, 0.269 V at slow,
       0.185 V at fast (BBUF2 at 3.0 V, 125 C, code 31 in each), against -0.120 V at fast with
       the old diode. Fast supply sensitivity 0.0316 C before, 0.00128 C after (``signoff sim
       dcpsr fast``, and in clean-clone run 7). Fast 1 MHz ripple at 3.0 V: 0.0372 C before,
       0.0275 C after, the plain sensor 0.0358 and 0.0265 C (``signoff sim ripple fast`` at that
       point alone), and 0.0174 C (plain 0.0164 C) in run 7 with the pin input stages also in.
       Met in run 7 at every corner with the same figures.
   * - S2
     - EN at 3.0 V with VDD at 3.6 V left VPTAT 14.6 C low at tt and at 0.46 V at fast,
       because the PGATE power-down switch took the raw pin.
     - high
     - EN and TRIM4..TRIM0 pass through a long-channel first inverter and a restoring inverter
       on VDD before any switch or gate, with a 1.3 Mohm rhigh pull-down each, so a floating pin
       reads low (doc/startup.md, "Static inputs"). VIH is 0.7 VDD and VIL 0.3 VDD.
     - Rows pin_levels (at most 0.25 C) and enable_low_current (at most 3 uA), both at 3.0 and
       3.6 V, and the planted fault en_no_restore, which feeds the raw pin to xmpoff again and
       must fail pin_levels. Met in clean-clone run 7: at most 0.0012 C and 2.19 uA over the
       three corners and both supplies.
   * - S3
     - The schematic core turned the npn13G2 self-heating off on the claim that each device
       dissipates under a microwatt. Q1's devices dissipate about 2.6 uW, and the extracted core
       self-heats.
     - medium
     - ``selft=0`` is removed, so the schematic, plain and extracted cores simulate the same
       physics (doc/failures/npn-self-heating-stall.md).
     - Every row of clean-clone run 7, and the crossing run of the repaired design
       (doc/corner_crossings.md). With the self-heating on, the schematic core's crossings at
       -40 C stop the startup bench at two crossings and the pin level bench's operating point at
       two more, which are listed in signoff/pending (crossing_cold_stalls,
       crossing_pin_levels_op).
   * - S4
     - The startup figure compared VPTAT at one instant with its own final value, so a run
       settling into a wrong state scored near zero, and loop_stability judged phase and gain
       only.
     - medium
     - Each startup case's figure is the worst error from 20 us (or 10 us after the EN edge) to
       the end, and prints failed unless the final VPTAT lies within the trim range of
       S_nom x T at code 16 and VA is within 1 mV of VB. loop_stability writes its operating
       point, and benches/loop_gain.py prints the phase margin as failed outside that state.
       cascode_margin and pin_levels make the same checks.
     - Rows startup and loop_phase_margin (doc/startup.md, "State checks"; tests/test_loop_gain.py).
       loop_phase_margin met in clean-clone run 7 (62.8 to 63.2 deg, normal state at every
       corner). The startup bench of run 7 stopped at tt in its EN case with a breakpoint
       source that was then taken out; as committed it gives 0.0221, 0.241 and 0.0108 % at tt,
       slow and fast (single runs, extracted core).
   * - S5
     - The contributor deck's second DC state (seed 17) was never diagnosed on the present core,
       and every mismatch run started from nodesets near the normal state.
     - high
     - Seed 17 rerun on the present core: with nodesets one state; without them three other
       states, reached only through a transient fallback after the npn13G2 self-heating network
       returned NaN, with non-physical junction currents, and none with the self-heating off
       (doc/failures/contributors-fallback-state.md). The power-up from zero with mismatch is a
       row of its own.
     - Row startup_mismatch (benches/startup_mismatch.sp, 30 samples at every corner, from zero
       with no nodeset). Met in clean-clone run 7: every sample in the normal state, worst
       0.0081 % at tt, 0.455 % at slow and 0.0171 % at fast. dc_second_state stays in
       signoff/pending for the first landing's state, which was not reproduced.
   * - S6
     - Drawing the other blocks adds wiring from VDD, PCAS and CTRL onto VA, VB, INP, INN and
       TAIL, and the ripple row has little margin.
     - medium
     - For the next work, which draws loop_ota, startup, out_buffer and trim_mux.
     - Not covered in this revision.
   * - S7
     - An alarm that taps a loop node or draws current from it moves VPTAT.
     - medium
     - For the next work, which adds the thermal alarm.
     - Not covered in this revision.
   * - S8
     - Documents claimed the ripple row for single readings, not the mean, placed the ripple
       nowhere, and omitted drawn blocks' ripple margin, EN-low overvoltages and a switched
       sampling load.
     - medium
     - README, datasheet and drawn_blocks state each.
     - Reading of the documents.
   * - S9
     - The list of devices above 3.3 V with EN low came from fast alone and missed loop_ota's
       tail XMT1, near VDD at tt and slow.
     - medium
     - The datasheet's table names XMT1 and its corners.
     - Operating points of the whole sensor, schematic, 3.6 V, EN low, at tt, slow and fast.
