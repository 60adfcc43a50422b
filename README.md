# rawcorner

rawcorner writes Liberty timing for sky130_fd_sc_hd cells at interconnect corners that the kit does not ship. Each cell is extracted from the kit's layout with Magic, and the extracted netlists are characterised with ngspice in batch. Every delay, transition and capacitance in a written library comes from the project's own Magic and ngspice runs, measured from ngspice's binary raw files with NumPy and SciPy. The kit's shipped Liberty supplies the header, the thresholds, the starting index grids and the function strings, and its tables serve only as the reference at the corners that the kit ships.

## 1 Fresh machine

Two commands are needed. The first installs the Python packages that the project imports and runs the default job. The second runs the tests.

```sh
make
make test
```

The default job extracts the six cells with their class split, measures the wire model against Magic on every li1 and met1 piece, writes the netlists of the ten library corners, and characterises the CI sample, the whole ff_n40C_1v95 library, into build/lib/. That library is the cheapest to rebuild that holds a three-state output and cells with several `when` states (buf_8, mux2i_2 and ebufn_4). The flop's searches are exercised in CI by their tests, by signoff's setup, hold and pulse-width items on every library that holds the flop, and by the held-out check's own searches, not by a rebuild: with tt_025C_1v80_cmax as the sample, a clean-clone run of `.ci/run` on 2 cores (`taskset -c 0,1`, the other six cores running grid checks for most of it) took 4179 s in its job step, of which the flop's searches were 6135 s of ngspice CPU. `make libs` runs the wire study and rebuilds every committed library in lib/, each device corner's nominal library first, and the three shift reports that compare each device corner's scaled libraries with its nominal one. `make reports` rebuilds the other committed reports in reports/, and `make grids` refines and freezes the index grids of the three device corners in grids/. `rawcorner characterise` prints the decks and the searches done of their totals as it runs.

## 2 Tools and packages

The tools that the project needs are given in the following table. They are used where they are installed and are not part of the repository.

| tool | use |
|---|---|
| ngspice 45 | every simulation, one process a deck, one thread each |
| Magic 8.3 | extraction of the kit's layout |
| OpenSTA (sta) | reading the written libraries |
| Yosys | reading the written libraries and mapping designs |
| signoff | the project's sign-off; only a last line of SIGNOFF PASS is signed off |

The sky130A kit is read in place through $PDK_ROOT. The Python packages imported are numpy, scipy, matplotlib, klayout (its klayout.db module reads the kit's GDS) and liberty-parser, with pytest, pytest-xdist and spicelib for the tests (spicelib only cross-checks the raw reader, and `make test` spreads the tests over the usable CPUs with pytest-xdist).

## 3 Stages

Each stage writes only under its own folder of build/, as the following table shows.

| stage | command | writes |
|---|---|---|
| 1 extract | `rawcorner extract` | build/extract/CELL/ (netlist, .ext, class variants, parts.csv), build/extract/tech/ |
| 2 wires | `rawcorner wires` | build/wires/ (layout, Magic run, CSV per layer, layers.toml), build/reports/ (histograms, reports) |
| 3 netlists | `rawcorner netlists` | build/netlists/CORNER/CELL.spice, build/rc/INTERCONNECT.csv, build/reports/corners.md |
| 4 characterise | `rawcorner characterise --corner CORNER` | build/lib/, build/char/, build/reports/ |

Stage 5 (timed paths) is not built yet. `rawcorner shifts --nominal CORNER --corner CORNER_cmax CORNER_cmin` compares a device corner's scaled libraries with its nominal one and writes build/reports/shifts_CORNER.md. `rawcorner grids --process tt` (or ss, ff) refines the index grids on the nominal netlists of that device corner and writes grids/tt.toml (ss.toml, ff.toml) and build/reports/grids_tt.md.

## 4 Sign-off

`signoff run signoff/rawcorner.toml` judges the committed libraries against fresh ngspice runs on the same netlists, and compares the CI sample and the wire and corner reports with the ones just built. It is a tool that the project needs, installed on the machine and not part of the repository. Its last line is the verdict, and only SIGNOFF PASS is signed off. signoff/pending lists every corner, cell, fault and check that is not built or not met yet, each with its reason, and `rawcorner pending` prints it and fails if one of the project's own accuracy gates (wire model, setup and hold at unseen points, timed paths) stands on it. signoff simulates a three-state output's tables with the whole index as the external load, while the index holds the pin's own capacitance, so `rawcorner zcheck` stands in for its items on such outputs: it simulates them again from its own deck template and measures them with its own code, with the pin's capacitance taken off the load, and fails when a point misses 5% or 2 ps. It lives in src/rawcorner/checks/, beside the small kernel that the own checks have in common, and it shares with the characteriser the raw reader, the Liberty function reader that enumerates side states, the Liberty table names, and the kit's paths and corner table. Its report goes to reports/zcheck.md through `rawcorner zcheck --install`, and CI fails when the report of its own run differs from that file. signoff compares setup, hold and pulse width only roughly, at one grid point, so `rawcorner heldout` is the project's own gate on them: at one point per table, drawn with a fixed seed off the grid in both axes, it searches every setup and hold table of every committed library directly from its own deck template and probe code, and fails when the direct value lies more than 5 ps from the table's interpolated value, or when a probe 5 ps on the safe side of the table fails or one 5 ps on the other side passes (reports/heldout.md, `rawcorner heldout --install`). CI runs .ci/run, which installs what it uses, runs the tests, the default job, the sign-off, the Z check and the held-out check, fails when either check's report differs from its committed copy, so that the figures cited from them cannot go stale, and prints the time of each step.

## 5 Libraries

The ten libraries are described in doc/libraries.rst and given in the following table. Every library holds, for each of its cells, every side state with `when` and one worst group per output, pin, sense and timing type. On sdfxtp_1 it holds an ff group, CLK to Q (rising_edge), setup_rising and hold_rising on D, SCD and SCE, and min_pulse_width on CLK; on ebufn_4's Z it holds three_state_enable and three_state_disable.

| library | interconnect | cells |
|---|---|---|
| lib/rawcorner_sky130_fd_sc_hd__tt_025C_1v80.lib | nominal | buf_8, mux2i_2, fa_1, sdfxtp_1 |
| lib/rawcorner_sky130_fd_sc_hd__tt_025C_1v80_cmax.lib | cmax, li1 scaled | all six |
| lib/rawcorner_sky130_fd_sc_hd__tt_025C_1v80_cmin.lib | cmin, li1 scaled | all six |
| lib/rawcorner_sky130_fd_sc_hd__ss_100C_1v60.lib | nominal | a2bb2o_1, fa_1 |
| lib/rawcorner_sky130_fd_sc_hd__ss_100C_1v60_cmax.lib | cmax, li1 scaled | all but sdfxtp_1 |
| lib/rawcorner_sky130_fd_sc_hd__ss_100C_1v60_cmin.lib | cmin, li1 scaled | all but sdfxtp_1 |
| lib/rawcorner_sky130_fd_sc_hd__ss_150C_1v60_cmax.lib | cmax, li1 scaled, 150 C (extrapolated) | all but sdfxtp_1 |
| lib/rawcorner_sky130_fd_sc_hd__ff_n40C_1v95.lib | nominal | buf_8, mux2i_2, ebufn_4 |
| lib/rawcorner_sky130_fd_sc_hd__ff_n40C_1v95_cmax.lib | cmax, li1 scaled | all six |
| lib/rawcorner_sky130_fd_sc_hd__ff_n40C_1v95_cmin.lib | cmin, li1 scaled | all six |

A nominal library leaves out each cell whose median error against the kit's tables of its corner exceeds 10%, by a rule fixed before any library was measured. The medians of the runs that wrote the nominal libraries (`rawcorner characterise --corner CORNER`, reports/kit_median_CORNER.md) are 9.36% (buf_8), 10.42% (a2bb2o_1), 9.75% (mux2i_2), 8.90% (fa_1), 10.18% (ebufn_4) and 4.53% (sdfxtp_1) at tt_025C_1v80; 22.84%, 6.70%, 22.56%, 7.68%, 22.91% and 13.59% at ss_100C_1v60; and 7.00%, 28.54%, 7.89%, 31.34%, 9.24% and 15.84% at ff_n40C_1v95. sdfxtp_1 is also left out of the ss cmax, cmin and 150 C libraries, because its ss constraint grids were refined for two rounds only and miss the direct search by up to 38 ps between grid points. Every left-out cell stands on signoff/pending with its figure. The 150 C library carries `extrapolated : true`, declared with `define`, and the word extrapolated in its comment.

A pin whose output follows it with both senses (mux2i_2's S, and every input of fa_1 to SUM) gets a group without `when` for each sense, as the kit does. fa_1 has two outputs, and an input's capacitance is the greatest charge over its arcs to both.

Every measured edge of a data arc starts from the DC state: each grid point runs one transient per input edge, with the input source starting at that edge's initial level. The scan flop sdfxtp_1 is described in doc/sequential.rst. From the DC state its Q settles opposite D, so each of its measured clock edges follows a loading clock edge that stores the old level, and Q is checked there before the edge. Setup, hold and pulse width are found by a bracketed search to 0.5 ps at every grid point, each table by one ngspice process in pipe mode, and each table writes the greatest value over its states: SCE's two states with D unequal to SCD, hold with Q kept at its level and with Q loaded at the other rail, and the pulse width's two captured values. Setup and hold take each of these states again with every held input that can carry charge at its other level through the loading edge, moved to its level while CLK is high, because a floating node of the scan mux keeps that charge and slows the capture. Each pulse-width table adds the slew where the flop's own need meets the ramp time to its own index_1, found by its own search in each library. ebufn_4's three-state output is described in doc/three_state.rst. Its Z carries its own capacitance, measured with the driver off, and its tables are indexed by the whole load with that capacitance in it, as OpenSTA looks them up. An enable edge starts with Z preset at the other rail, and the disable delay runs to a move of a tenth of the swing through a pull of 25 kΩ (50 kΩ at ss, where 25 kΩ holds Z high more than a tenth of the swing below the supply). A released output has no transition, so the three_state_disable groups carry scalar zero transitions, as the kit writes them. No run makes these zeros, and the comment of each library that holds ebufn_4 says so.

Each transient's time step is bounded by the smaller of a fifth of the input ramp and a thirtieth of the expected output edge, 45 ps plus 7.5 ps per fF of load over the drive strength at tt, within 0.5 ps and 20 ps. A table transient stops once the input ramp has ended and the output lies within 0.1% of the swing of its new rail, and a disable edge once Z lies 30% of the swing from its rail, a fifth of the swing past the furthest driven level that the measurement accepts. The table's first point runs to the end of its window, because its input charge gives the pin capacitance, and a point whose stop never fires runs again with its window doubled. tests/test_time_step.py holds the policy to 0.2% or 0.2 ps of a reference run at a tenth of the step, on one arc of every cell and arc kind at tt, each at its grid's smallest slew with its largest load and its largest slew with its smallest load, the disable table's largest load among them. Against the libraries of the earlier policy (a tenth of the faster edge, no stop), the rebuilt tt tables moved by at most 0.34% (1.75 ps) in delay and 1.28% (1.15 ps) in transition, with fewer than a fifth of the transitions higher than before, and the disable delays by at most 0.53 ps (every table entry of the committed libraries compared before and after `make libs`).

max_capacitance is the largest load at which the output transition at the smallest input slew stays within the header's default_max_transition of 1.5 ns, read from the project's own table. Where the transition stays within it up to the table's last load (mux2i_2's Y and ebufn_4's Z at the tt corners), the last load is written. That load is the edge of the characterised range, not a limit that a run found, so no run makes it either, and the library comment names the outputs that carry it. The disable groups' zero transitions and these last loads are the only written values that no run makes.

The cmax and cmin libraries are characterised on the scaled netlists with the grid of their device corner, and their comment says which layers were scaled and gives their device corner's kit medians. met1 is left out of the scaling (section 6), so only the li1 classes move. The corner netlists are described in doc/corner_netlists.rst.

Each arc has its own index grid at each device corner, frozen in grids/tt.toml, grids/ss.toml and grids/ff.toml; the ss and ff grids are described in doc/libraries.rst. The tt grids start from the kit's tt indices and gain points until bilinear interpolation meets every edge midpoint and cell centre to 1.25% or 0.5 ps (`rawcorner grids --process tt`: buf_8 17 by 15 points, a2bb2o_1 9 by 7 for A1_N and A2_N, 10 by 8 for B1 and 11 by 7 for B2, mux2i_2 18 by 13 for A0 and A1 and 14 by 11 for S, fa_1 10 by 9 to 13 by 8; `rawcorner grids --process tt --cells ebufn_4`: 11 by 9 for A, 13 by 11 for TE_B's enable arcs and 27 by 24 for its disable arcs). The refinement that froze them applied the 1.25% bound alone, because its 0.5 ps floor was given in seconds to tables in ns; the floor is now applied in the tables' unit. sdfxtp_1's grids were refined by `rawcorner grids --process tt --cells sdfxtp_1`, its hold grids again by `rawcorner grids --process tt --cells sdfxtp_1 --timing-types hold_rising` once the probes' low phase had been lengthened (doc/sequential.rst): CLK to Q 8 by 7 points to 1.25% or 0.5 ps, and to 2.5 ps the setup grids of D 10 by 10, SCD 9 by 6 and SCE 15 by 15, the hold grids of D 9 by 10, SCD 8 by 7 and SCE 10 by 13, and the pulse width 7 points. With the held inputs' histories and each pulse-width table's bend, `rawcorner grids --process tt --cells sdfxtp_1 --check` simulated these grids again at their midpoints and centres (reports/grids_tt_sdfxtp_1.md): the pulse width meets the rule, its largest error 1.92 ps, while SCE's setup tables miss at 9 test points by up to +3.59 ps, SCE's hold rise table at 2 by up to +3.34 ps and SCD's setup rise table at 1 by -2.51 ps; they stand on signoff/pending. The same check at ff (reports/grids_ff_sdfxtp_1.md) puts D's setup and hold fall tables and SCE's setup fall table at up to -3.20 ps off at 2 or 3 test points each, also on signoff/pending, and every other table of the flop within the rule. `rawcorner grids --process tt --check` simulated every frozen grid again at its midpoints and centres, unchanged, under the corrected rule (reports/grids_tt.md): every table meets it but the ebufn_4 disable 1 to Z table, which misses at 2 test points by up to 0.56 ps where the delay is -12.1 ps, and stands in the grid file and on signoff/pending. A point whose output has not settled by the end of its window runs again with the window doubled, at most three times.

The kit medians of the tt cells and the comparison of sdfxtp_1's constraint tables with the kit's are in reports/kit_median_tt_025C_1v80.md, made by `rawcorner characterise --corner tt_025C_1v80` and copied by its `--install`. The project's setup values lie above the kit's by a median of +15.2 to +46.7 ps per table, its hold values from -24.8 to +35.4 ps, and its pulse widths equal the kit's ramp times at 0.5 and 1.5 ns. `signoff run signoff/rawcorner.toml` judges all ten libraries. Its reference check puts the cells kept at the three shipped corners at 8.83% (tt_025C_1v80), 8.68% (ss_100C_1v60) and 8.31% (ff_n40C_1v95) from the kit's tables. Its arcs check passes 4048 of the 4193 items, where each table is simulated again on the netlist of its own corner, and every item of sdfxtp_1 passes (delay, slew, capacitance, and setup, hold and pulse width at one grid point each, which signoff compares only roughly). The 145 that miss are delay and slew items on ebufn_4's Z, which signoff simulates with the whole index as the external load; they stand on signoff/pending under a `tool:` row. `rawcorner zcheck` runs the same points from its own decks with Z's own capacitance taken off the load (320 points over eight libraries, none failing, largest error -5.4 ps, `rawcorner zcheck --install` on the report of `signoff run signoff/rawcorner.toml`). `rawcorner heldout` found every one of the 60 setup and hold tables of the five libraries that hold sdfxtp_1 within 5 ps of its direct search, the largest difference -2.0 ps, with every side probe on its side (reports/heldout.md). Its probes take the held inputs' histories as the characteriser's do: each history state gets its own far reference and one probe at the greatest value found so far, and is searched only where that probe fails, so the five libraries took 130 full searches and 2158 probes.

From nominal to cmax the delays move by a median per arc of -0.00% to +1.29% at tt (worst entry +7.94%, buf_8), -0.00% to +1.30% at ss (+2.95%) and -0.02% to +1.29% at ff (+4.86%), and cmin moves them by about as much the other way (`rawcorner shifts --nominal CORNER`, reports/shifts_CORNER.md; doc/libraries.rst, section 5).

## 6 Wire model

The EFD model of a finite wire over a plate is described in doc/wire_model.rst. `rawcorner wires` places every connected li1 and met1 piece of the six cells alone in one layout, extracts it with Magic and compares the model with Magic's value on each piece. The gate is a median of |EFD/Magic - 1| of at most 10% per layer. The run `rawcorner wires` put li1 at 8.7% over 75 pieces, which meets it, and met1 at 12.0% over 19 pieces, which misses it, so met1 is left out of the corner scaling and stands on signoff/pending with its median (reports/wires.md). The command fails when a layer that misses is not on the pending list. It writes its verdict per layer to build/wires/layers.toml, and stage 3 takes the scaled layers from that file alone: it fails when the file is missing, garbled or older than the tech file, or when the pending list disagrees with it, so a renamed or missing row cannot turn a layer on. The same run compares the model with the five wires of the reference paper's Table I (reports/table1.md): the project's values lie 0.34% to 3.53% below the paper's field solutions.
