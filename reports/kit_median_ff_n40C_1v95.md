# Kit median at ff_n40C_1v95

Made by `rawcorner characterise --corner ff_n40C_1v95`. Each figure is the median of |table / kit - 1| over every entry of the cell's delay and transition tables (the groups without `when`), interpolated at the kit's index points. A cell whose median exceeds 10% is left out of the library.

A three-state output's tables are indexed by the whole load with the pin's own capacitance in it, here and in the kit, so they are compared at the kit's external loads (its index less its pin capacitance), each looked up at that load plus the project's own capacitance. The three_state_disable groups are not compared: the kit's hold scalar zero transitions and delays that fall below zero at slow input slews, while the project measures the delay to a move of a tenth of the swing through a pull resistor.

| cell | entries | median (%) | worst (%) | in the library |
|---|---|---|---|---|
| buf_8 | 187 | 7.00 | 74.8 | yes |
| a2bb2o_1 | 784 | 28.54 | 1419.2 | no |
| mux2i_2 | 767 | 7.89 | 1702.0 | yes |
| fa_1 | 1764 | 31.34 | 1702.4 | no |
| ebufn_4 | 392 | 9.24 | 86.5 | yes |
| sdfxtp_1 | 196 | 15.84 | 40.7 | no |
| all cells | 4090 | 19.55 | 1702.4 | - |

Kit entries at or below zero have no relative error and are counted here, not compared (entries left out: buf_8 9, mux2i_2 17).
