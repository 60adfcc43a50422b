=============
Design review
=============

1 Findings
==========

The review of the architecture found the faults below before any design work. Each row gives the failing case, the fix taken and the test or run that covers it. A finding whose part is not built yet names the part that will carry its test, and that part stands on signoff/pending.

.. list-table:: Findings of the first review
   :header-rows: 1
   :widths: 6 8 30 30 26

   * - id
     - severity
     - failing case
     - fix
     - test or run
   * - DR-01
     - high
     - signoff fills ``{corner}`` with the library corner, while netlists were planned per interconnect corner, so no check could find a netlist.
     - Stage 3 writes build/netlists/LIBRARY_CORNER/, each netlist headed by its library and interconnect corner.
     - tests/test_netlists.py: every locked corner has a netlist for every cell, and its header's T and H of li1 and met1 equal the tech file's values times the corner file's factors. Run: ``signoff run signoff/rawcorner.toml`` finds the netlists of the three tt corners.
   * - DR-02
     - high
     - ABC finds no inverter in the six-cell library and ``dfflibmap`` refuses the scan flop, so no design maps.
     - ``extract_fa`` and a project techmap file, then ``stat -liberty``.
     - Not built yet: the Yosys mapping stage carries the test; it stands on the pending list.
   * - DR-03
     - high
     - Values rebuilt from class parts cannot match Magic's text, because the parts carry the .ext's rounding.
     - C' = C_Magic + sum of (k - 1) part, with one formatter that reproduces ext2spice.
     - tests/test_netlists.py: the nominal netlists of the six cells equal Magic's text after the header, with every ratio exactly 1.0. tests/test_scaling.py: the formatter gives back every capacitor token of the six cells, "0" included. The capacitor lines are Magic's, sorted and renumbered by stage 1.
   * - DR-04
     - high
     - Bilinear interpolation on the kit's grid misses delay and constraint values by far more than the bounds.
     - Refinement at every edge midpoint, the last interval included, and every cell centre, at most three rounds, misses listed by table.
     - tests/test_grids.py (synthetic tables off the grid in both axes and in the last interval); grids/tt.toml from ``rawcorner grids --process tt``. Setup and hold at unseen points come with the sequential cell.
   * - DR-05
     - high
     - The met1 wire model misses its 10% gate on the plan's own figures.
     - A layer that misses keeps k = 1 and stands on the pending list with its median; ``rawcorner wires`` fails when a layer that misses has no row, or a layer that passes has one.
     - Run: ``rawcorner wires`` in the default job, so in every CI run: li1 8.7% over 75 pieces (met), met1 12.0% over 19 pieces (missed, listed as own:layer:met1). tests/test_wires.py: the gate just past 10% and the claims against the pending list in every combination.
   * - DR-06
     - high
     - A missing crossing is the normal outcome of a failing search probe and of a disable arc.
     - Probes are classified by Q's level after checks on the clock edge and tstop; the disable arc uses a pull resistor and a 10% threshold.
     - Not built yet: the constraint search and the three-state cell carry the tests. For delay tables a missing crossing fails the deck (tests/test_measure.py).
   * - DR-07
     - high
     - ngspice exits 0 after an aborted transient or a failed ``alter``.
     - A deck fails on an error or abort line in its log, on a plot count unequal to its points, or on a plot that ends before its tstop, naming the grid point.
     - tests/test_spice.py: a failed ``alter``, an aborted transient, a short plot and a missing plot.
   * - DR-08
     - high
     - A hold probe that passes when Q takes the new value makes hold the negated setup.
     - Hold passes when Q keeps the old value with no glitch beyond 10% of the swing.
     - Not built yet: the constraint search carries the test with a behavioural flop.
   * - DR-09
     - medium
     - Magic writes the .ext beside the kit's .mag when run as root, and parallel runs read each other's files.
     - ``extract path`` and ``ext2spice -p`` into a run folder per cell.
     - tests/test_extract.py: every file under $PDK_ROOT/sky130A keeps its size and time after extracting all six cells, and no file is added.
   * - DR-10
     - medium
     - max_capacitance at the last load index allows slews far beyond max_transition.
     - The largest load whose transition at the smallest slew stays within default_max_transition.
     - tests/test_liberty.py: a limit between points, a case just past it, a row that dips back under it, and garbled rows; the planted fault max_capacitance_last_load. tests/test_max_capacitance.py simulates buf_8 again at its committed max_capacitance.
   * - DR-11
     - high
     - The kit median sits near or past 10% at every shipped corner.
     - No design fix; the median is judged per cell as well as per corner, fixed before any library was measured.
     - Run: ``rawcorner characterise --corner tt_025C_1v80`` writes reports/kit_median_tt_025C_1v80.md; signoff's reference check judges the corner.
   * - DR-12
     - high
     - The kit ships a different grid at each corner.
     - One frozen grid per device corner.
     - grids/tt.toml starts from the shipped tt indices of each arc. The ss and ff grids come with their corners.
   * - DR-13
     - high
     - A left-out corner turns CI green, and nothing stops an accuracy gate from standing on the pending list.
     - .ci/run fails when a pending row names an accuracy gate itself.
     - tests/test_pending.py: the guard fails on gate rows and passes on presence rows.
   * - DR-14
     - low
     - The part-sum tolerance of 0.5 aF may fail on large nets.
     - 0.5 aF plus 1e-5 of the value per part.
     - Run: ``rawcorner extract`` checks every capacitor of the six cells. With each class extracted alone, 7 capacitors to the substrate miss the bound, because Magic writes a node capacitance below zero as zero; they stand on the pending list as own:check:class_parts_single. The parts used are steps of cumulative extractions, which meet the bound on every capacitor. tests/test_classes.py: cases just within and just past the bound.
   * - DR-15
     - medium
     - The CI budget tightens once the grids are refined.
     - .ci/run prints its time per step.
     - Run: every CI log.

2 Cases of the second review
============================

The second review read the plan and the specification without simulating. The cases that held are listed below.

.. list-table:: Cases of the second review
   :header-rows: 1
   :widths: 6 34 30 30

   * - case
     - failing case
     - fix
     - test or state
   * - 1
     - The deck cache was keyed by the deck's text, which names the corner netlist by path only, so a changed netlist reused old results.
     - The key hashes the deck's text and the contents of every file it reads: the corner netlist and the combined model folder.
     - Fixed. tests/test_spice.py: the key changes with an included file, and a changed file reruns the deck. The planted fault cache_key_text_only keeps the case in signoff/rawcorner.toml.
   * - 2
     - SCE constraints and clock pulse widths searched for one captured value state too short a limit for the other.
     - Search both captured values for each SCE edge and each clock pulse, write the greater at each point, and cover both in the check at unseen points.
     - Not built yet: the rule stands in the pending row of the sequential cell.
   * - 3
     - The setup and hold and timed-path gates reach only the CI sample, not every committed library.
     - Run stage 5 on every committed library, and check setup and hold in each by probes 5 ps either side of the interpolated limit, within the CI budget.
     - Not built yet: the rule stands in the pending rows of those checks.
