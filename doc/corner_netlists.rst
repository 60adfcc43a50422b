===============
Corner netlists
===============

1 Design
========

A corner netlist is Magic's nominal netlist of a cell with every capacitor moved to an interconnect corner. Each capacitor keeps the value that Magic printed and moves by its class parts:

   C' = C_Magic + Σ_c (k_c - 1) part_c

where part_c is the share of the capacitor that one conductor pair produces and k_c is the ratio of the wire model's capacitance at the corner geometry to that at the nominal geometry. The wire model is described in Wire model, section 2, and the corner scaling in rawcorner architecture, section 6. Stage 3 (``rawcorner netlists``) writes one folder per library corner, build/netlists/LIBRARY_CORNER/, because signoff fills ``{corner}`` with the library corner's name. The nominal corner goes through the same code, with every ratio exactly 1.0.

2 Interconnect corners
======================

The corner file scales the thickness T and the height H of li1 and met1, with the nominal values read from the kit's Magic tech file at run time. H is the height of the layer's bottom above the substrate. Diffusion and poly keep their nominal positions. The factors and the resulting geometry are given in the following table.

.. list-table:: Interconnect corners
   :header-rows: 1

   * - corner
     - T factor
     - H factor
     - li1 T, H (um)
     - met1 T, H (um)
   * - nominal
     - 1.00
     - 1.00
     - 0.10, 0.9361
     - 0.36, 1.3761
   * - cmax
     - 1.10
     - 0.90
     - 0.11, 0.84249
     - 0.396, 1.23849
   * - cmin
     - 0.90
     - 1.10
     - 0.09, 1.02971
     - 0.324, 1.51371

3 Class split
=============

Stage 1 (``rawcorner extract``) extracts each cell once with the kit's tech file and again with tech variants, written under build/extract/tech/, in which every capacitance coefficient outside chosen classes is set to zero. Each variant runs in a run folder of its own. The classes are given in the following table.

.. list-table:: Capacitance classes
   :header-rows: 1

   * - class
     - coefficient lines kept
     - upper wire
     - lower conductor (top)
   * - li1-sub
     - allli alone and over nwell, pwell
     - li1
     - substrate or well (0)
   * - li1-diff
     - allli over allactivenonfet
     - li1
     - diffusion (0.3262 um, fixed)
   * - li1-poly
     - allli over allpolynonres, poly fringe up to allli
     - li1
     - poly (0.5062 um, fixed)
   * - li1-li1
     - allli sidewall
     - li1
     - li1 (sidewall)
   * - met1-sub
     - allm1 alone and over nwell, pwell
     - met1
     - substrate or well (0)
   * - met1-diff
     - allm1 over allactivenonfet
     - met1
     - diffusion
   * - met1-poly
     - allm1 over allpolynonres, poly fringe up to allm1
     - met1
     - poly
   * - met1-li1
     - allm1 over allli, allli fringe up to allm1
     - met1
     - li1 (H + T of li1 at the corner)
   * - met1-met1
     - allm1 sidewall
     - met1
     - met1 (sidewall)
   * - other
     - every other line (poly, diffusion, wells, higher metals)
     - none
     - none

Magic's capacitance is linear in the coefficients for every coupling capacitor, but not for every capacitor to the substrate. With a class extracted alone, Magic can give a node a capacitance below zero, which it writes as zero, so the single-class values of such a capacitor do not add up to the nominal one. The run ``rawcorner extract`` found 7 such capacitors over the six cells, all of them to the substrate. The worst is fa_1's B, where the single-class values add up to 14.27 aF more than Magic's 332.69 aF. Pairwise extractions traced mux2i_2's VPWR to met1-sub together with li1-sub (3.15 aF) and fa_1's B to met1-sub together with other (14.92 aF). The misses stand on the pending list as own:check:class_parts_single, and ``rawcorner extract`` fails if the count of misses differs from the one the row gives.

The parts used for scaling are therefore the steps of cumulative extractions, with the classes added in the order of the table: part_c is the value with the classes up to c kept, less the value with the classes before c kept. The steps add up to Magic's nominal value by construction. They are checked on every capacitor of every cell to 0.5 aF plus 1e-5 of each part, which covers the six digits that the .ext prints, and a failure names the capacitor. Because the li1 classes come first, their parts equal their single-class values wherever the li1 classes do not interact with each other, and the interactions fall on the later met1 and other classes. The single-class values are kept in build/extract/CELL/parts.csv beside the cumulative parts.

4 Ratios
========

For a class with upper wire u over a lower conductor d the ratio is

   k_c = C_EFD(W, L, T_u', H_u' - z_d') / C_EFD(W, L, T_u, H_u - z_d)

with primes for corner values and z_d the top of the lower conductor. W and L are the equivalent rectangle of the net's wiring on layer u, from its area and perimeter in the nominal .ext (resistance classes li and m1). Where both nets of a part carry wiring on u, k_c is the area-weighted mean of the two nets' ratios. The sidewall classes take k = T'/T, the parallel-plate ratio at fixed spacing. The class other keeps k = 1, and so does every class of a layer that the wire study does not pass (section 5). At nominal every ratio is C(x)/C(x) with identical arguments, so it is exactly 1.0 and C' is exactly C_Magic.

5 Scaled layers
===============

Stage 3 takes the layers that it scales from the wire study's result file, build/wires/layers.toml, which ``rawcorner wires`` writes beside its per-layer CSV files. The file names the command that wrote it and holds, for li1 and met1, the fields given in the following table.

.. list-table:: Wire study result per layer
   :header-rows: 1
   :widths: 25 75

   * - field
     - content
   * - pieces
     - number of isolated pieces measured on the layer
   * - median_abs
     - median of \|EFD/Magic - 1\| over those pieces
   * - gate
     - the gate of the study, 0.1
   * - passes
     - true when median_abs is at most the gate

A layer is scaled exactly when the file says that it passes. Stage 3 fails, before it writes any netlist or RC table, when the file is missing, is not valid TOML, lacks a field or a layer or names another layer, gives a gate other than 0.1, gives a verdict that does not follow from the median and the gate, or is older than the Magic tech file that the tech reader reads.

The pending list must agree with the file. A layer that misses stands as own:layer:LAYER with its median quoted to one decimal, and a layer that passes has no such row. Stage 3 checks the rows with the same rule as the wire study (Wire model, section 6) and fails on any disagreement, but the rows never choose a layer, so a renamed or missing row stops stage 3 instead of turning met1 on. For this reason ``make libs`` runs the wire study before stage 3. The run ``rawcorner wires`` put li1 at 8.7% over 75 pieces and met1 at 12.0% over 19 pieces, so li1 is scaled and met1 keeps k = 1.

6 Netlist format
================

Each netlist starts with comment lines that name its library corner and interconnect corner, give T and H of li1 and met1 there, and name the layers scaled and those kept at k = 1. The body is Magic's netlist, whose capacitor lines stage 1 sorts and renumbers because Magic writes them in a different order on every run. Every value is written by one formatter that reproduces ext2spice's number format: the value is held in single precision, a value below 1 aF prints as "0", and others print with five decimals in fF (or pF), trailing zeros removed. The formatter gives back every one of Magic's 463 capacitor tokens of the six cells, so the nominal netlists equal Magic's text after the header.

7 RC tables
===========

Stage 3 also writes build/rc/INTERCONNECT.csv for li1 and met1 at one, two and four times the minimum width from the tech file's drc section (0.17 um for li1, 0.14 um for met1). The resistance per um is the sheet resistance times T/T' over the width. The capacitance per um is the wire model's 2-D value over the substrate, and the end capacitance is one wire end's two 3-D terminals and two terminal fringes at a length of 10 um. A layer left out keeps its nominal capacitance. The tables of the three tt corners and each cell's share of capacitance in the li1 and met1 classes are in the report "Corner RC tables and capacitance shares", written by ``rawcorner netlists``. li1 carries 39.9% (fa_1) to 54.6% (buf_8) of a cell's extracted capacitance, and met1 13.5% (a2bb2o_1) to 24.2% (fa_1).

8 Tests
=======

The tests of the corner netlists are listed in the following table.

.. list-table:: Tests
   :header-rows: 1
   :widths: 35 65

   * - test
     - checks
   * - class tests (test_kit_lines_classified, test_part_sum_bound)
     - the class of every coefficient line of the kit's tech file, the variants, the cumulative parts just within and just past the part-sum bound, the single-class misses against the pending row, and missing and garbled input
   * - scaling tests (test_li1_sub_cmax_ratio_by_hand, test_part_ratio_area_weighted, test_extracted_tokens_round_trip)
     - the corner file and its failures, the corner geometry, one ratio of a wide li1 rectangle against a hand calculation, ratios of exactly 1.0 at nominal, the area-weighted mean in both orders, and the formatter on every token of the six cells
   * - scaling test test_uneven_spacing_moves_the_value
     - a capacitor line with a double space and a tab gets its value, and only its value, moved
   * - netlist tests (test_nominal_is_magic_text, test_locked_corner_header, test_li1_parts_follow_the_corner, test_values_follow_the_header_corner)
     - the nominal netlists of the six cells against Magic's text, the header of every locked corner against the corner file, k above 1 at cmax and below 1 at cmin for li1 and exactly 1 for met1, and every value recomputed from the corner that the header names
   * - netlist tests (test_stage_3_refuses, test_pending_disagreeing_with_the_study_fails, test_result_older_than_the_tech_file_fails, test_garbled_result_fails, test_met1_just_past_the_gate_left_out)
     - the scaled layers from the result file of section 5, with a renamed, missing or extra pending row, a missing, garbled or older result file, and met1 at and just past the gate
   * - netlist test test_li1_cmax_row_by_hand
     - li1 at 0.17 um and cmax against C per um, end capacitance and resistance per um worked in the test from the tech file and the corner file, to 1e-9, which an end short by one terminal fringe or the nominal height at cmax misses
   * - netlist test test_report_reads_back
     - the rows of the RC tables and the share table read back from a report written from small made-up inputs

The planted fault "cmin ratios in a cmax deck" is a patch among the planted faults of the sign-off configuration. It computes a cmax netlist's ratios at the cmin geometry while its header still names cmax, and the test that recomputes every value from the header's corner catches it.
