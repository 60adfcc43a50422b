# Kit median at ss_100C_1v60

Made by `rawcorner characterise --corner ss_100C_1v60 --leave-out sdfxtp_1`. Each figure is the median of |table / kit - 1| over every entry of the cell's delay and transition tables (the groups without `when`), interpolated at the kit's index points. A cell whose median exceeds 10% is left out of the library.

A three-state output's tables are indexed by the whole load with the pin's own capacitance in it, here and in the kit, so they are compared at the kit's external loads (its index less its pin capacitance), each looked up at that load plus the project's own capacitance. The three_state_disable groups are not compared: the kit's hold scalar zero transitions and delays that fall below zero at slow input slews, while the project measures the delay to a move of a tenth of the swing through a pull resistor.

| cell | entries | median (%) | worst (%) | in the library |
|---|---|---|---|---|
| buf_8 | 196 | 22.84 | 42.4 | no |
| a2bb2o_1 | 784 | 6.70 | 22.9 | yes |
| mux2i_2 | 784 | 22.56 | 57.9 | no |
| fa_1 | 1764 | 7.68 | 23.4 | yes |
| ebufn_4 | 392 | 22.91 | 42.4 | no |
| sdfxtp_1 | 196 | 13.59 | 24.5 | no |
| all cells | 4116 | 12.68 | 57.9 | - |

sdfxtp_1 is compared here but left out of the library whatever the median, because another gate is not met at this corner (signoff/pending).
