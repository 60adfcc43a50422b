==========
Wire model
==========

1 Design
========

The capacitance of each li1 and met1 wire is modelled as that of a finite wire of width W, thickness T and length L at height H over a plate, by electric-field decomposition (EFD) as given in "Improved Electric Field Decomposition Capacitance Model with 3-D Terminal and Fringe Components in Sub-28nm Interconnect". The model is used for ratios only: each extracted capacitor keeps Magic's value and is moved by the ratio of the model at the corner geometry to the model at the nominal geometry. The model is implemented in the efd module, with lengths in um, permittivity in aF/um and capacitance in aF.

H is the height of the layer's bottom above the substrate, as the ``height`` statement of the kit's Magic tech file gives it, and T is the thickness from the same statement. Both are read at run time from the kit's Magic tech file, sky130A.tech, extraction style ngspice, variant (). The values read are given in the following table.

.. list-table:: Layer geometry and coefficients read from the tech file
   :header-rows: 1

   * - layer
     - Magic types
     - H (um)
     - T (um)
     - area coefficient (aF/um2)
     - perimeter coefficient (aF/um)
     - sheet resistance (ohm/sq)
   * - li1
     - allli
     - 0.9361
     - 0.10
     - 36.99
     - 40.70
     - 12.8
   * - met1
     - allm1
     - 1.3761
     - 0.36
     - 25.78
     - 40.57
     - 0.125

2 Components
============

The model adds five components, each from a region of the field. The 2-D terms are per unit length of one side, and the 3-D terms are per corner or per vertical edge. The components are given in the following table, with ε the permittivity.

.. list-table:: EFD components
   :header-rows: 1
   :widths: 20 40 40

   * - component
     - form
     - source
   * - plate
     - ε W L / H
     - parallel-plate limit
   * - 2-D fringe, per side
     - (2ε/π) ln(1 + T/H)
     - quarter-circle field lines from the sidewall to the plate (section 3)
   * - 2-D lower terminal, per side
     - 2 p1 π ε / ln(2H / r2D)
     - paper, section II.A, equation (1)
   * - 2-D upper terminal, per side
     - (1 - 2 p1) π ε / ln(2(H + T) / r2D)
     - paper, section II.A, equation (2)
   * - 3-D lower terminal, per corner
     - 4 p2 π ε r3D (1 + r3D / 2H)
     - paper, section II.B, equation (3)
   * - 3-D upper terminal, per corner
     - (1 - 4 p2) π ε r3D (1 + r3D / (2(H + T)))
     - paper, section II.B, equation (4)
   * - terminal fringe, per vertical edge
     - π ε T / (2 ln(1 / tan(δ/2)))
     - paper, section II.C, equation (8)

The parameters are p1 = 0.275, p2 = 1/8, r2D = 0.13 W^0.25 H^0.6 T^0.15, r3D = 0.15 L^0.15 W^0.15 H^0.4 T^0.3 and δ = r3D / (H + 0.5 T), the angle with the paper's compensation for thick wires. Both radii are of dimension length, so the model holds in any consistent unit.

The total follows the paper's equation (9): plate, fringe, twice the terminal, four terminal fringes and four 3-D terminals. The fringe and the terminal (lower plus upper) are applied as per-side values along the whole perimeter 2(L + W), which is the reading under which the paper's long wire tends to its 2-D value per unit length. For a long wire, C/L then tends to ε W/H + 2 (fringe + lower terminal + upper terminal).

The model refuses a geometry outside its range with an error: a dimension that is zero, negative or not finite, a δ of π/2 or more, and a terminal radius r2D that reaches the plate image (2H or 2(H + T)), where the logarithm of equations (1) and (2) is no longer positive.

3 Plate and fringe terms
========================

The paper takes its plate and 2-D fringe terms over from its reference on field-based capacitance modeling for sub-65-nm on-chip interconnect, which is not on hand. Both are therefore derived here.

The plate term is the parallel-plate capacitance of the wire's bottom face, ε W L / H.

The fringe term assumes that a field line leaving the sidewall at height x above the plate runs to the plate along a quarter circle of radius x, centred where the sidewall's plane meets the plate. The line's length is πx/2, so the field along it is E = 2V / (πx). The charge per unit length on the strip dx of the sidewall is ε E dx, and integrating from x = H to x = H + T gives

   C_fringe / length = (2ε/π) ln((H + T) / H) = (2ε/π) ln(1 + T/H)

per side.

4 Permittivity
==============

The permittivity of a layer is its area coefficient times its height, ε = areacap × H. The plate term of the model then equals Magic's area term at nominal geometry, and every other term is a prediction of the model. A corner changes the geometry only, so ε keeps its nominal value there. The values are given in the following table, with ε0 = 8.8541878128 aF/um.

.. list-table:: Permittivity per layer
   :header-rows: 1

   * - layer
     - ε (aF/um)
     - ε / ε0
   * - li1
     - 34.63
     - 3.91
   * - met1
     - 35.48
     - 4.01

5 Comparison with the paper's Table I
=====================================

The five wires of the paper's Table I were evaluated in vacuum and compared with the paper's field solutions (report "EFD model against Table I of the reference paper", written by ``rawcorner wires``). The project's values lie 0.34% to 3.53% below the field solutions, and 1.85% to 2.14% below the paper's own model column on every row. The offset from the paper's model is not traced, because the plate and fringe forms that the paper takes from its reference could not be compared with that reference. The comparison is not a gate.

On the paper's 36/65/50/300 nm wire the terminal fringe takes 9.5% of the total, and the terminal fringe and 3-D terminal together take 18.4%. These are the end components that the paper's section III describes as nearly a fifth of the total.

6 Wire study
============

Every connected li1 piece and every connected met1 piece of the six cells is read from the kit's GDS (li1 67/20, met1 68/20) with klayout.db. Each piece is placed alone, with 20 um between bounding boxes (beyond Magic's 8 um side halo), over bare substrate in one generated layout, with a label inside it. Magic reads the layout and extracts it in one run, and its substrate capacitance of each piece is the reference. The run fails if Magic reports a coupling capacitor between pieces, or if a piece's area and perimeter in the .ext differ from the drawn piece.

The model is evaluated on each piece's equivalent rectangle, the W and L whose product is the piece's area and whose sum is half its perimeter. An isolated 0.5 um by 10 um rectangle of each layer is extracted in the same run and compared with areacap × area + perimeter coefficient × perimeter from the tech file, to 1e-5. The run gave 1039.650 aF for li1 and 980.870 aF for met1, equal to the coefficients.

The gate is the median of \|EFD/Magic - 1\| per layer, at most 10%. The figures of the run ``rawcorner wires`` (report "Wire study") are given in the following table.

.. list-table:: Wire study
   :header-rows: 1

   * - layer
     - pieces
     - median of EFD/Magic - 1
     - quartiles
     - worst piece
     - gate
   * - li1
     - 75
     - +8.7%
     - +1.5%, +21.3%
     - buf_8 piece 3, +40.7%
     - met (8.7%)
   * - met1
     - 19
     - +12.0%
     - +9.6%, +14.2%
     - a2bb2o_1 rails, +20.0%
     - missed (12.0%)

The model exceeds Magic on most pieces. Magic's fringe to the substrate is a perimeter coefficient only, while the model adds the 3-D terminals and terminal fringes at the ends of the equivalent rectangle, which weigh most on short pieces. On the a2bb2o_1 rail (0.48 um by 3.68 um, met1 CSV file of the same run) the model's 2-D fringe and terminal come to 39.0 aF per um of perimeter against Magic's 40.57 aF/um, and its end terms add 89.3 aF, more than the 76.5 aF by which it exceeds Magic's 383.1 aF.

met1 misses the gate, so it is left out of the corner scaling. Its classes keep k = 1, and the pending list holds it as own:layer:met1 with its median until it passes. ``rawcorner wires`` fails when a layer that misses has no such row, when a row stands for a layer that passes, or when the row does not quote the measured median.

The study writes its verdict per layer to a result file, build/wires/layers.toml, with the piece count, the median of \|EFD/Magic - 1\|, the gate and whether the layer passes. The corner netlists take the scaled layers from that file alone (Corner netlists, section 5). A run that stops early removes the file, so that no earlier verdict is left behind.

7 Tests
=======

The tests of the model and the study are listed in the following table.

.. list-table:: Tests
   :header-rows: 1
   :widths: 35 65

   * - test
     - checks
   * - EFD tests, hand calculation (test_paper_wire_components_by_hand, test_paper_wire_total_by_hand)
     - every component and the total of the paper's 36/65/50/300 nm wire against literal values worked out step by step in the test, to 1e-4
   * - EFD test test_r3d_li1_by_hand
     - r3D of a li1 wire (T unequal to H) against its hand value, to 1e-6
   * - EFD test test_terminal_fringe_closed_form_matches_quadrature
     - equation (8) against scipy's quad of the integral of equation (7), δ from 1e-4 to 1.5, to 1e-9
   * - EFD test test_long_wire_tends_to_per_length
     - C/L within 1e-3 of the 2-D value at L = 1e4 W, shrinking at 1e5 W and 1e6 W
   * - EFD tests, limits (test_bad_dimension_fails, test_terminal_fringe_angle_limit)
     - zero, negative and non-finite dimensions, δ at and just past π/2, r2D past the plate image
   * - EFD test test_layer_permittivity
     - ε = areacap × H from what the tech reader returns, 3.91 ε0 for li1 and 4.01 ε0 for met1
   * - tech reader tests (test_kit_wire, test_kit_resist_classes)
     - heights, thicknesses, coefficients and resistance classes read from the kit's tech file, variants, and missing and garbled files
   * - .ext reader tests (test_two_nodes_read, test_garbled_node_field_fails)
     - the .ext reader on small files and on missing and garbled input
   * - wire study tests (test_gate_limit, test_claims_mismatch, test_layout_spacing_labels_and_areas, test_isolated_rectangles, test_study_rail_figures)
     - summary and gate just past 10%, claims against the pending list, placement at 20 um, an isolated rectangle through Magic against the tech file's coefficients, and one rail's Magic and EFD values computed again
   * - wire study tests of the result file (test_result_round_trip, test_result_at_the_gate, test_stopped_study_leaves_no_result)
     - the result file read back, a verdict at and just past the gate written the other way and refused, and no result left by a run that stops
   * - wire study tests of Table I (test_table1_row_by_hand, test_table1_rows_follow_the_paper, test_table1_term_shares_by_hand)
     - the 36/100/50/300 nm row against a hand calculation written out step by step, every row's geometry, field solution and model against the paper's table and the project's value against the paper's formulas, and the term table and the share sentence (18.4%) against the same formulas

The planted faults "terminal fringe dropped from the total" and "H and T exchanged in r3D" are patches among the planted faults of the sign-off configuration. The first is caught by the hand calculation of the total, the second by the r3D hand value.
