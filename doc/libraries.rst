=========
Libraries
=========

1 Corners
=========

rawcorner writes ten Liberty files, one per library corner. The three device corners are those that the kit ships Liberty for, and each is written at nominal interconnect and at the cmax and cmin corners of the wire model. A tenth library, at 150 C on the ss devices and cmax interconnect, lies beyond every table that the kit ships and is flagged as extrapolated. The corners are given in the following table.

.. list-table:: Library corners
   :header-rows: 1

   * - library corner
     - devices (combined models section)
     - VDD (V)
     - T (C)
     - interconnect
     - header and grid
   * - tt_025C_1v80, tt_025C_1v80_cmax, tt_025C_1v80_cmin
     - tt
     - 1.80
     - 25
     - nominal, cmax, cmin
     - tt_025C_1v80, grids/tt.toml
   * - ss_100C_1v60, ss_100C_1v60_cmax, ss_100C_1v60_cmin
     - ss
     - 1.60
     - 100
     - nominal, cmax, cmin
     - ss_100C_1v60, grids/ss.toml
   * - ff_n40C_1v95, ff_n40C_1v95_cmax, ff_n40C_1v95_cmin
     - ff
     - 1.95
     - -40
     - nominal, cmax, cmin
     - ff_n40C_1v95, grids/ff.toml
   * - ss_150C_1v60_cmax
     - ss
     - 1.60
     - 150
     - cmax
     - ss_100C_1v60 with its own temperature, grids/ss.toml

The library file is lib/rawcorner_sky130_fd_sc_hd__CORNER.lib, its library name is rawcorner_sky130_fd_sc_hd__CORNER, and cell names are the kit's. The netlists of each corner are written by ``rawcorner netlists`` to build/netlists/CORNER/, and the three corners of one interconnect share their netlist bodies, since only the device models and the temperature differ.

2 Header
========

Each header is the shipped header of its own device corner: units, thresholds, slew derate, templates, defaults and the voltage map. The operating_conditions group takes the corner's name, voltage and temperature, and nom_voltage, nom_temperature and default_operating_conditions follow it. The comment names the command that wrote the library. In a scaled library it also names the layers that the wire model scaled, and it gives the kit offset of its device corner, read from the committed kit report of the nominal library (section 4).

The 150 C library carries the word extrapolated in its comment and a boolean library attribute declared for it:

.. code-block:: text

   define ("extrapolated", "library", "boolean");
   extrapolated : true;

OpenSTA 3.1.0 (``read_liberty``) and Yosys 0.69 (``read_liberty -lib``) read a copy of the tt_025C_1v80_cmax library with these two lines added without a warning or an error, and signoff's liberty check passed that copy with its header moved to 150 C and 1.60 V, so the attribute is written. No other library carries it.

3 Grids
=======

Each device corner has its own frozen grid, because the kit's indices differ between corners: slews reach 1.5 ns at tt and ff and 5 ns at ss (buf_8 reaches 5 ns at all three), and the largest loads differ. A grid starts from the kit's indices of its own device corner and is refined on that corner's nominal netlists, by the rule of the tt grids: a point is inserted where bilinear interpolation misses the simulated value at an interval midpoint or a cell centre by more than 1.25% or 0.5 ps in a delay or slew table, or 2.5 ps in a constraint or pulse-width table. A library refuses a grid file that does not hold every kit index of its device corner, so a grid of another corner cannot be taken by mistake.

Slow corners need longer windows. The expected output edge, which bounds the time step, scales with the kit's transition ratio to tt (1.734 at ss and 0.730 at ff, the median over the transition entries of the six cells), the settling window per farad is tt's times 1.75 at ss, and a constraint probe's loading phases and its tail after the later edge are tt's times 1.75 at ss. The disable pull is 50 kΩ at ss, where 25 kΩ holds ebufn_4's Z high more than a tenth of the swing below the supply (doc/three_state.rst).

The grids of ss and ff were refined by ``rawcorner grids --process ff`` and ``rawcorner grids --process ss --constraint-rounds 2``. Every delay and slew grid took its three rounds. At ff the constraint and pulse-width grids took three rounds as at tt. At ss they took two, because the session that built the ss corners could not afford the third: after two rounds the 9 by 9 constraint grids miss the direct search by up to 38 ps at 56 to 79 test points a table, and the pulse width by up to 205 ps, so sdfxtp_1 is left out of the four ss libraries (section 4). The grid sizes and the tables that still miss are given in the following table. The ff entries of sdfxtp_1 come from ``rawcorner grids --process ff --cells sdfxtp_1 --check`` (reports/grids_ff_sdfxtp_1.md), which judged the frozen grids with the held inputs' histories and each pulse-width table's bend (doc/sequential.rst). The tables that miss stand on signoff/pending by name, each with its largest miss.

.. list-table:: Refined grids of ss and ff
   :header-rows: 1

   * - arc
     - ss
     - ff
   * - buf_8 A to X
     - 15 by 13
     - 23 by 19, cell_rise misses by -0.77 ps at 10 test points
   * - a2bb2o_1
     - 11 by 9 to 14 by 9
     - 11 by 9 to 13 by 9
   * - mux2i_2
     - 19 by 14 to 20 by 16
     - 18 by 16 to 19 by 18
   * - fa_1
     - 12 by 9 to 14 by 9
     - 12 by 9 to 14 by 11, CIN to SUM fall_transition misses by +0.77 ps at 1 test point
   * - ebufn_4
     - 13 by 10 (A), 17 by 14 (enable), 22 by 19 (disable), the 1 to Z delay misses by -0.70 ps at 2 test points
     - 13 by 10 (A), 13 by 13 (enable), 19 by 19 (disable)
   * - sdfxtp_1 CLK to Q
     - 9 by 7
     - 9 by 7
   * - sdfxtp_1 setup and hold
     - 8 by 9 to 9 by 9 after two rounds, every table misses (up to +38.00 ps)
     - 7 by 7 to 11 by 13, D setup and hold fall and SCE setup fall miss by up to -3.20 ps
   * - sdfxtp_1 pulse width
     - 5 points after two rounds, misses by up to +205.13 ps
     - 7 points and a bend per table, within the rule (largest error 2.18 ps)

4 Kit median and left-out cells
===============================

At the three corners that the kit ships, each cell is compared with the kit's tables by the fixed rule of the tt library: the median of |table / kit - 1| over every entry of its delay and transition tables, the groups without ``when``, at the kit's index points. A cell above 10% is left out of that nominal library and stands on signoff/pending with its median. A kit entry at or below zero has no relative error. The kit's ff table of buf_8 holds delays down to -0.485 ns at a 5 ns input, where the buffer switches before the input reaches half the swing, so such entries are counted and left out of the median (9 of buf_8 and 17 of mux2i_2 at ff). The medians are given in the following table, each from the run that wrote the nominal library (``rawcorner characterise --corner CORNER``, reports/kit_median_CORNER.md).

.. list-table:: Kit median per cell (%)
   :header-rows: 1

   * - cell
     - tt_025C_1v80
     - ss_100C_1v60
     - ff_n40C_1v95
   * - buf_8
     - 9.36
     - 22.84 (left out)
     - 7.00
   * - a2bb2o_1
     - 10.42 (left out)
     - 6.70
     - 28.54 (left out)
   * - mux2i_2
     - 9.75
     - 22.56 (left out)
     - 7.89
   * - fa_1
     - 8.90
     - 7.68
     - 31.34 (left out)
   * - ebufn_4
     - 10.18 (left out)
     - 22.91 (left out)
     - 9.24
   * - sdfxtp_1 (CLK to Q)
     - 4.53
     - 13.59 (left out)
     - 15.84 (left out)
   * - all cells
     - 9.22
     - 12.68
     - 19.55

The offset from the kit changes sign from corner to corner: at ss the single-finger cells a2bb2o_1 and fa_1 come closest, and at ff the cells whose output stage is split into fingers. The cmax and cmin libraries and the 150 C library keep every cell whose gates are met, because their gate is the direct runs, and each comment gives its device corner's medians. sdfxtp_1 is left out of the four ss libraries for its constraint grids (section 3), and it misses the kit median at ss_100C_1v60 as well.

5 Interconnect shift
====================

Each scaled library is compared entry by entry with its device corner's nominal library on the same grid by ``rawcorner shifts --nominal CORNER --corner CORNER_cmax CORNER_cmin`` (reports/shifts_CORNER.md). The medians per arc are given in the following table. They are taken over every entry of an arc's delay or transition tables, and the worst entry is the largest magnitude. A disable arc's delays pass through zero, and so do buf_8's and mux2i_2's at ff, so those arcs are given in ps in the reports and left out of this table.

.. list-table:: Median shift per arc from nominal interconnect
   :header-rows: 1

   * - corner
     - delay medians
     - worst delay entry
     - transition medians
   * - tt_025C_1v80_cmax
     - -0.00% to +1.29%
     - +7.94%
     - -0.12% to +1.13%
   * - tt_025C_1v80_cmin
     - -1.21% to +0.01%
     - -7.15%
     - -1.05% to +0.11%
   * - ss_100C_1v60_cmax
     - -0.00% to +1.30%
     - +2.95%
     - -0.10% to +1.01%
   * - ss_100C_1v60_cmin
     - -1.22% to +0.01%
     - -2.84%
     - -0.95% to +0.09%
   * - ff_n40C_1v95_cmax
     - -0.02% to +1.29%
     - +4.86%
     - -0.13% to +1.04%
   * - ff_n40C_1v95_cmin
     - -1.20% to +0.03%
     - -4.58%
     - -0.98% to +0.12%

The shift barely depends on the device corner, because only the li1 capacitors move (met1 is left out of the scaling by the wire study) and they are a similar share of each node's load at every corner. The 150 C library has no report of its own, because it differs from ss_100C_1v60_cmax in temperature, not in interconnect.

6 Sign-off
==========

``signoff run signoff/rawcorner.toml`` judges all ten libraries. Its reference check put the cells kept at the three shipped corners at 8.83% (tt_025C_1v80), 8.68% (ss_100C_1v60) and 8.31% (ff_n40C_1v95) from the kit's tables at the median, all within 10%. Its arcs check passed 4048 of 4193 items. The 145 that fail are all delay and slew items on ebufn_4's Z, which signoff simulates with the whole index as the external load, so they stand under the ``tool:`` row of signoff/pending, and ``rawcorner zcheck`` runs the same points with Z's own capacitance taken off the load: 320 points over the eight libraries that hold ebufn_4, none failing, the largest error -5.4 ps (-0.4%) on an A to Z fall delay between grid points of ss_100C_1v60_cmax (reports/zcheck.md). ``rawcorner heldout`` searched every setup and hold table of the five libraries that hold sdfxtp_1 directly at one off-grid point each, with the held inputs' histories: 60 tables, none failing, the largest difference -2.0 ps (reports/heldout.md).

7 Costs
=======

The runs that built the ss and ff corners are given in the following table. Each library was built by ``rawcorner characterise`` on the cores named, while other runs shared the machine, so the wall times are upper figures. The CPU times are ngspice's, as the command prints them.

.. list-table:: Runs of the ss and ff corners
   :header-rows: 1

   * - run
     - cores
     - wall
     - ngspice CPU
   * - ``rawcorner grids --process ff``
     - 3
     - 51 min
     - not recorded
   * - ``rawcorner grids --process ss --constraint-rounds 2``
     - 5
     - 47 min
     - not recorded
   * - ff_n40C_1v95 (three cells kept, no searches)
     - 3
     - 618 s
     - 1324 s
   * - ff_n40C_1v95_cmax
     - 3
     - 1493 s
     - 3270 s (searches 1914 s, 10136 probes)
   * - ff_n40C_1v95_cmin
     - 3
     - 1500 s
     - 3288 s
   * - ss_100C_1v60
     - 5
     - 362 s
     - 1408 s
   * - ss_100C_1v60_cmax, ss_100C_1v60_cmin, ss_150C_1v60_cmax
     - 6 of 8
     - 245 s, 241 s, 197 s
     - 1251 s, 1245 s, 1048 s

The ngspice CPU per table point of the nominal libraries, with both input edges of every side state of a point counted as one point, is given in the following table (``rawcorner characterise --corner ss_100C_1v60 --leave-out sdfxtp_1`` and ``rawcorner characterise --corner ff_n40C_1v95``).

.. list-table:: CPU per point (s)
   :header-rows: 1

   * - cell
     - ss_100C_1v60
     - ff_n40C_1v95
   * - buf_8
     - 0.21
     - 0.31
   * - a2bb2o_1
     - 0.14
     - 0.11
   * - mux2i_2
     - 0.24
     - 0.21
   * - fa_1
     - 0.27
     - 0.22
   * - ebufn_4
     - 0.10
     - 0.07
   * - sdfxtp_1 (CLK to Q)
     - 0.55
     - 0.51
