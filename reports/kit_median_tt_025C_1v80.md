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
