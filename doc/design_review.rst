=============
Design review
=============

The faults below were found in rawcorner architecture before any design work and in the first tt library. Each row gives the failing case, the fix taken and the test or run that covers it. A finding whose part is not built yet names the part that carries its test, and that part stands on signoff/pending.

1 Findings on the architecture
==============================

The findings on the architecture are listed in the following table. The section column gives the section of rawcorner architecture that holds the fix.

.. list-table:: Findings on the architecture
   :header-rows: 1
   :widths: 6 7 27 27 8 25

   * - id
     - severity
     - failing case
     - fix
     - section
     - test or run
   * - DR-01
     - high
     - signoff fills ``{corner}`` with the library corner, while netlists were kept per interconnect corner, so no check could find a netlist.
     - Stage 3 writes build/netlists/LIBRARY_CORNER/, each netlist headed by its library and interconnect corner.
     - 6
     - tests/test_netlists.py: every locked corner has a netlist for every cell, and its header's T and H of li1 and met1 equal the tech file's values times the corner file's factors. Run: ``signoff run signoff/rawcorner.toml`` finds the netlists of the three tt corners.
   * - DR-02
     - high
     - ABC finds no inverter in the six-cell library and ``dfflibmap`` refuses the scan flop, so no design maps.
     - ``extract_fa`` and a project techmap file, then ``stat -liberty``.
     - 8
     - Not built yet: the Yosys mapping stage carries the test; it stands on the pending list.
   * - DR-03
     - high
     - Values rebuilt from class parts cannot match Magic's text, because the parts carry the .ext's rounding.
     - C' = C_Magic + sum of (k - 1) part, with one formatter that reproduces ext2spice.
     - 6
     - tests/test_netlists.py: the nominal netlists of the six cells equal Magic's text after the header, with every ratio exactly 1.0. tests/test_scaling.py: the formatter gives back every capacitor token of the six cells, "0" included. The capacitor lines are Magic's, sorted and renumbered by stage 1.
   * - DR-04
     - high
     - Bilinear interpolation on the kit's grid misses delay and constraint values by far more than the bounds.
     - Refinement at every edge midpoint, the last interval included, and every cell centre, at most three rounds, misses listed by table.
     - 7.4
     - tests/test_grids.py (synthetic tables off the grid in both axes and in the last interval); grids/tt.toml from ``rawcorner grids --process tt``. The sequential tests test_constraint_lookup_off_the_grid_in_both_axes, test_constraint_lookup_in_the_last_interval_of_both_axes and test_constraint_refinement_floor_just_inside_and_past (2.49 and 2.51 ps). CI: ``rawcorner heldout`` searches setup and hold directly at fixed-seed points off the grid in both axes of every constraint table of every committed library, within 5 ps.
   * - DR-05
     - high
     - The met1 wire model misses its 10% gate on the planning figures (12.0% median over 19 pieces).
     - A layer that misses keeps k = 1 and stands on the pending list with its median; ``rawcorner wires`` fails when a layer that misses has no row, or a layer that passes has one.
     - 5.1, 9, 11
     - Run: ``rawcorner wires`` in the default job, so in every CI run: li1 8.7% over 75 pieces (met), met1 12.0% over 19 pieces (missed, listed as own:layer:met1). tests/test_wires.py: the gate just past 10% and the claims against the pending list in every combination.
   * - DR-06
     - high
     - A missing crossing is the normal outcome of a failing search probe and of a disable arc.
     - Probes are classified by Q's level after checks on the clock edge and tstop; the disable arc uses a pull resistor and a 10% threshold.
     - 7.3, 7.5
     - tests/test_constraints.py: the classifier on a pass, a fail, a missing clock edge, a short plot and Q away from its old level, each limit with a case just past it; a window that brackets at once, after one and after four doublings, and one that never does, which fails by name. For delay tables a missing crossing fails the deck (tests/test_measure.py). tests/test_characterise.py: a disable edge measures to a tenth of the swing from the driven level, a driven level just past a tenth of the swing from its rail fails, and an output that never leaves its level runs again with a longer window. tests/test_three_state.py: ebufn_4's disable delay at the first grid point of the cmax library against a second simulation with its own deck (tests/cases/ebufn_4_disable.sp), for both edges.
   * - DR-07
     - high
     - ngspice exits 0 after an aborted transient or a failed ``alter``.
     - A deck fails on an error or abort line in its log, on a plot count unequal to its points, or on a plot that ends before its tstop, naming the grid point.
     - 7.1
     - tests/test_spice.py: a failed ``alter``, an aborted transient, a short plot and a missing plot.
   * - DR-08
     - high
     - A hold probe that passes when Q takes the new value makes hold the negated setup.
     - Hold passes when Q keeps the old value with no glitch beyond 10% of the swing.
     - 7.5
     - tests/test_constraints.py: test_behavioural_flop_hold_is_its_own_not_the_setup gives back a behavioural flop's setup and hold within 0.5 ps with the two in both orders; the planted fault hold_passes_on_setup_rule fails it. tests/test_sequential.py: D's hold at one point against a second simulation from its own deck (tests/cases/constraints/second_probe.sp), 3 ps to either side.
   * - DR-09
     - medium
     - Magic writes the .ext beside the kit's .mag when run as root, and parallel runs read each other's files.
     - ``extract path`` and ``ext2spice -p`` into a run folder per cell.
     - 4
     - tests/test_extract.py: every file under $PDK_ROOT/sky130A keeps its size and time after extracting all six cells, and no file is added.
   * - DR-10
     - medium
     - max_capacitance at the last load index allows slews far beyond max_transition.
     - The largest load whose transition at the smallest slew stays within default_max_transition.
     - 7.6
     - tests/test_liberty.py: a limit between points, a case just past it, a row that dips back under it, and garbled rows; the planted fault max_capacitance_last_load. tests/test_max_capacitance.py simulates buf_8 again at its committed max_capacitance.
   * - DR-11
     - high
     - The kit median sits near or past 10% at every shipped corner.
     - No design fix. The median is judged per cell as well as per corner, by a rule fixed before any library was measured.
     - 11
     - Run: ``rawcorner characterise --corner tt_025C_1v80`` writes the per-cell medians into build/reports/, and ``--install`` copies them to reports/kit_median_tt_025C_1v80.md: buf_8 9.32% is kept, a2bb2o_1 10.44% is left out and listed. The same runs at ss_100C_1v60 and ff_n40C_1v95 kept two and three cells (ss: a2bb2o_1 6.70%, fa_1 7.68%; ff: buf_8 7.00%, mux2i_2 7.89%, ebufn_4 9.24%) and listed the others with their medians (doc/libraries.rst, section 4). signoff's reference check judges each corner. tests/test_corners.py: test_left_out_rule_at_a_shipped_corner, a cell just past 10% and one at it, in both orders.
   * - DR-12
     - high
     - The kit ships a different grid at each corner.
     - One frozen grid per device corner.
     - 7.4, 12
     - grids/tt.toml, grids/ss.toml and grids/ff.toml start from the shipped indices of their own device corner for each arc, sdfxtp_1's constraint and pulse-width tables included. tests/test_corners.py: test_grid_file_starts_from_its_own_corner_indices, and test_grid_of_another_corner_is_refused for each grid file at each other corner; a library refuses such a grid before it runs.
   * - DR-13
     - high
     - A left-out corner turns CI green, and nothing stops an accuracy gate from standing on the pending list.
     - .ci/run fails when a pending row names one of the project's own gates (own:gate:NAME). signoff itself ends FAIL on a row on its reference or arcs check.
     - 9, 11
     - tests/test_pending.py: the guard fails on gate rows and passes on presence rows.
   * - DR-14
     - low
     - The part-sum tolerance of 0.5 aF may fail on large nets.
     - 0.5 aF plus 1e-5 of the value per part.
     - 4.1
     - Run: ``rawcorner extract`` checks every capacitor of the six cells. With each class extracted alone, 7 capacitors to the substrate miss the bound, because Magic writes a node capacitance below zero as zero; they stand on the pending list as own:check:class_parts_single. The parts used are steps of cumulative extractions, which meet the bound on every capacitor. tests/test_classes.py: cases just within and just past the bound.
   * - DR-15
     - medium
     - The CI budget tightens once the grids are refined.
     - .ci/run prints its time per step.
     - 12
     - Run: every CI log.
   * - DR-16
     - high
     - The DC state loses a stored level. sdfxtp_1 with CLK and SCE low settles Q opposite D, and ebufn_4 with TE_B high settles Z between the rails (1.345 V with A high, 0.448 V with A low), so the measured edge does not start from the old level.
     - The DC start applies to combinational arcs. Sequential and three-state decks set the level with a loading phase, let it settle, and check Q or Z at the old level just before the edge.
     - 7.2
     - tests/test_three_state.py: before every measured enable edge of ebufn_4, for both states of A at the smallest and the largest grid point, Z lies within 2% of the swing of the other rail; with the preset removed the DC point leaves Z more than a tenth of the swing from that rail and the edge is refused; the preset moves the enable delay by less than 0.5% against an initial condition at the smallest slew and load. tests/test_characterise.py: an enable edge from 1.345, 0.448 or 0.037 V fails. tests/test_sequential.py: test_q_holds_its_old_level_before_every_measured_clock_edge runs both clock arcs of sdfxtp_1 at the smallest and the largest point, both directions of Q, and finds Q within 0.1% of the swing of its old rail at the start of the measured clock edge. tests/test_constraints.py: a probe whose Q is away from its old level is refused.
   * - DR-17
     - medium
     - A deck of N points writes 2N plots, so a check for one plot per grid point fails every deck, and a check for at least N plots misses a lost edge.
     - One plot per point and edge. A missing plot fails the deck, naming the point and the edge.
     - 7.1, 7.2
     - tests/test_characterise.py: an arc deck holds one transient per point and edge, and a deck with one edge's plot missing fails naming the point and the edge.
   * - DR-18
     - high
     - A ``tool:`` row on Z's arcs might put an accuracy gate on the pending list, because in kind models a missed delay or slew cannot be pending.
     - Z's delay and slew items in signoff's arcs check stand under a row whose reason starts with ``tool:``. The own check of direct runs at OpenSTA's load is the gate on Z and fails CI when missed.
     - 7.3
     - Run: ``signoff run signoff/rawcorner.toml`` with ebufn_4 in the three tt libraries and the ``tool:`` row over its Z delay and slew items. CI: ``rawcorner zcheck`` simulates the Z tables at signoff's points and at one point between grid points of every Z table. tests/test_zcheck.py: the check passes on a table made with the external load equal to the index less Z's capacitance, and fails on one made with the whole index as the external load, which is shifted by Z's capacitance. tests/test_characterise.py: every job of ebufn_4's Z tables carries Z's capacitance as the load taken off, and none of buf_8's does; the planted fault z_capacitance_left_on_the_load keeps the case in signoff/rawcorner.toml.
   * - DR-19
     - medium
     - The per-point costs and the 2-core budget rested on a log that oversubscribed its cores: 530 s of summed deck walls inside a 263 s job on 2 cores, with 8 workers from os.cpu_count().
     - The pool is sized by the usable CPUs, and the deck size is tied to the worker count (whole tables at 2 workers). The per-point CPU cost and signoff's time are measured again before the CI sample grows.
     - 7.1, 12
     - Run: the step times of every CI log. The tt library's wall and CPU times are given in the closing note of issue 8.
   * - DR-20
     - high
     - SCE's setup and hold depend on which input SCE selects: 60 to 80 ps with D = 0 and SCD = 1 against 160 to 180 ps with D = 1 and SCD = 0 at tt (planning run), and signoff's arcs check stores either level.
     - Each SCE point is searched in both states with D unequal to SCD, and the greater is written; the pulse width takes the greater of its two captured values, and hold the greater of Q kept and Q moved (DR-38). The held-out check takes the same rule.
     - 7.5
     - tests/test_constraints.py: the greater of the states through one table point, with unequal values in both orders, for SCE's setup, hold and the pulse width, the other state probed once where it is no greater. tests/test_heldout.py: test_sce_row_takes_the_greater_state in both orders. Run: ``signoff run signoff/rawcorner.toml``, SCE's setup and hold items at every tt corner.
   * - DR-21
     - high
     - ``extract_fa`` finds no full adder straight after ``synth -run :fine``.
     - ``techmap`` and ``opt -fast`` before ``extract_fa``.
     - 8
     - Not built yet: stage 5 carries the test, and its row stands on signoff/pending.
   * - DR-22
     - medium
     - A pulse-width search from the setup window simulates negative widths, which ngspice 45 only warns about and runs with CLK flat, and widths below the ramp time never reach the rail.
     - The width is searched from the ramp time upward, a pulse shorter than its ramp is a failing probe, the table is one-dimensional over the clock's slew, and a session fails on any warning, "non-increasing PWL" among them.
     - 7.5
     - tests/test_constraints.py: a pulse shorter than its ramp fails unsimulated; a step whose log warns of a non-increasing PWL fails its table by name, with the fake ngspice and with ngspice itself. tests/test_sequential.py: the high pulse width at one point against a second simulation, 3 ps to either side.
   * - DR-23
     - high
     - With one deck a probe, the constraint searches would pay a model load at every step, 45 to 67 CPU-min a tt corner.
     - One ngspice process in pipe mode serves a whole table, all its states included, and the next point starts from 50 ps either side of its neighbour's value; once bracketed, the search takes secant steps on the push-out or the glitch.
     - 7.5, 12
     - tests/test_constraints.py: the secant steps close a bracket in fewer probes than halving, and a score out of range leaves the search to halving. Run: the CPU of the constraint tables in the closing note of the issue that built sdfxtp_1.

2 Cases on the cache and the reach of the checks
================================================

The cases on the deck cache and on the reach of the constraint and path checks are listed in the following table, each with its state.

.. list-table:: Cases on the cache and the reach of the checks
   :header-rows: 1
   :widths: 6 34 30 30

   * - case
     - failing case
     - fix
     - state
   * - 1
     - The deck cache was keyed by the deck's text, which names the corner netlist by path only, so a changed netlist reused old results.
     - The key hashes the deck's text and the contents of every file it reads: the corner netlist, the combined model folder, and every file outside that folder that the models include, followed through (the sky130_fd_pr SPICE files that the corner sections include).
     - Fixed. tests/test_spice.py: the key changes with an included file, a changed file reruns the deck, and the model files include the sky130_fd_pr files that the tt section reads. The planted fault cache_key_text_only keeps the case in signoff/rawcorner.toml.
   * - 2
     - SCE constraints and clock pulse widths searched for one captured value state too short a limit for the other.
     - Search both captured values for each SCE edge and each clock pulse, write the greater at each point, and cover both in the check at unseen points.
     - Not built yet: the rule stands in the pending row of the sequential cell.
   * - 3
     - The setup and hold and timed-path gates reach only the CI sample, not every committed library.
     - Run stage 5 on every committed library, and check setup and hold in each by probes 5 ps either side of the interpolated limit, within the CI budget.
     - Not built yet: the rule stands in the pending rows of those checks.

3 Findings on the first tt library
==================================

The findings on the first tt library are listed in the following table. Each id carries the finding's number in issue 8, and the section column gives the section of rawcorner architecture that holds the fix.

.. list-table:: Findings on the first tt library
   :header-rows: 1
   :widths: 6 30 28 8 28

   * - id
     - failing case
     - fix
     - section
     - test or run
   * - TT-1
     - Edge history. a2bb2o_1's B1 and B2 arcs with a falling input were 6.7 to 12.8 ps faster in the tables than in a run from the DC state. The deck measured the falling edge one settle window after its own rising edge, while an internal PMOS stack node was still partly charged.
     - Every measured edge of a combinational arc starts from the DC state, with one transient per point and edge.
     - 7.2
     - tests/test_characterise.py: a deck of its own in tests/cases/ simulates a2bb2o_1 B1 falling from the DC state and matches the library entry within 0.5 ps (the tt_025C_1v80_cmax entry, on the netlist of that corner, because a2bb2o_1 is left out of tt_025C_1v80). The entry moved from 255.96 ps to 262.98 ps with the DC start.
   * - TT-2
     - The pool. It was sized by os.cpu_count(), which gave 8 workers on 2 cores under taskset, and one deck per arc set the wall time.
     - The pool is sized by os.sched_getaffinity. A table's points are split into decks by a count tied to the worker count, and the decks are scheduled longest first.
     - 7.1
     - tests/test_characterise.py: a test of the pool size and the split into decks. Run: the step times of every CI log.
   * - TT-3
     - Tests that cannot fail or that pass on missing input. A tstop test checked the wrong quantity, run_deck read a missing log as clean, and the capacitance test did not read its AC log.
     - Each of these tests reads the quantity that it names and fails on missing input.
     - 7.1, 7.2
     - tests/test_characterise.py: tstop over the time step lies off the step grid, and on it without its offset. tests/test_spice.py: a run without a log fails. tests/test_capacitance.py: the AC run with a failed ``alter`` fails.
   * - TT-7
     - Checks that signoff makes. ``reference.corner_median``, its test and the corner line of the kit report repeated signoff's reference check. The pending guard refused rows that signoff itself refuses, and ``make signoff`` only wrapped ``signoff run``.
     - ``corner_median`` is removed, and the kit report keeps one row per cell. The pending guard keeps to the project's own gates (own:gate:NAME). ``make signoff`` is removed.
     - 9, 11
     - tests/test_pending.py: an own gate row fails, a row on signoff's arcs check passes, and presence and missing rows pass.

4 Findings of the third review
==============================

For the third review the code of the tt corners was read against the plan, and one-line mutants of it were run. The findings are listed in the following table, and the section column gives the section of rawcorner architecture that holds the fix. The other gaps found in that reading are closed by tests named in the documents of their parts (Three-state outputs, sections 3 and 7, and Corner netlists).

.. list-table:: Findings of the third review
   :header-rows: 1
   :widths: 6 7 27 27 8 25

   * - id
     - severity
     - failing case
     - fix
     - section
     - test or run
   * - DR-24
     - high
     - The Z check built its decks with the characteriser's deck builder and measured them with its edge code, so at every grid point it compared a table entry with its own run, and a ramp error confined to the three-state decks passed it.
     - The Z check has its own deck template, ngspice runner, crossing, delay, transition and disable code, and takes its trip points from the written library's header. It is placed in src/rawcorner/checks/ and shares with the characteriser the raw reader, the Liberty function reader that enumerates side states, the Liberty table names, and the kit's paths and corner table.
     - 7.3
     - The Z check tests: test_imports_no_deck_builder_or_measurement_of_the_characteriser; test_own_decks_agree_with_the_characteriser_on_three_state_edges and test_own_decks_agree_on_one_enable_and_one_disable_at_the_slowest_slew, which the planted fault three_state_ramp_stretched (the input ramp of every enable and disable deck stretched by half) fails; the fault's command runs the second. Run: ``rawcorner zcheck --install`` on the committed cmax and cmin libraries, 80 points, largest error 3.8 ps.
   * - DR-25
     - high
     - The scaled layers followed the absence of a pending row, so a row renamed to own:layer:m1 turned met1 on in the corner netlists, and ``make libs`` never ran the wire study.
     - ``rawcorner wires`` writes its result per layer to build/wires/layers.toml, and stage 3 takes the scaled layers from that file alone. Stage 3 fails when the file is missing, garbled or older than the tech file, or when the pending rows disagree with it. ``make libs`` runs the wire study first.
     - 6
     - The netlist tests: test_stage_3_refuses (a renamed row, a missing row, a missing, older or garbled result file, none of which scales met1) and the fast tests of scaled_layers. The wire study tests: test_result_at_the_gate and test_stopped_study_leaves_no_result.
   * - DR-26
     - low
     - max_capacitance had no rule where the output transition never reaches default_max_transition within the table.
     - The table's last load, the edge of the characterised range, is written, and the README says so.
     - 7.6
     - The library test test_max_capacitance_in_the_last_interval_or_at_the_last_load: a table that reaches the limit just inside its last interval and one that never reaches it, each with the limiting row in the rise and in the fall table, read back from the written file. The max_capacitance test test_committed_max_capacitance_follows_its_own_tables on every committed library.

5 Findings of the fourth review
===============================

The findings of the fourth review are listed in the following table, and the section column gives the section of rawcorner architecture that holds the fix.

.. list-table:: Findings of the fourth review
   :header-rows: 1
   :widths: 6 7 27 27 8 25

   * - id
     - severity
     - failing case
     - fix
     - section
     - test or run
   * - DR-28
     - high
     - ``rawcorner wires --cells sdfxtp_1`` passes met1 at 7.0% over 4 pieces and wrote "rawcorner wires" as its command, so with the met1 row removed its result file would have scaled met1 in every cell's cmax netlist.
     - The result file names the cells that the study covered and the whole command line, in build/wires/ only, so that the committed report stays equal to CI's rebuild of it. The report names the cells it covers, and stage 3 refuses a result that did not cover every cell of the mission.
     - 6
     - The netlist tests test_one_cell_study_is_refused (with the met1 row listed and removed), test_study_of_all_six_cells_is_taken and the one-cell case of test_stage_3_refuses, which writes no netlist and no RC table. tests/cases/wires/one_cell.toml holds the result of ``rawcorner wires --cells sdfxtp_1``. The wire study tests test_result_round_trip and test_result_without_its_cells_fails.
   * - DR-29
     - high
     - The parts still to come (sdfxtp_1 in the sample, ten libraries in signoff, the own checks on every library, the timed paths, three more faults) would take CI past 60 minutes at the costs measured with five cells in three tt libraries (2240 s).
     - Tests spread over the usable CPUs, fault commands bounded to 30 s on one core through committed fixtures, the step and stop policy of section 7.1, and a fixed count of points in each own check.
     - 12
     - Run: .ci/run on a clean clone with an empty HOME under ``taskset -c 0,1``: install 3 s, tests 166 s, job 263 s (the cmax sample 238 s wall, 467 s ngspice CPU), signoff 41 s (its fault check 29 s), Z check 13 s, 486 s in all.
   * - DR-31
     - medium
     - The Z check held, in one module of 940 lines, the runner, crossings, lookup and report rows that the held-out constraint check and the timed-path check need as well, and its import test read that one file. A second own check could copy the code or import the characteriser's deck builder without a failing test. The README, the three-state document and DR-24 said that the Z check shared only the raw reader, while it also imported the Liberty function reader, the Liberty table names and the kit's paths.
     - The own checks are placed in src/rawcorner/checks/ with a kernel of their own (batch runner, pipe-mode driver for searches, crossing and transition code, header trip points, bilinear lookup, pass rule and report rows), and the Z check module keeps its Z-specific part. Its deck template moves to src/rawcorner/checks/decks/. The documents name exactly what is shared.
     - 7.3, 13
     - The Z check test test_imports_no_deck_builder_or_measurement_of_the_characteriser walks every module under src/rawcorner/checks/ and fixes the shared list (the raw reader, the kit module, ``Function`` and the three timing-type names of the arcs module, and ``DELAY_TABLES``), and test_import_outside_the_shared_readers_is_found shows that an import of the spice, measure, characterise, grids or library modules is found in absolute, relative and aliased imports. tests/test_checks_kernel.py runs the batch runner and the pipe driver on an RC deck against the hand value of its 50% time. CI compares the report of ``rawcorner zcheck`` with reports/zcheck.md. Run: ``rawcorner zcheck`` before and after the move on the same signoff report, 80 points, reports equal byte for byte.
   * - DR-32
     - medium
     - Against a reference at a tenth of the step, the committed transitions read high by up to 1.09% (buf_8, 0.63 ns, 0.141 pF) and on 69 of 72 edges, and most of the transient CPU followed an output that had already settled.
     - The step bound is the smaller of a fifth of the input ramp and a thirtieth of the expected output edge (45 ps plus 7.5 ps per fF over the drive strength at tt), within 0.5 ps and 20 ps. A table transient stops once the ramp has ended and the output lies within 0.1% of the swing of its new rail. Each block begins with ``delete all``, and a stopped block ends with a two-step transient that takes up a stop met on its last time point, because ngspice otherwise ends the next transient at time 0. Decks save only the vectors that they write. The plot check accepts a plot that ends before its tstop only where the log reports its stop and the plot reaches past the ramp.
     - 7.1
     - tests/test_time_step.py: fixed points of every cell and arc kind at tt against a reference at a tenth of the step, within 0.2% or 0.2 ps. The characteriser tests test_time_step_bound (each clamp, and the ramp's and the edge's bound just either side of the crossover), test_stop_waits_for_the_ramp_and_a_tenth_of_a_percent, test_deck_stops_every_point_but_the_table_s_first and test_armed_stop_that_never_fires_reruns_the_point. The spice tests test_stopped_plot_needs_its_stop_in_the_log_and_past_its_ramp, test_plot_ended_by_its_stop_passes_and_is_cached_with_its_log and test_log_names_the_points_that_their_stop_ended.
   * - DR-33
     - high
     - The 0.1% stop never fires on a disable edge, whose pull takes ln(1000) RC (39.6 ns at 0.229 pF through 25 kOhm) to settle, and the output-charge deck reaches its rail as the ramp ends and would lose the charge after it.
     - A disable edge stops once Z lies a fifth of the swing beyond the furthest driven level that the measurement accepts, 30% of the swing from its rail. The output-charge deck and the table's first point, whose input charge gives the pin capacitance, run to the end of their window.
     - 7.1
     - tests/test_time_step.py: the disable arc at its table's largest load. The characteriser test test_disable_stop_waits_for_a_fifth_of_the_swing_past_the_driven_level.
   * - DR-34
     - high
     - A settling stop would break the setup, hold and pulse-width searches: a passing hold probe never settles to the new level, and a passing setup probe would stop before the tstop that its classification needs.
     - Search probes are never stopped by a settling condition. Each runs to its own tstop and is classified.
     - 7.1, 7.5
     - The constraint searches send no stop: each probe's ``tran`` runs to the tstop of its shape, and the session fails a plot that ends before it (tests/test_constraints.py, the fake ngspice's short plot). The own checks' pipe driver sets no stop.
   * - DR-35
     - medium
     - Under pytest-xdist a session fixture is built once per worker, so both workers would extract the six cells at once, and a worker count in the pytest configuration would also start workers in every fault command.
     - The worker count is given only on the command line of ``make test`` (``-n $(TEST_WORKERS)``, the usable CPUs by default). The extraction is made once per test run under a file lock in the run's shared temporary folder, and a failed extraction fails every worker's tests. Pools inside tests take the usable CPUs over PYTEST_XDIST_WORKER_COUNT, and the committed libraries are parsed once per worker. Tests parametrised over ``lib/*.lib`` fail when lib/ holds no library.
     - 12
     - The library tests test_empty_lib_folder_gives_one_case_that_fails and test_lib_folder_without_ebufn_4_gives_one_case_that_fails. Run: ``make test`` on cores 6 and 7 of an idle machine, 936 tests in 184 s with two workers and 182 s in one process.
   * - DR-36
     - medium
     - signoff runs each fault's command on a clean and on a planted copy of the project, two side by side, and the commands of cmin_ratios_in_cmax_deck and three_state_ramp_stretched extracted cells with Magic and characterised ebufn_4 (61 s and 62 s on one core).
     - Each command reaches its bug through committed fixtures: the stage-1 extractions of a2bb2o_1 and ebufn_4 under tests/fixtures/extract/, and Z's capacitance read from the committed cmax library, so that no command extracts or measures an output charge. Commands select their test with ``-k``. A deck that passes leaves no run folder, its raw file and log being in the cache.
     - 12
     - Run: each command on one core on a clean and on a planted copy, at most 17.8 s (three_state_ramp_stretched) with its planted copy failing by its named test, and ``signoff run signoff/rawcorner.toml --only faults`` 8 of 8 in 47 s on six cores. The netlist test test_committed_extraction_matches_a_fresh_one compares the fixtures with the run's own extraction, so they cannot go stale silently.
   * - DR-37
     - medium
     - The kit's buf_8 transitions at ff are 0.72 to 0.76 of those at tt, so a step set at tt would be a third too coarse there.
     - The expected edge is scaled per device corner by the kit's transition ratio to tt. Only tt's ratio (1.0) is set, and a device corner without one fails by name until its corner is built.
     - 7.1
     - The characteriser test test_process_without_transition_ratio_fails. tests/test_time_step.py lists its arcs per device corner, tt today, and takes each corner as it is built.

6 Findings on the sequential cell
=================================

The findings made while sdfxtp_1 was built are listed in the following table, and the section column gives the section of rawcorner architecture that holds the fix.

.. list-table:: Findings on the sequential cell
   :header-rows: 1
   :widths: 6 7 27 27 8 25

   * - id
     - severity
     - failing case
     - fix
     - section
     - test or run
   * - DR-38
     - high
     - A hold probe that keeps Q's level sees no push-out. signoff's arcs check loads Q at the other rail for its hold items, and a trial library whose hold tables came from the kept probe alone (kit grid, nominal tt netlist) failed four of its eight hold items: the cell still failed 11 to 19 ps on the safe side of the written value at a 0.5 ns data slew.
     - Hold is searched with Q kept at the level it must end at and with Q loaded at the other rail, where a probe passes as a setup probe does against a far-late data edge, and the greater value is written. The held-out check takes the same two states.
     - 7.5
     - tests/test_constraints.py: a hold table's two states and their order, and the greater of them through one table point. tests/test_heldout.py: test_hold_is_searched_keeping_and_moving_q. Run: ``signoff run signoff/rawcorner.toml``, every hold item of sdfxtp_1 at the three tt corners.
   * - DR-39
     - high
     - The 2.5 ps rule grew the constraint grids from the kit's 3 by 3 to between 9 by 6 (SCD setup) and 15 by 15 (SCE setup), and a tt library's searches to 14556 probes and 1780 s of ngspice CPU, with the process, the neighbour's window and the secant steps of DR-23 already in place.
     - One process serves a table with all its states. At each point the state that gave the greatest value at the point before is searched in full, and every other state is probed once at that value and searched upward only where it fails there. The far reference probe is simulated once per state and clock slew, an end that a widening leaves bounds the other side, a pulse tries its ramp time first, and a probe ends 0.6 ns after its later edge.
     - 7.5, 12
     - tests/test_constraints.py: test_table_point_writes_the_greater_state, test_reference_probe_serves_every_point_of_its_clock_slew, test_bracket_ends_within_resolution_on_the_passing_side, test_a_low_end_known_to_fail_is_not_run_again and test_pulse_width_tries_its_ramp_time_first. Run: ``rawcorner characterise --corner tt_025C_1v80`` and the CI times of the closing note.
   * - DR-40
     - high
     - The held-out check found D's and SCD's hold rise tables 5.5 to 10.5 ps more pessimistic than its direct searches. With a low phase of 0.4 ns after the loading edge, the master had not settled after taking back the old level, and the hold with Q loaded opposite came out short by up to 28 ps (D at 0.01 ns slews, -49.1 against -77.0 ps).
     - The low phase lasts 1 ns; with 2 ns every value stayed within 0.2 ps. The held-out check's own probes start their measured edges 1.1 ns after the loading edge falls for the same reason.
     - 7.2, 7.5
     - tests/test_sequential.py: test_hold_does_not_move_with_a_longer_low_phase. CI: ``rawcorner heldout`` on every committed library.
   * - DR-41
     - medium
     - The classifier took the first 50% crossing of CLK within one ramp of the planned edge, which for a 1.5 ns clock slew reaches back to the loading edge, so every probe read a CLK to Q delay of 2.77 ns and SCD's setup failed after four doublings.
     - The measured clock edge must cross 50% within its own ramp, give or take 1 ps.
     - 7.5
     - tests/test_constraints.py: test_clock_edge_outside_its_ramp_is_a_probe_error, just inside and just past the slack.

7 Findings on the ss and ff corners
===================================

The findings made while the ss and ff corners were built are listed in the following table, and the section column gives the section of rawcorner architecture that holds the fix.

.. list-table:: Findings on the ss and ff corners
   :header-rows: 1
   :widths: 6 7 27 27 8 25

   * - id
     - severity
     - failing case
     - fix
     - section
     - test or run
   * - DR-42
     - high
     - ``rawcorner grids --process ss`` stopped on ebufn_4's 1 to Z table: through the 25 kOhm pull the driver held Z high at 1.412 V, 11.8% of the swing below the supply at the first grid point of the ss_100C_1v60 netlist (tt 8.5%, ff 7.3%), past the tenth of the swing that the disable measurement requires.
     - The pull is that of the device corner's process: 50 kOhm at ss (1.507 V, 5.8%, and 5.8% at 150 C), 25 kOhm at tt and ff. The Z check takes its own copy of the same table.
     - 7.3
     - tests/test_characterise.py: test_disable_pull_follows_the_device_corner and test_disable_pull_of_an_unknown_process_fails. tests/test_zcheck.py: test_disable_definition_matches_the_characteriser.
   * - DR-43
     - high
     - Every pipe-mode step at ss failed on "Warning: Eta0 = -0.0286127 is negative.", BSIM4's check of some bins of the kit's ss model section at 100 C, which the sessions took as a warning about the stimulus; the ff section prints the same for three bins at -40 C, and the own checks' kernel, which fails on any warning, would have stopped on both.
     - That one warning, matched whole, passes a step; every other warning still fails it, in the characteriser's sessions and in the checks' kernel alike.
     - 7.5
     - tests/test_spice.py: test_model_check_is_the_eta0_warning_alone and test_session_step_passes_the_model_check_and_fails_another_warning. tests/test_checks_kernel.py: test_model_warning_is_the_eta0_check_alone and test_only_the_model_check_warning_passes_a_step.
   * - DR-44
     - high
     - ``rawcorner grids --process ff`` stopped on buf_8 at a 5 ns input and 0.0005 pF: the output crossed 50% 0.26 ns before the input did, and the delay was looked for only after the input's crossing. The kit's own ff table holds -0.485 ns there, which the kit-median rule, taking |table / kit - 1|, refused as a reference, and the shift report refused as a nominal entry.
     - A delay is the output's first 50% crossing after the edge starts less the input's, and may fall below zero. A kit entry at or below zero is counted and left out of the kit median, and the kit report says how many. A shift group whose nominal table holds such an entry is given in ps, as the disable arcs are.
     - 7.2, 11
     - tests/test_measure.py: test_delay_below_zero_where_the_output_crosses_first. tests/test_reference.py: test_non_positive_kit_entry_is_counted_not_compared and test_entry_that_is_no_number_fails. tests/test_library.py: test_shift_of_a_group_with_an_entry_at_or_below_zero_is_absolute.
   * - DR-45
     - medium
     - The settling windows, the expected output edge and the probes' phases were set at tt. The kit's transition tables of the six cells lie 1.734 times tt's at ss and 0.730 times at ff (median over 2058 and 2030 entries at the tt index points), and the master's settling after the loading edge, which DR-40 found to need 1 ns at tt, slows with them.
     - The expected edge scales with the kit's transition ratio, and the settling window per farad is tt's times 1.75 at ss. The search probes' loading high and low phases and their classifying tail are tt's times 1.75 at ss; ff keeps tt's. The held-out check stretches its own loading phase and settling by the library's own first CLK to Q entry over 0.30 ns, above every tt library's, so its tt decks are unchanged.
     - 7.1, 7.5
     - tests/test_corners.py: test_transition_ratio_is_the_kit_figure, test_slow_corner_windows_are_no_shorter_than_its_edges and test_probe_phases_lengthen_at_ss_only. tests/test_heldout.py: test_timeline_stretches_with_the_first_clock_to_q.
   * - DR-46
     - high
     - ``rawcorner grids --process ss`` stopped on D's setup fall table at a 0.01 ns clock and a 2.5 ns data slew: the window around the neighbour's value, 0.351 ns, and its four doublings reached 1.151 ns, and the setup lay beyond it. At ss one step of the data slew index moves the setup by more than 0.8 ns.
     - A point whose neighbour's window brackets nothing after its doublings is searched again from the first point's window, plus and minus twice the table's largest slew, with the same doublings. A table's first point still fails by name.
     - 7.5
     - tests/test_constraints.py: test_point_far_from_its_neighbour_starts_again_from_the_wide_window and test_first_point_that_brackets_nothing_fails_by_name.
   * - DR-47
     - high
     - At ss the constraint searches of the grid refinement took most of the session that built the corners: after two rounds the 9 by 9 grids still miss the direct search by up to 38 ps at 56 to 79 test points a table, and the pulse width by up to 205 ps, so interpolated setup and hold values would miss the 5 ps of the unseen-point gate.
     - The ss constraint grids were refined for two rounds (``--constraint-rounds 2``) and frozen as they stand, and sdfxtp_1 is left out of the four ss libraries by ``rawcorner characterise --leave-out sdfxtp_1``, which still characterises it and compares it with the kit. It stands on signoff/pending with its largest miss until a third round and the held-out check pass.
     - 7.4, 11
     - Run: ``rawcorner grids --process ss --constraint-rounds 2``. tests/test_corners.py: test_cell_to_leave_out_must_be_one_characterised and test_kit_report_names_a_cell_left_out_by_another_gate.

8 Findings on the written flop
==============================

The findings on the setup, hold and pulse-width tables of the written libraries are listed in the following table.

.. list-table:: Findings on the written flop
   :header-rows: 1
   :widths: 6 7 27 27 8 25

   * - id
     - severity
     - failing case
     - fix
     - section
     - test or run
   * - DR-57
     - high
     - At tt the high pulse width bent between grid points, and the table lay 19 ps above the direct search at 0.101875 ns.
     - Each table bisects its own bend into its index_1.
     - 7.5
     - tests/test_pulse_bend.py
   * - DR-63
     - high
     - SCE's setup rise at tt was 8.6 ps short once SCD had been low: a floating scan-mux node kept its charge.
     - Searches and the held-out check take each held input's history.
     - 7.5
     - tests/test_scan_history.py
