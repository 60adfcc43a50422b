# Setup and hold at held-out points: `rawcorner heldout --config signoff/rawcorner.toml`

Each rise_constraint and fall_constraint table of the setup_rising and hold_rising groups on D, SCD and SCE of sdfxtp_1 got 1 point, drawn by numpy's default_rng(130) inside an interval of each index and at least 10% of its width from either end. At each point the check's own deck and probes bisected the offset between the 50% points of the clock and data ramps to 0.5 ps, starting 50 ps either side of the table's bilinear value: a setup probe passes when Q takes the new level within 1.1 times the CLK-to-Q delay of a far-early data edge. A hold probe must leave Q at the level selected before the edge: loaded at that level, it passes when Q stays within 10% of the swing of it, and loaded at the other rail, when Q moves to it within 1.1 times the CLK-to-Q delay of a far-late data edge. Each table takes the greater over its states, SCE's two with D unequal to SCD and hold's two loaded levels, in which every held pin stays at its level from the start. Each of these static states also has history states, one for every held pin that can sit at its other level through the loading edge without changing the level Q is loaded at. Such a pin moves to its held level while CLK is still high, which leaves charge from its earlier level on a floating node of the mux input that is not selected. A history state gets its own far reference and one probe at the greatest value found so far. Where that probe passes the state is taken to give no greater value and is not searched. Where it fails the state is searched upwards from there. A row passes when the direct value lies within 5 ps of the table's, the probe 5 ps on the safe side passes in every state, history states included, and the one 5 ps on the other side fails in the state of the greater value. The other side is not probed in a history state that was not searched, shown as -. The probe columns give the static states first, D=0, SCD=1 before D=1, SCD=0, and for hold the loaded level kept before the other rail, then the history states in the order of the static states they come from.

60 tables searched, 0 rows failed: pass.

| library corner | pin | timing type | table | CLK, pin slew (ns) | table ps | direct ps | difference | +5 ps probe | -5 ps probe | verdict |
|---|---|---|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | D | setup_rising | rise_constraint | 0.2749, 0.1846 | 127.0 | 127.4 | +0.4 ps | pass / pass / pass | fail / - / - | pass |
| tt_025C_1v80 | D | setup_rising | fall_constraint | 0.6163, 0.0410 | 98.5 | 97.0 | -1.6 ps | pass / pass / pass | fail / - / - | pass |
| tt_025C_1v80 | D | hold_rising | rise_constraint | 0.5251, 0.3418 | -120.1 | -120.5 | -0.4 ps | pass / pass / pass / pass / pass | pass / fail / - / - / - | pass |
| tt_025C_1v80 | D | hold_rising | fall_constraint | 0.5599, 1.3709 | -448.4 | -448.8 | -0.4 ps | pass / pass / pass / pass / pass | pass / fail / - / - / fail | pass |
| tt_025C_1v80 | SCD | setup_rising | rise_constraint | 0.3006, 0.9348 | 281.7 | 281.3 | -0.4 ps | pass / pass / pass | fail / - / - | pass |
| tt_025C_1v80 | SCD | setup_rising | fall_constraint | 0.0376, 0.9421 | 592.9 | 592.5 | -0.4 ps | pass / pass / pass | fail / - / - | pass |
| tt_025C_1v80 | SCD | hold_rising | rise_constraint | 0.1612, 0.0446 | -83.7 | -84.1 | -0.4 ps | pass / pass / pass / pass / pass | pass / fail / - / - / - | pass |
| tt_025C_1v80 | SCD | hold_rising | fall_constraint | 0.5935, 0.4613 | -223.8 | -223.4 | +0.4 ps | pass / pass / pass / pass / pass | pass / fail / - / - / - | pass |
| tt_025C_1v80 | SCE | setup_rising | rise_constraint | 0.2122, 0.5806 | 302.4 | 302.4 | +0.0 ps | pass / pass / pass / pass | pass / fail / - / fail | pass |
| tt_025C_1v80 | SCE | setup_rising | fall_constraint | 1.1351, 0.5252 | 315.6 | 315.6 | +0.0 ps | pass / pass / pass / pass | pass / fail / - / - | pass |
| tt_025C_1v80 | SCE | hold_rising | rise_constraint | 1.3546, 0.0312 | -24.6 | -23.8 | +0.8 ps | pass / pass / pass / pass / pass / pass / pass / pass | pass / pass / pass / fail / - / - / - / - | pass |
| tt_025C_1v80 | SCE | hold_rising | fall_constraint | 0.8136, 0.2291 | -67.2 | -66.8 | +0.4 ps | pass / pass / pass / pass / pass / pass / pass / pass | pass / fail / pass / pass / - / - / - / - | pass |
| tt_025C_1v80_cmax | D | setup_rising | rise_constraint | 0.2749, 0.1846 | 129.6 | 130.0 | +0.4 ps | pass / pass / pass | fail / - / - | pass |
| tt_025C_1v80_cmax | D | setup_rising | fall_constraint | 0.6163, 0.0410 | 102.4 | 100.4 | -2.0 ps | pass / pass / pass | fail / - / - | pass |
| tt_025C_1v80_cmax | D | hold_rising | rise_constraint | 0.5251, 0.3418 | -122.3 | -122.7 | -0.4 ps | pass / pass / pass / pass / pass | pass / fail / - / - / - | pass |
| tt_025C_1v80_cmax | D | hold_rising | fall_constraint | 0.5599, 1.3709 | -453.1 | -453.5 | -0.4 ps | pass / pass / pass / pass / pass | pass / fail / - / - / fail | pass |
| tt_025C_1v80_cmax | SCD | setup_rising | rise_constraint | 0.3006, 0.9348 | 285.6 | 285.2 | -0.4 ps | pass / pass / pass | fail / - / - | pass |
| tt_025C_1v80_cmax | SCD | setup_rising | fall_constraint | 0.0376, 0.9421 | 598.6 | 598.6 | +0.0 ps | pass / pass / pass | fail / fail / - | pass |
| tt_025C_1v80_cmax | SCD | hold_rising | rise_constraint | 0.1612, 0.0446 | -85.4 | -85.7 | -0.4 ps | pass / pass / pass / pass / pass | pass / fail / - / - / fail | pass |
| tt_025C_1v80_cmax | SCD | hold_rising | fall_constraint | 0.5935, 0.4613 | -226.1 | -225.3 | +0.8 ps | pass / pass / pass / pass / pass | pass / fail / - / - / fail | pass |
| tt_025C_1v80_cmax | SCE | setup_rising | rise_constraint | 0.2122, 0.5806 | 309.6 | 309.6 | +0.0 ps | pass / pass / pass / pass | pass / fail / - / fail | pass |
| tt_025C_1v80_cmax | SCE | setup_rising | fall_constraint | 1.1351, 0.5252 | 320.7 | 320.7 | +0.0 ps | pass / pass / pass / pass | pass / fail / - / - | pass |
| tt_025C_1v80_cmax | SCE | hold_rising | rise_constraint | 1.3546, 0.0312 | -27.1 | -26.4 | +0.8 ps | pass / pass / pass / pass / pass / pass / pass / pass | pass / pass / pass / fail / - / - / - / - | pass |
| tt_025C_1v80_cmax | SCE | hold_rising | fall_constraint | 0.8136, 0.2291 | -68.8 | -68.4 | +0.4 ps | pass / pass / pass / pass / pass / pass / pass / pass | pass / fail / pass / pass / - / - / - / - | pass |
| tt_025C_1v80_cmin | D | setup_rising | rise_constraint | 0.2749, 0.1846 | 124.5 | 124.9 | +0.4 ps | pass / pass / pass | fail / - / - | pass |
| tt_025C_1v80_cmin | D | setup_rising | fall_constraint | 0.6163, 0.0410 | 94.9 | 93.3 | -1.6 ps | pass / pass / pass | fail / - / - | pass |
| tt_025C_1v80_cmin | D | hold_rising | rise_constraint | 0.5251, 0.3418 | -118.1 | -118.5 | -0.4 ps | pass / pass / pass / pass / pass | pass / fail / - / - / - | pass |
| tt_025C_1v80_cmin | D | hold_rising | fall_constraint | 0.5599, 1.3709 | -443.9 | -444.3 | -0.4 ps | pass / pass / pass / pass / pass | pass / fail / - / - / fail | pass |
| tt_025C_1v80_cmin | SCD | setup_rising | rise_constraint | 0.3006, 0.9348 | 278.0 | 277.6 | -0.4 ps | pass / pass / pass | fail / - / - | pass |
| tt_025C_1v80_cmin | SCD | setup_rising | fall_constraint | 0.0376, 0.9421 | 587.5 | 587.1 | -0.4 ps | pass / pass / pass | fail / - / - | pass |
| tt_025C_1v80_cmin | SCD | hold_rising | rise_constraint | 0.1612, 0.0446 | -82.0 | -82.4 | -0.4 ps | pass / pass / pass / pass / pass | pass / fail / - / - / - | pass |
| tt_025C_1v80_cmin | SCD | hold_rising | fall_constraint | 0.5935, 0.4613 | -221.6 | -221.2 | +0.4 ps | pass / pass / pass / pass / pass | pass / fail / - / - / - | pass |
| tt_025C_1v80_cmin | SCE | setup_rising | rise_constraint | 0.2122, 0.5806 | 295.6 | 295.6 | +0.0 ps | pass / pass / pass / pass | pass / fail / - / fail | pass |
| tt_025C_1v80_cmin | SCE | setup_rising | fall_constraint | 1.1351, 0.5252 | 310.6 | 310.6 | +0.0 ps | pass / pass / pass / pass | pass / fail / - / - | pass |
| tt_025C_1v80_cmin | SCE | hold_rising | rise_constraint | 1.3546, 0.0312 | -22.1 | -21.3 | +0.8 ps | pass / pass / pass / pass / pass / pass / pass / pass | pass / pass / pass / fail / - / - / - / - | pass |
| tt_025C_1v80_cmin | SCE | hold_rising | fall_constraint | 0.8136, 0.2291 | -65.6 | -65.2 | +0.4 ps | pass / pass / pass / pass / pass / pass / pass / pass | pass / fail / pass / pass / - / - / - / - | pass |
| ff_n40C_1v95_cmax | D | setup_rising | rise_constraint | 0.2037, 0.1846 | 94.0 | 95.1 | +1.2 ps | pass / pass / pass | fail / - / - | pass |
| ff_n40C_1v95_cmax | D | setup_rising | fall_constraint | 0.8663, 0.0410 | 100.1 | 99.0 | -1.2 ps | pass / pass / pass | fail / - / - | pass |
| ff_n40C_1v95_cmax | D | hold_rising | rise_constraint | 0.5502, 0.3418 | -96.3 | -95.9 | +0.4 ps | pass / pass / pass / pass / pass | pass / fail / - / - / - | pass |
| ff_n40C_1v95_cmax | D | hold_rising | fall_constraint | 0.4068, 1.2419 | -392.6 | -394.5 | -2.0 ps | pass / pass / pass / pass / pass | pass / fail / - / - / - | pass |
| ff_n40C_1v95_cmax | SCD | setup_rising | rise_constraint | 0.3463, 0.9348 | 167.8 | 166.7 | -1.2 ps | pass / pass / pass | fail / fail / - | pass |
| ff_n40C_1v95_cmax | SCD | setup_rising | fall_constraint | 0.0376, 0.6921 | 398.9 | 398.9 | +0.0 ps | pass / pass / pass | fail / - / - | pass |
| ff_n40C_1v95_cmax | SCD | hold_rising | rise_constraint | 0.1612, 0.0273 | -51.2 | -50.8 | +0.4 ps | pass / pass / pass / pass / pass | pass / fail / - / - / - | pass |
| ff_n40C_1v95_cmax | SCD | hold_rising | fall_constraint | 0.3467, 0.2357 | -157.4 | -156.2 | +1.2 ps | pass / pass / pass / pass / pass | pass / fail / - / - / - | pass |
| ff_n40C_1v95_cmax | SCE | setup_rising | rise_constraint | 0.1694, 0.5806 | 187.8 | 187.0 | -0.8 ps | pass / pass / pass / pass | pass / fail / - / - | pass |
| ff_n40C_1v95_cmax | SCE | setup_rising | fall_constraint | 1.3176, 0.5252 | 308.5 | 308.5 | +0.0 ps | pass / pass / pass / pass | pass / fail / - / - | pass |
| ff_n40C_1v95_cmax | SCE | hold_rising | rise_constraint | 1.4273, 0.0312 | -96.1 | -97.3 | -1.2 ps | pass / pass / pass / pass / pass / pass / pass / pass | pass / pass / pass / fail / - / - / - / - | pass |
| ff_n40C_1v95_cmax | SCE | hold_rising | fall_constraint | 1.0636, 0.1678 | -91.0 | -90.6 | +0.4 ps | pass / pass / pass / pass / pass / pass / pass / pass | pass / fail / pass / pass / - / - / - / - | pass |
| ff_n40C_1v95_cmin | D | setup_rising | rise_constraint | 0.2037, 0.1846 | 90.1 | 91.7 | +1.6 ps | pass / pass / pass | fail / - / - | pass |
| ff_n40C_1v95_cmin | D | setup_rising | fall_constraint | 0.8663, 0.0410 | 95.6 | 94.4 | -1.2 ps | pass / pass / pass | fail / - / - | pass |
| ff_n40C_1v95_cmin | D | hold_rising | rise_constraint | 0.5502, 0.3418 | -93.1 | -92.7 | +0.4 ps | pass / pass / pass / pass / pass | pass / fail / - / - / - | pass |
| ff_n40C_1v95_cmin | D | hold_rising | fall_constraint | 0.4068, 1.2419 | -385.2 | -387.1 | -2.0 ps | pass / pass / pass / pass / pass | pass / fail / - / - / - | pass |
| ff_n40C_1v95_cmin | SCD | setup_rising | rise_constraint | 0.3463, 0.9348 | 162.0 | 160.8 | -1.2 ps | pass / pass / pass | fail / - / - | pass |
| ff_n40C_1v95_cmin | SCD | setup_rising | fall_constraint | 0.0376, 0.6921 | 391.3 | 391.3 | +0.0 ps | pass / pass / pass | fail / - / - | pass |
| ff_n40C_1v95_cmin | SCD | hold_rising | rise_constraint | 0.1612, 0.0273 | -49.1 | -48.7 | +0.4 ps | pass / pass / pass / pass / pass | pass / fail / - / - / - | pass |
| ff_n40C_1v95_cmin | SCD | hold_rising | fall_constraint | 0.3467, 0.2357 | -153.9 | -152.7 | +1.2 ps | pass / pass / pass / pass / pass | pass / fail / - / - / - | pass |
| ff_n40C_1v95_cmin | SCE | setup_rising | rise_constraint | 0.1694, 0.5806 | 178.0 | 177.2 | -0.8 ps | pass / pass / pass / pass | pass / fail / - / - | pass |
| ff_n40C_1v95_cmin | SCE | setup_rising | fall_constraint | 1.3176, 0.5252 | 300.6 | 300.6 | +0.0 ps | pass / pass / pass / pass | pass / fail / - / - | pass |
| ff_n40C_1v95_cmin | SCE | hold_rising | rise_constraint | 1.4273, 0.0312 | -92.9 | -93.7 | -0.8 ps | pass / pass / pass / pass / pass / pass / pass / pass | pass / pass / pass / fail / - / - / - / - | pass |
| ff_n40C_1v95_cmin | SCE | hold_rising | fall_constraint | 1.0636, 0.1678 | -89.0 | -88.6 | +0.4 ps | pass / pass / pass / pass / pass / pass / pass / pass | pass / fail / pass / pass / - / - / - / - | pass |

Not checked, as they hold no sdfxtp_1: ss_100C_1v60 (lib/rawcorner_sky130_fd_sc_hd__ss_100C_1v60.lib), ss_100C_1v60_cmax (lib/rawcorner_sky130_fd_sc_hd__ss_100C_1v60_cmax.lib), ss_100C_1v60_cmin (lib/rawcorner_sky130_fd_sc_hd__ss_100C_1v60_cmin.lib), ss_150C_1v60_cmax (lib/rawcorner_sky130_fd_sc_hd__ss_150C_1v60_cmax.lib), ff_n40C_1v95 (lib/rawcorner_sky130_fd_sc_hd__ff_n40C_1v95.lib).
