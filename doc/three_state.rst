===================
Three-state outputs
===================

1 Design
========

sky130_fd_sc_hd__ebufn_4 drives Z with the function ``(A)`` while TE_B is low and leaves Z floating while TE_B is high (``three_state : "(TE_B)"``). Its arcs come from the two function strings of the kit's Liberty. The data arc from A holds TE_B at its enabling level, which is not written as a ``when``. The enable and disable arcs from TE_B are built once for each state of A, and each state gets a group with ``when``. One group per timing type and sense without ``when`` holds the worst of the states, entry by entry. The groups written on Z are given in the following table.

.. list-table:: Timing groups of Z
   :header-rows: 1

   * - timing_type
     - related pin, sense
     - when
     - tables
   * - combinational
     - A, positive_unate
     - none
     - cell_rise, cell_fall, rise_transition, fall_transition
   * - three_state_enable
     - TE_B, negative_unate
     - A
     - cell_rise, rise_transition (Z to 1)
   * - three_state_enable
     - TE_B, negative_unate
     - !A
     - cell_fall, fall_transition (Z to 0)
   * - three_state_enable
     - TE_B, negative_unate
     - none
     - all four, each from the state that gives it
   * - three_state_disable
     - TE_B, positive_unate
     - A
     - cell_fall (1 to Z), fall_transition as a scalar zero
   * - three_state_disable
     - TE_B, positive_unate
     - !A
     - cell_rise (0 to Z), rise_transition as a scalar zero
   * - three_state_disable
     - TE_B, positive_unate
     - none
     - cell_rise, cell_fall, and both transitions as scalar zeros

OpenSTA reads a disable group's cell_rise as the 0 to Z delay and its cell_fall as the 1 to Z delay. A released output has no transition, so the disable groups carry scalar zero transitions, as the kit's own disable groups do. No run makes these zeros, and the comment of every library that holds ebufn_4 says so. Z's max_capacitance is the other such value: Z's transition at the smallest input slew stays within default_max_transition up to the table's last load at the tt corners, so that load, the edge of the characterised range, is written, and the library comment names the pin.

2 Load index
============

OpenSTA adds a driver pin's own capacitance to the load that it looks up in the pin's tables, as total_output_net_capacitance, and the kit's Z tables follow it: their index_2 starts at 0.0057039 pF, the kit's first external load of 0.0005 pF plus its Z capacitance. The project's Z tables are indexed the same way. Each table point is simulated with an external load equal to the index less the project's own capacitance of Z at that corner, and a point whose index is not above that capacitance fails by name. The STA load tests (test_committed_z_looked_up_with_own_capacitance) run sta 3.1.0 on every committed library that holds ebufn_4 and check that Z is looked up at ``set_load`` plus the written capacitance, and buf_8's X at ``set_load`` alone.

The load axis of Z's grids is the project's capacitance of Z at tt_025C_1v80 plus the kit's external loads, refined like every other grid, and it is frozen in the tt grid file with that capacitance as ``self_capacitance``. The cmax and cmin libraries take the same axis, each with its own capacitance taken off.

3 Capacitance of Z
==================

Z's capacitance is measured with TE_B high and the driver off. Z is driven by a ramp with a 20% to 80% time of 0.01 ns, rising and falling, for each state of A, and the charge that the ramp source delivers over the swing gives the capacitance. The greatest of the four is written as ``capacitance``. No ``rise_capacitance`` or ``fall_capacitance`` is written on Z, so that OpenSTA adds one value to the load of every lookup. With A high the output transistors join the internal node between them and the TE_B header to Z above the threshold, which makes the rising ramp the greatest. The written values are given in the following table (``rawcorner characterise``, and ``rawcorner grids --process tt --cells ebufn_4`` for the grid's value).

.. list-table:: Capacitance of Z
   :header-rows: 1

   * - corner
     - capacitance (fF)
   * - tt_025C_1v80 (grid)
     - 9.757
   * - tt_025C_1v80_cmax
     - 9.877
   * - tt_025C_1v80_cmin
     - 9.645
   * - kit, tt_025C_1v80
     - 5.204

The three-state test test_z_charge_over_swing_matches_ac compares the charge over the swing with Z's small-signal capacitance from AC runs at 37 biases across the swing, averaged over the swing, with A high. The two agree within 10%. The test test_z_capacitance_is_the_greatest_charge_over_the_swing checks the pick with unequal charges, the greatest first and last.

4 Enable arcs
=============

With TE_B high the DC point leaves Z between the rails, so an enable edge cannot start from the DC state. An enable deck holds Z at the other rail through a behavioural conductance of 1 mS, which fades to zero between 30 ps and 50 ps, before TE_B starts to fall at 100 ps. Every measured enable edge is refused unless Z lies within 2% of the swing of the other rail when TE_B starts to move. Delay runs from TE_B at 50% to Z at 50%, and transition from 20% to 80%, as for the data arcs.

The three-state test test_z_at_the_other_rail_before_every_enable_edge shows Z at the other rail before every measured edge at the smallest and the largest grid point for both states of A. With the preset removed, the same deck leaves Z more than a tenth of the swing from that rail and the edge is refused. The preset moves the enable delay at the smallest slew and load by less than 0.5% against a run in which an initial condition holds Z only while the operating point is found.

5 Disable arcs
==============

A disabled output keeps its level on a capacitive load, so the disable delay is the named exception to the 50% rule. Z is pulled toward the other rail through 25 kΩ, and the delay runs from TE_B at 50% to Z moving a tenth of the swing away from its driven level, which is Z's level when TE_B starts to move. The pull also loads the driver, so the driven level must lie within a tenth of the swing of its rail, and a point that misses this fails by name. The driver holds Z high more weakly than low, and a pull of 10 kΩ or 20 kΩ left the high level more than a tenth of the swing below the supply in planning runs at tt. At ss the 25 kΩ pull held Z high at 1.412 V, 11.8% of the swing below the supply, at the first grid point of the ss_100C_1v60 netlist (tt 8.5%, ff 7.3%), so the ss corners take 50 kΩ, which holds it at 1.507 V (5.8%, and 5.8% at 150 C); the tt and ff corners keep 25 kΩ. The delay therefore contains a time constant twice as long at ss. The delay contains the pull's time constant, so it grows with the load (from 86 ps to 693 ps for 0 to Z at the smallest slew in the tt_025C_1v80_cmax library), while the kit's disable delays hardly change with the load. At slow TE_B slews the 1 to Z delay falls below zero, because the TE_B header weakens while TE_B rises and Z starts to droop before TE_B reaches 50%.

The three-state test test_disable_delay_matches_a_second_simulation simulates the first grid point of both disable tables of the cmax library again with a deck of its own ("ebufn_4 TE_B rising with Z pulled to the other rail, one grid point"), in which TE_B is a piecewise-linear ramp, the pull is a resistor to the supply rail and the crossing is found by the test itself. Both delays must agree within 2% or 1 ps. The two edges differ by about 20% at that point (86.4 ps and 67.8 ps in that library), so an exchanged edge or a factor of 2 fails. signoff does not simulate three_state_disable.

6 Grids and results
===================

The frozen grids of ebufn_4 are given in the following table (``rawcorner grids --process tt --cells ebufn_4``). The enable and disable arcs from TE_B have a grid each.

.. list-table:: Grids of ebufn_4
   :header-rows: 1

   * - arcs
     - points
     - after three rounds
   * - A to Z
     - 11 by 9
     - meets the limit
   * - TE_B to Z, three_state_enable
     - 13 by 11
     - meets the limit
   * - TE_B to Z, three_state_disable
     - 27 by 24
     - misses with the 1 to Z table (A high) and its worst group

The 1 to Z table changes sign at slow slews, where only the 0.5 ps bound applies, and the bend there is not met within three rounds: 15 test points miss, the largest by 0.56 ps where the delay is -12.1 ps. The miss stands on the pending list. The kit median of ebufn_4 at tt_025C_1v80 is 10.07% (``rawcorner characterise --corner tt_025C_1v80``, report "Kit median at tt_025C_1v80"). It is taken over the data and enable groups without ``when`` at the kit's external loads, each looked up at that load plus the project's capacitance of Z. The disable groups are not compared, because the kit's hold scalar zero transitions and delays below zero. The median is above the 10% that keeps a cell, so ebufn_4 is left out of the tt_025C_1v80 library and stands on the pending list with its median. The cmax and cmin libraries hold it.

7 Z check
=========

signoff's arcs check loads Z with the whole index as the external load, so its delay and slew items on Z run at a load larger by Z's capacitance and miss by up to 50.9% at small loads (``signoff run signoff/rawcorner.toml``). These items stand on the pending list under a row whose reason starts with ``tool:``, and ``rawcorner zcheck``, run by CI after signoff, stands in for them. It simulates every Z delay and slew item of signoff's report at its slew and load, and the centre of the middle grid cell of every Z table, with the external load equal to the index less Z's capacitance. A point passes within 5% or 2 ps, and the table lookup at an item's point must also agree with signoff's own table figure within 1% or 1 ps.

The check shares no deck or measurement code with the characteriser, because a check built from the characteriser's decks compares each grid entry with its own run. Its deck template, its ngspice runner and its crossing, delay, transition and disable code are its own. It is placed in src/rawcorner/checks/, where the ngspice runner, the crossing and transition code, the bilinear lookup and the report rows form a small kernel that the held-out constraint check and the timed-path check are to be built on as well, and the Z check module keeps only what is particular to Z. From the rest of the project it imports the raw reader, the Liberty function reader that enumerates side states, the Liberty table names, and the kit's paths and corner table. The Z check test test_imports_no_deck_builder_or_measurement_of_the_characteriser fails when any module under src/rawcorner/checks/ imports anything else. The differences of method are given in the following table.

.. list-table:: Method of the Z check against the characteriser
   :header-rows: 1

   * - step
     - characteriser
     - Z check
   * - input edge
     - ``pulse`` source
     - ``pwl`` source
   * - enabled output at the other rail
     - behavioural conductance released before the edge
     - initial condition of the operating point
   * - trip points and derate
     - the characteriser's constants
     - read from the written library's header
   * - side states
     - arcs planned from the kit's function strings
     - enumerated from the written pin's ``function``, ``three_state`` and ``when``
   * - netlist
     - stage 3's folder
     - the ``netlist`` pattern of the signoff configuration
   * - table value between grid points
     - not looked up
     - its own bilinear lookup

The disable arc keeps its definition, the pull of each device corner and the tenth of the swing, and the test test_disable_definition_matches_the_characteriser ties the two copies of those numbers together. On the committed cmax and cmin libraries the check passed 80 points, 48 of them signoff items and 32 centres, with the largest error 3.8 ps (0.6%) at the A to Z cell_fall point between grid points of the cmin library, and the largest relative error 2.9% (1.0 ps) on an A to Z fall_transition point between grid points of the cmax library (``rawcorner zcheck --install``, report "Three-state output tables against ngspice"). In the Z check test test_table_at_whole_index_load_misses the check passes on a small A to Z table made with Z's capacitance taken off the load and fails on one made with the whole index as the load.

Two planted faults are patches under tests/faults/ with [[fault]] entries in the signoff configuration. ``z_capacitance_left_on_the_load`` simulates every point of a three-state output's tables with the whole index as the external load, and the characteriser test test_every_z_table_is_simulated_with_own_capacitance_taken_off, which checks the load of every job of ebufn_4's Z tables, catches it. ``three_state_ramp_stretched`` stretches the input ramp of every enable and disable deck by half while the data decks keep theirs. The Z check test test_own_decks_agree_with_the_characteriser_on_three_state_edges catches it: it characterises the four enable and disable arcs on a grid of two slews and two loads and runs the check's own decks at every grid point of every table.
