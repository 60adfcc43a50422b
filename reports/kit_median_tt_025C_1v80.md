# Kit median at tt_025C_1v80

Made by `rawcorner characterise --corner tt_025C_1v80`. Each figure is the median of |table / kit - 1| over every entry of the cell's delay and transition tables (the groups without `when`), interpolated at the kit's index points. A cell whose median exceeds 10% is left out of the library.

A three-state output's tables are indexed by the whole load with the pin's own capacitance in it, here and in the kit, so they are compared at the kit's external loads (its index less its pin capacitance), each looked up at that load plus the project's own capacitance. The three_state_disable groups are not compared: the kit's hold scalar zero transitions and delays that fall below zero at slow input slews, while the project measures the delay to a move of a tenth of the swing through a pull resistor.

| cell | entries | median (%) | worst (%) | in the library |
|---|---|---|---|---|
| buf_8 | 196 | 9.36 | 189.5 | yes |
| a2bb2o_1 | 784 | 10.42 | 18.4 | no |
| mux2i_2 | 784 | 9.75 | 26.0 | yes |
| fa_1 | 1764 | 8.90 | 18.3 | yes |
| ebufn_4 | 392 | 10.18 | 24.3 | no |
| sdfxtp_1 | 196 | 4.53 | 15.4 | yes |
| all cells | 4116 | 9.22 | 189.5 | - |

The constraint tables of sdfxtp_1 are compared with the kit's as differences, ours less the kit's, in ps at the kit's index points. They do not enter the median, which takes the CLK to Q tables only.

| pin | timing type | table | entries | median difference (ps) | largest difference (ps) |
|---|---|---|---|---|---|
| D | setup_rising | rise_constraint | 9 | +46.7 | +69.5 |
| D | setup_rising | fall_constraint | 9 | +15.2 | +36.2 |
| D | hold_rising | rise_constraint | 9 | -24.8 | -52.1 |
| D | hold_rising | fall_constraint | 9 | +17.8 | +99.5 |
| SCD | setup_rising | rise_constraint | 9 | +25.5 | +41.9 |
| SCD | setup_rising | fall_constraint | 9 | +43.5 | +72.2 |
| SCD | hold_rising | rise_constraint | 9 | -9.2 | -33.4 |
| SCD | hold_rising | fall_constraint | 9 | -0.4 | -37.1 |
| SCE | setup_rising | rise_constraint | 9 | +37.8 | +126.8 |
| SCE | setup_rising | fall_constraint | 9 | +27.8 | +114.3 |
| SCE | hold_rising | rise_constraint | 9 | -0.6 | +93.6 |
| SCE | hold_rising | fall_constraint | 9 | +35.4 | +104.8 |
| CLK | min_pulse_width | rise_constraint | 3 | +0.0 | -7.6 |
| CLK | min_pulse_width | fall_constraint | 3 | +0.0 | +22.0 |
