================
Sequential cells
================

1 Design
========

sky130_fd_sc_hd__sdfxtp_1 is a rising-edge scan flop. Its state and function come from the kit's Liberty: an ``ff ("IQ", "IQ_N")`` group with ``clocked_on : "CLK"`` and ``next_state : "(D&!SCE) | (SCD&SCE)"``, and Q with ``function : "IQ"``. The project writes the same ff group, marks CLK with ``clock : "true"``, and writes the groups given in the following table. Every table is indexed as the kit's template is: the clock's slew and Q's load for CLK to Q (del_1_N_M), the clock's slew and the constrained pin's slew for setup and hold (vio_N_M_1), and the clock's slew alone for the pulse width (constraint_N_0_1).

.. list-table:: Timing groups of sdfxtp_1
   :header-rows: 1

   * - pin
     - timing_type
     - related pin
     - tables
   * - Q
     - rising_edge (non_unate)
     - CLK
     - cell_rise, cell_fall, rise_transition, fall_transition
   * - D, SCD, SCE
     - setup_rising
     - CLK
     - rise_constraint, fall_constraint
   * - D, SCD, SCE
     - hold_rising
     - CLK
     - rise_constraint, fall_constraint
   * - CLK
     - min_pulse_width
     - CLK
     - rise_constraint (high pulse), fall_constraint (low pulse)

A constraint's rise_constraint is the constrained pin rising, and its fall_constraint the pin falling. Offsets are taken between the 50% points of the two ramps. Setup is the time by which the data edge leads the clock edge, and hold the time by which it follows it, so a larger value is always the safe side.

2 Loading phase
===============

From ngspice's DC point with CLK low, Q settles opposite D, so no measured edge of the flop starts from the DC state. Every run first stores the old level with a loading clock edge: CLK rises with the ramp of the smallest slew index (a 20% to 80% time of 10 ps), stays high, and falls, while the data input sits at the level that gives Q's old value. The measured edges follow once Q and the master have settled, and Q is checked at its old level just before the measured clock edge. A search probe's low phase lasts 1 ns: with 0.4 ns, the master had not settled after taking back the old level, and D's hold with Q loaded at the other rail came out 28 ps short at the smallest slews, while 1 ns and 2 ns gave values within 0.2 ps of each other. A run whose Q is not there is refused: a table point runs again with a longer low phase, and a search probe fails its table by name.

The inputs that a setup or hold probe holds at a level (D, SCD or SCE besides the constrained pin) do not always start there. In the scan mux the node between an input's own device and the select device floats while that input is not selected and its device is off, and it keeps the charge of the input's earlier level for 10 ns and more. When the select changes, the charge is dumped into the mux node and delays the capture. Each setup and hold table is therefore searched with every held input static from the DC point and, for each held input in turn, with that input at its other level through the loading edge, moved to its level halfway through the high phase over the loading ramp, while the master is closed. A held input whose other level would change the stored Q is selected at the loading edge, and its nodes are driven through the open select, so it has no such history. At tt_025C_1v80, with CLK and SCE slews of 1.5 ns, SCE's setup rise with D low and SCD high is 316.9 ps where SCD was low at the loading edge, against 308.3 ps with SCD static from the DC point (tests/test_scan_history.py, against the library built before the rule).

3 Clock to Q
============

The rising_edge arc is measured once for each data input that next_state passes on, with the select input that picks it: D with SCE low and SCD with SCE high. The data input moves to Q's new level while CLK is high after the loading edge, and the data input not selected stays at Q's old level. Each grid point runs one transient per direction of Q. The delay runs from the measured clock edge's 50% point to Q's, and the transition is Q's 20% to 80% time. The low phase lasts 0.6 ns plus six expected output edges, so Q settles within 0.1% of its rail through the largest load before the measured edge. The table transient stops as a combinational one does, once the clock's ramp has ended and Q lies within 0.1% of its new rail. The written group has no ``when`` and holds the worst of the two data inputs entry by entry, as the kit writes the arc.

Pin capacitances of CLK, D, SCD and SCE come from a deck of their own. Each input is ramped over 10 ps, both edges, from the DC point in every state of the other inputs, with Q loaded by the smallest load index, and the greatest charge over the swing is written, rise and fall apart.

4 Setup and hold
================

4.1 Probes
----------

A probe is one transient at one offset, classified by Q's waveform from the measured clock edge to the end of the run. Before any verdict, the measured clock edge must cross 50% within its own ramp, the plot must reach its tstop, and Q must lie within a tenth of the swing of its old level at the start of the clock ramp; a probe that fails these is an error that fails the table by name. Q is loaded by the smallest load index of the CLK to Q tables (0.0005 pF at tt). The rules are given in the following table.

.. list-table:: Probe rules
   :header-rows: 1

   * - probe
     - Q before the clock edge
     - passes when
   * - setup
     - the value selected before the data edge
     - Q takes the value selected after it, with a CLK to Q delay of at most 1.1 times its value for a data edge 2 ns plus both ramps early, and ends within a tenth of the swing of its rail
   * - hold, Q kept
     - the value selected before the data edge
     - Q stays within a tenth of the swing of that level from the clock edge to the end of the run
   * - hold, Q moved
     - the other rail
     - Q takes the value selected before the data edge, with a CLK to Q delay of at most 1.1 times its value for a data edge 2 ns plus both ramps late, and ends there
   * - pulse width
     - the value selected before the capture
     - Q takes the new value, with a CLK to Q delay of at most 1.1 times its value for a pulse 4 ns longer than its ramp, and keeps it

A hold probe that keeps Q sees no push-out, because Q does not move. signoff's arcs check loads Q at the other rail for its hold items. On a trial library whose hold tables came from the kept probe alone (kit grid, nominal tt netlist), four of its eight hold items failed (D rise and fall, SCD fall, SCE rise, each at a 0.5 ns data slew): the cell still failed 11 to 19 ps on the safe side of the written value (``signoff run signoff/rawcorner.toml --only arcs``). Hold is therefore searched with Q loaded at both rails, and the greater value is written. For a capturing hold probe Q is loaded through the constrained pin held at its new level during the loading edge, which moves back to the old level while CLK is high.

4.2 Search
----------

The offset of each table point is found by a bracketed search on the probes. Both ends of the window are simulated first. A window whose ends agree is widened on the side that needs it, its half-width doubled each time, at most four times, after which the point fails by name; the end that the widening leaves bounds the other side. The first point of a table starts from plus and minus twice the table's largest slew index, and every later point from plus and minus 50 ps around the value of the nearest point already found. The search ends when its bracket is 0.5 ps wide, and the passing end is written. Once both ends carry a moderate score (the push-out or the glitch within twice its limit), the next probe sits at the secant zero of the score, nudged toward the middle by a quarter of the resolution, with the Illinois halving of an end that is kept twice; otherwise the bracket is halved. The far probe that gives the push-out reference is simulated once per state and clock slew, because its data edge lies 2 ns beyond both ramps.

Each table has several states, whose greatest value is written: SCE's two states with D unequal to SCD, hold's two loaded levels of Q, and the pulse width's two captured values, and for setup and hold each of these again with the history of each held input that can carry one (section 2). D's and SCD's setup tables have three states, their hold tables five, SCE's setup tables four and its hold tables eight. At each point the state that gave the greatest value at the point before is searched in full first. Every other state is probed once at the value found, and searched upward from it only where it fails there. D is timed with SCE low and SCD at D's old level, and SCD with SCE high and D at SCD's old level.

One ngspice process in pipe mode serves a whole table. It loads the probe deck once and takes each probe as ``alter`` commands on the sources and a ``tran``, and writes one raw file per probe, which is read before the next probe is sent. A missing or garbled raw file, a plot that ends early, or a log line that reports an error, an abort or a warning (ngspice 45 only warns on a PWL whose times do not increase, and then runs with the source held flat) closes the process and fails the table by name. A finished table's values are cached by its deck, its points and the code that runs and judges its probes.

5 Pulse width
=============

min_pulse_width is a table over the clock's slew alone. A high pulse captures at its own rising edge and must keep the value once CLK falls; a low pulse follows a high phase and captures at the rising edge that ends it. The width is taken between the pulse's 50% points and searched from the ramp time (slew / 0.6) upward, because a shorter pulse never reaches the rail. The ramp time is probed first, and where the flop captures there, the ramp time is the value written. A pulse shorter than its ramp is a failing probe, not a deck error.

The written width is therefore the greater of the flop's own need and the ramp time. The two meet at a slew between two grid points, where the table bends, and a straight line between those points lies above both: at tt the high pulse bends near 0.106 ns, and the frozen 7-point grid alone put the width at CLK 0.101875 ns 19 ps above the direct search. Each table finds its bend after its grid points: between the last grid slew whose width lies above its ramp time and the first that lies on it, the slew is bisected, every captured value probed at the ramp time, until the ramp time is known to 0.5 ps, and the passing end becomes a point of the table's own index_1 with the ramp time as its value. The high and the low pulse bend apart and the scaled netlists move the bend, so each table of each library carries its own index, written with a template of its own size (constraint_8_0_1 where the 7-point grid gains its bend).

6 Grids
=======

Every table starts from the kit's tt indices and is refined on the nominal tt netlist, by the rule of the other tables: a point is inserted where bilinear interpolation misses the simulated value at an edge midpoint or a cell centre, at most three rounds. The limit is 1.25% or 0.5 ps for CLK to Q and 2.5 ps for the constraint and pulse-width tables. The grids are frozen in grids/tt.toml with the other arcs' grids unchanged. A pulse-width table is judged on the frozen grid plus the bend that it finds on the nominal netlist, as a library writes it, and the grid file keeps the shared grid without the bends. ``rawcorner grids --process tt --cells sdfxtp_1 --check`` judged the frozen tt grids with the held inputs' histories and the bends (reports/grids_tt_sdfxtp_1.md). The pulse width meets the rule, its largest error 1.92 ps, where the frozen grid alone had missed by +18.74 ps. SCE's setup tables miss at 9 test points by up to +3.59 ps, SCE's hold rise table at 2 by up to +3.34 ps and SCD's setup rise table at 1 by -2.51 ps; they stand on signoff/pending. These misses are against the 2.5 ps rule of the refinement, and the held-out check holds the tables to 5 ps (section 7).

7 Results
=========

The figures below come from ``rawcorner characterise --corner CORNER`` for each of the five libraries that hold the flop (tt_025C_1v80, its cmax and cmin, and ff_n40C_1v95_cmax and _cmin), five runs side by side on 8 cores with three workers each, from ``signoff run signoff/rawcorner.toml`` and ``rawcorner heldout`` on those libraries, and from tests/test_scan_history.py and tests/test_pulse_bend.py. They are given in the following table.

.. list-table:: sdfxtp_1 in the libraries that hold it
   :header-rows: 1

   * - figure
     - value
   * - kit median of the CLK to Q tables at tt_025C_1v80
     - 4.53% over 196 entries, so the cell is kept
   * - setup against the kit, median per table at tt_025C_1v80
     - +15.2 to +46.7 ps (the project's values are larger)
   * - hold against the kit, median per table at tt_025C_1v80
     - -24.8 to +35.4 ps
   * - pulse width against the kit at tt_025C_1v80
     - equal at 0.5 and 1.5 ns, where both write the ramp time; at 0.01 ns -7.6 ps (high pulse) and +22.0 ps (low pulse)
   * - SCE setup rise at CLK and SCE slews of 1.5 ns, tt_025C_1v80
     - 316.8 ps written, 316.9 ps by the direct search with SCD low at the loading edge
   * - largest change of a setup or hold entry from the held inputs' histories
     - SCE setup rise by up to +8.4 to +8.6 ps in the three tt libraries and +6.0 to +6.4 ps at ff, every other table by at most +2.0 ps (D hold fall, tt_025C_1v80); no entry fell
   * - pulse width between grid points of each bend
     - within -0.0 to +1.6 ps of the direct search in the ten tables, where the frozen grid alone was up to +19.3 ps off
   * - signoff's arcs items of sdfxtp_1
     - 130 of 130 pass over the five libraries
   * - held-out check
     - 60 of 60 tables within 5 ps over the five libraries, the largest difference -2.0 ps, 130 full searches and 2158 probes
   * - searches of one tt library
     - 14 tables, 16977 probes, 6711 s of ngspice CPU at tt_025C_1v80, with the five libraries sharing 8 cores

Each pulse-width table equals the ramp time from its bend up. The bends are given in the following table, as written in each library's own index_1 (ns).

.. list-table:: Pulse-width bends
   :header-rows: 1

   * - library
     - high pulse (rise_constraint)
     - low pulse (fall_constraint)
   * - tt_025C_1v80
     - 0.1061817
     - 0.1951856
   * - tt_025C_1v80_cmax
     - 0.1076173
     - 0.1987746
   * - tt_025C_1v80_cmin
     - 0.1047462
     - 0.1918360
   * - ff_n40C_1v95_cmax
     - 0.0679005
     - 0.1411134
   * - ff_n40C_1v95_cmin
     - 0.0662256
     - 0.1360890
