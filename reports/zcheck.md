# Three-state output tables against ngspice: `rawcorner zcheck --report build/signoff/rawcorner/report.json --config signoff/rawcorner.toml`

Each point of a three-state output's tables was simulated from the Z check's own deck template, with an external load equal to the load index less the pin's own capacitance, and measured by the check's own code at the trip points and derate of the library's header. The input is a straight ramp from the DC state. An enabled output starts at the other rail by an initial condition, and a released one is pulled toward the other rail through 25 kOhm and timed to a move of 10% of the swing. A group's value is the worst over the side states that it allows, and it is compared with the table's bilinear lookup. A point passes within 5% of ngspice or 2 ps, whichever is larger. The points are every signoff delay and slew item on the output, whose lookup must also agree with signoff's own table figure within 1% or 1 ps, and the centre of the middle grid cell of every table.

80 points simulated, 0 rows failed: pass.

| library corner | cell | group | table | point | table ps | ngspice ps | error | verdict |
|---|---|---|---|---|---|---|---|---|
| tt_025C_1v80_cmax | ebufn_4 | A combinational ~pos | cell_fall | delay/A-Z/fall at 10 ps, 38.66 fF | 186.8 | 186.9 | -0.1 ps (-0.1%) | pass |
| tt_025C_1v80_cmax | ebufn_4 | A combinational ~pos | fall_transition | slew/A-Z/fall at 10 ps, 38.66 fF | 77.2 | 77.2 | +0.1 ps (+0.1%) | pass |
| tt_025C_1v80_cmax | ebufn_4 | A combinational ~pos | cell_fall | delay/A-Z/fall/between at 162.4 ps, 12.35 fF | 201.9 | 202.0 | -0.1 ps (-0.1%) | pass |
| tt_025C_1v80_cmax | ebufn_4 | A combinational ~pos | fall_transition | slew/A-Z/fall/between at 162.4 ps, 12.35 fF | 32.6 | 33.6 | -1.0 ps (-2.9%) | pass |
| tt_025C_1v80_cmax | ebufn_4 | A combinational ~pos | cell_rise | delay/A-Z/rise at 650.7 ps, 38.66 fF | 344.0 | 344.0 | -0.1 ps (-0.0%) | pass |
| tt_025C_1v80_cmax | ebufn_4 | A combinational ~pos | rise_transition | slew/A-Z/rise at 650.7 ps, 38.66 fF | 188.2 | 188.3 | -0.1 ps (-0.1%) | pass |
| tt_025C_1v80_cmax | ebufn_4 | A combinational ~pos | cell_rise | delay/A-Z/rise/between at 558.6 ps, 16.9 fF | 244.2 | 245.5 | -1.3 ps (-0.5%) | pass |
| tt_025C_1v80_cmax | ebufn_4 | A combinational ~pos | rise_transition | slew/A-Z/rise/between at 558.6 ps, 16.9 fF | 75.7 | 75.8 | -0.1 ps (-0.1%) | pass |
| tt_025C_1v80_cmax | ebufn_4 | TE_B three_state_enable ~neg @!A | cell_fall | delay/TE_B-Z@!A/fall at 10 ps, 89.45 fF | 213.3 | 213.4 | -0.1 ps (-0.0%) | pass |
| tt_025C_1v80_cmax | ebufn_4 | TE_B three_state_enable ~neg @!A | fall_transition | slew/TE_B-Z@!A/fall at 10 ps, 89.45 fF | 160.9 | 160.9 | +0.0 ps (+0.0%) | pass |
| tt_025C_1v80_cmax | ebufn_4 | TE_B three_state_enable ~neg @!A | cell_fall | delay/TE_B-Z@!A/fall/between at 1288 ps, 15.23 fF | 470.9 | 472.4 | -1.5 ps (-0.3%) | pass |
| tt_025C_1v80_cmax | ebufn_4 | TE_B three_state_enable ~neg @!A | fall_transition | slew/TE_B-Z@!A/fall/between at 1288 ps, 15.23 fF | 52.2 | 53.1 | -1.0 ps (-1.8%) | pass |
| tt_025C_1v80_cmax | ebufn_4 | TE_B three_state_enable ~neg @A | cell_rise | delay/TE_B-Z@A/rise at 23.05 ps, 38.66 fF | 165.3 | 165.3 | -0.0 ps (-0.0%) | pass |
| tt_025C_1v80_cmax | ebufn_4 | TE_B three_state_enable ~neg @A | rise_transition | slew/TE_B-Z@A/rise at 23.05 ps, 38.66 fF | 185.9 | 185.9 | +0.0 ps (+0.0%) | pass |
| tt_025C_1v80_cmax | ebufn_4 | TE_B three_state_enable ~neg @A | cell_rise | delay/TE_B-Z@A/rise/between at 756.9 ps, 24.84 fF | 341.7 | 344.2 | -2.5 ps (-0.7%) | pass |
| tt_025C_1v80_cmax | ebufn_4 | TE_B three_state_enable ~neg @A | rise_transition | slew/TE_B-Z@A/rise/between at 756.9 ps, 24.84 fF | 182.8 | 183.7 | -0.9 ps (-0.5%) | pass |
| tt_025C_1v80_cmax | ebufn_4 | TE_B three_state_enable ~neg | cell_fall | delay/TE_B-Z~neg/fall at 23.05 ps, 20.24 fF | 115.9 | 115.9 | -0.0 ps (-0.0%) | pass |
| tt_025C_1v80_cmax | ebufn_4 | TE_B three_state_enable ~neg | fall_transition | slew/TE_B-Z~neg/fall at 23.05 ps, 20.24 fF | 38.8 | 38.7 | +0.0 ps (+0.1%) | pass |
| tt_025C_1v80_cmax | ebufn_4 | TE_B three_state_enable ~neg | cell_fall | delay/TE_B-Z~neg/fall/between at 969.2 ps, 51.36 fF | 477.8 | 479.2 | -1.3 ps (-0.3%) | pass |
| tt_025C_1v80_cmax | ebufn_4 | TE_B three_state_enable ~neg | fall_transition | slew/TE_B-Z~neg/fall/between at 969.2 ps, 51.36 fF | 105.3 | 105.5 | -0.2 ps (-0.2%) | pass |
| tt_025C_1v80_cmax | ebufn_4 | TE_B three_state_enable ~neg | cell_rise | delay/TE_B-Z~neg/rise at 282.3 ps, 29.45 fF | 232.1 | 232.1 | -0.0 ps (-0.0%) | pass |
| tt_025C_1v80_cmax | ebufn_4 | TE_B three_state_enable ~neg | rise_transition | slew/TE_B-Z~neg/rise at 282.3 ps, 29.45 fF | 146.1 | 146.3 | -0.1 ps (-0.1%) | pass |
| tt_025C_1v80_cmax | ebufn_4 | TE_B three_state_enable ~neg | cell_rise | delay/TE_B-Z~neg/rise/between at 38.09 ps, 51.36 fF | 222.0 | 222.2 | -0.2 ps (-0.1%) | pass |
| tt_025C_1v80_cmax | ebufn_4 | TE_B three_state_enable ~neg | rise_transition | slew/TE_B-Z~neg/rise/between at 38.09 ps, 51.36 fF | 254.3 | 254.4 | -0.1 ps (-0.0%) | pass |
| tt_025C_1v80_cmax | ebufn_4 | A combinational ~pos | cell_rise | centre at 222.4 ps, 24.84 fF | 218.9 | 219.2 | -0.3 ps (-0.1%) | pass |
| tt_025C_1v80_cmax | ebufn_4 | A combinational ~pos | cell_fall | centre at 222.4 ps, 24.84 fF | 258.7 | 259.1 | -0.4 ps (-0.2%) | pass |
| tt_025C_1v80_cmax | ebufn_4 | A combinational ~pos | rise_transition | centre at 222.4 ps, 24.84 fF | 112.2 | 112.3 | -0.1 ps (-0.1%) | pass |
| tt_025C_1v80_cmax | ebufn_4 | A combinational ~pos | fall_transition | centre at 222.4 ps, 24.84 fF | 54.6 | 55.3 | -0.7 ps (-1.2%) | pass |
| tt_025C_1v80_cmax | ebufn_4 | TE_B three_state_enable ~neg @!A | cell_fall | centre at 182.4 ps, 24.84 fF | 196.1 | 196.5 | -0.4 ps (-0.2%) | pass |
| tt_025C_1v80_cmax | ebufn_4 | TE_B three_state_enable ~neg @!A | fall_transition | centre at 182.4 ps, 24.84 fF | 47.5 | 48.5 | -1.0 ps (-2.0%) | pass |
| tt_025C_1v80_cmax | ebufn_4 | TE_B three_state_enable ~neg @A | cell_rise | centre at 182.4 ps, 24.84 fF | 176.1 | 176.4 | -0.3 ps (-0.1%) | pass |
| tt_025C_1v80_cmax | ebufn_4 | TE_B three_state_enable ~neg @A | rise_transition | centre at 182.4 ps, 24.84 fF | 115.1 | 115.1 | +0.1 ps (+0.1%) | pass |
| tt_025C_1v80_cmax | ebufn_4 | TE_B three_state_enable ~neg | cell_rise | centre at 182.4 ps, 24.84 fF | 176.1 | 176.4 | -0.3 ps (-0.1%) | pass |
| tt_025C_1v80_cmax | ebufn_4 | TE_B three_state_enable ~neg | cell_fall | centre at 182.4 ps, 24.84 fF | 196.1 | 196.5 | -0.4 ps (-0.2%) | pass |
| tt_025C_1v80_cmax | ebufn_4 | TE_B three_state_enable ~neg | rise_transition | centre at 182.4 ps, 24.84 fF | 115.1 | 115.1 | +0.1 ps (+0.1%) | pass |
| tt_025C_1v80_cmax | ebufn_4 | TE_B three_state_enable ~neg | fall_transition | centre at 182.4 ps, 24.84 fF | 47.5 | 48.5 | -1.0 ps (-2.0%) | pass |
| tt_025C_1v80_cmax | ebufn_4 | TE_B three_state_disable ~pos @!A | cell_rise | centre at 351.4 ps, 36.36 fF | 216.6 | 216.7 | -0.1 ps (-0.1%) | pass |
| tt_025C_1v80_cmax | ebufn_4 | TE_B three_state_disable ~pos @A | cell_fall | centre at 351.4 ps, 36.36 fF | 51.6 | 51.6 | -0.0 ps (-0.0%) | pass |
| tt_025C_1v80_cmax | ebufn_4 | TE_B three_state_disable ~pos | cell_rise | centre at 351.4 ps, 36.36 fF | 216.6 | 216.7 | -0.1 ps (-0.1%) | pass |
| tt_025C_1v80_cmax | ebufn_4 | TE_B three_state_disable ~pos | cell_fall | centre at 351.4 ps, 36.36 fF | 51.6 | 51.6 | -0.0 ps (-0.0%) | pass |
| tt_025C_1v80_cmin | ebufn_4 | A combinational ~pos | cell_rise | delay/A-Z/rise/between at 1288 ps, 194.5 fF | 1000.6 | 1002.0 | -1.4 ps (-0.1%) | pass |
| tt_025C_1v80_cmin | ebufn_4 | A combinational ~pos | rise_transition | slew/A-Z/rise/between at 1288 ps, 194.5 fF | 1024.3 | 1024.2 | +0.0 ps (+0.0%) | pass |
| tt_025C_1v80_cmin | ebufn_4 | TE_B three_state_enable ~neg @!A | cell_fall | delay/TE_B-Z@!A/fall at 162.4 ps, 229.5 fF | 467.4 | 467.4 | +0.0 ps (+0.0%) | pass |
| tt_025C_1v80_cmin | ebufn_4 | TE_B three_state_enable ~neg @!A | fall_transition | slew/TE_B-Z@!A/fall at 162.4 ps, 229.5 fF | 409.0 | 408.9 | +0.1 ps (+0.0%) | pass |
| tt_025C_1v80_cmin | ebufn_4 | A combinational ~pos | cell_fall | delay/A-Z/fall at 53.13 ps, 11.14 fF | 146.4 | 146.3 | +0.0 ps (+0.0%) | pass |
| tt_025C_1v80_cmin | ebufn_4 | A combinational ~pos | fall_transition | slew/A-Z/fall at 53.13 ps, 11.14 fF | 29.7 | 29.8 | -0.1 ps (-0.3%) | pass |
| tt_025C_1v80_cmin | ebufn_4 | A combinational ~pos | cell_fall | delay/A-Z/fall/between at 863.1 ps, 124.5 fF | 646.2 | 650.0 | -3.8 ps (-0.6%) | pass |
| tt_025C_1v80_cmin | ebufn_4 | A combinational ~pos | fall_transition | slew/A-Z/fall/between at 863.1 ps, 124.5 fF | 230.1 | 229.2 | +0.9 ps (+0.4%) | pass |
| tt_025C_1v80_cmin | ebufn_4 | A combinational ~pos | cell_rise | delay/A-Z/rise at 23.05 ps, 29.45 fF | 172.6 | 172.6 | -0.0 ps (-0.0%) | pass |
| tt_025C_1v80_cmin | ebufn_4 | A combinational ~pos | rise_transition | slew/A-Z/rise at 23.05 ps, 29.45 fF | 136.8 | 136.8 | +0.0 ps (+0.0%) | pass |
| tt_025C_1v80_cmin | ebufn_4 | TE_B three_state_enable ~neg @!A | cell_fall | delay/TE_B-Z@!A/fall/between at 70.47 ps, 76.75 fF | 218.6 | 218.6 | -0.1 ps (-0.0%) | pass |
| tt_025C_1v80_cmin | ebufn_4 | TE_B three_state_enable ~neg @!A | fall_transition | slew/TE_B-Z@!A/fall/between at 70.47 ps, 76.75 fF | 138.3 | 138.3 | +0.0 ps (+0.0%) | pass |
| tt_025C_1v80_cmin | ebufn_4 | TE_B three_state_enable ~neg @A | cell_rise | delay/TE_B-Z@A/rise at 202.4 ps, 16.9 fF | 150.3 | 150.4 | -0.0 ps (-0.0%) | pass |
| tt_025C_1v80_cmin | ebufn_4 | TE_B three_state_enable ~neg @A | rise_transition | slew/TE_B-Z@A/rise at 202.4 ps, 16.9 fF | 77.6 | 77.9 | -0.3 ps (-0.3%) | pass |
| tt_025C_1v80_cmin | ebufn_4 | TE_B three_state_enable ~neg @A | cell_rise | delay/TE_B-Z@A/rise/between at 38.09 ps, 76.75 fF | 321.6 | 321.8 | -0.2 ps (-0.1%) | pass |
| tt_025C_1v80_cmin | ebufn_4 | TE_B three_state_enable ~neg @A | rise_transition | slew/TE_B-Z@A/rise/between at 38.09 ps, 76.75 fF | 391.2 | 391.2 | -0.0 ps (-0.0%) | pass |
| tt_025C_1v80_cmin | ebufn_4 | TE_B three_state_enable ~neg | cell_fall | delay/TE_B-Z~neg/fall at 10 ps, 29.45 fF | 123.8 | 123.9 | -0.1 ps (-0.1%) | pass |
| tt_025C_1v80_cmin | ebufn_4 | TE_B three_state_enable ~neg | fall_transition | slew/TE_B-Z~neg/fall at 10 ps, 29.45 fF | 55.4 | 55.3 | +0.1 ps (+0.1%) | pass |
| tt_025C_1v80_cmin | ebufn_4 | TE_B three_state_enable ~neg | cell_fall | delay/TE_B-Z~neg/fall/between at 38.09 ps, 10.7 fF | 100.1 | 99.9 | +0.2 ps (+0.2%) | pass |
| tt_025C_1v80_cmin | ebufn_4 | TE_B three_state_enable ~neg | fall_transition | slew/TE_B-Z~neg/fall/between at 38.09 ps, 10.7 fF | 19.0 | 19.0 | -0.0 ps (-0.1%) | pass |
| tt_025C_1v80_cmin | ebufn_4 | TE_B three_state_enable ~neg | cell_rise | delay/TE_B-Z~neg/rise at 53.13 ps, 29.45 fF | 143.2 | 143.2 | +0.0 ps (+0.0%) | pass |
| tt_025C_1v80_cmin | ebufn_4 | TE_B three_state_enable ~neg | rise_transition | slew/TE_B-Z~neg/rise at 53.13 ps, 29.45 fF | 136.3 | 136.4 | -0.0 ps (-0.0%) | pass |
| tt_025C_1v80_cmin | ebufn_4 | TE_B three_state_enable ~neg | cell_rise | delay/TE_B-Z~neg/rise/between at 242.4 ps, 34.05 fF | 235.4 | 235.6 | -0.2 ps (-0.1%) | pass |
| tt_025C_1v80_cmin | ebufn_4 | TE_B three_state_enable ~neg | rise_transition | slew/TE_B-Z~neg/rise/between at 242.4 ps, 34.05 fF | 166.6 | 166.2 | +0.4 ps (+0.2%) | pass |
| tt_025C_1v80_cmin | ebufn_4 | A combinational ~pos | cell_rise | centre at 222.4 ps, 24.84 fF | 217.7 | 218.0 | -0.3 ps (-0.1%) | pass |
| tt_025C_1v80_cmin | ebufn_4 | A combinational ~pos | cell_fall | centre at 222.4 ps, 24.84 fF | 256.9 | 257.3 | -0.4 ps (-0.2%) | pass |
| tt_025C_1v80_cmin | ebufn_4 | A combinational ~pos | rise_transition | centre at 222.4 ps, 24.84 fF | 112.4 | 112.4 | -0.0 ps (-0.0%) | pass |
| tt_025C_1v80_cmin | ebufn_4 | A combinational ~pos | fall_transition | centre at 222.4 ps, 24.84 fF | 54.1 | 54.8 | -0.7 ps (-1.3%) | pass |
| tt_025C_1v80_cmin | ebufn_4 | TE_B three_state_enable ~neg @!A | cell_fall | centre at 182.4 ps, 24.84 fF | 193.3 | 193.6 | -0.4 ps (-0.2%) | pass |
| tt_025C_1v80_cmin | ebufn_4 | TE_B three_state_enable ~neg @!A | fall_transition | centre at 182.4 ps, 24.84 fF | 47.2 | 47.9 | -0.7 ps (-1.5%) | pass |
| tt_025C_1v80_cmin | ebufn_4 | TE_B three_state_enable ~neg @A | cell_rise | centre at 182.4 ps, 24.84 fF | 176.1 | 176.4 | -0.3 ps (-0.1%) | pass |
| tt_025C_1v80_cmin | ebufn_4 | TE_B three_state_enable ~neg @A | rise_transition | centre at 182.4 ps, 24.84 fF | 115.5 | 115.4 | +0.1 ps (+0.1%) | pass |
| tt_025C_1v80_cmin | ebufn_4 | TE_B three_state_enable ~neg | cell_rise | centre at 182.4 ps, 24.84 fF | 176.1 | 176.4 | -0.3 ps (-0.1%) | pass |
| tt_025C_1v80_cmin | ebufn_4 | TE_B three_state_enable ~neg | cell_fall | centre at 182.4 ps, 24.84 fF | 193.3 | 193.6 | -0.4 ps (-0.2%) | pass |
| tt_025C_1v80_cmin | ebufn_4 | TE_B three_state_enable ~neg | rise_transition | centre at 182.4 ps, 24.84 fF | 115.5 | 115.4 | +0.1 ps (+0.1%) | pass |
| tt_025C_1v80_cmin | ebufn_4 | TE_B three_state_enable ~neg | fall_transition | centre at 182.4 ps, 24.84 fF | 47.2 | 47.9 | -0.7 ps (-1.5%) | pass |
| tt_025C_1v80_cmin | ebufn_4 | TE_B three_state_disable ~pos @!A | cell_rise | centre at 351.4 ps, 36.36 fF | 213.2 | 213.3 | -0.1 ps (-0.0%) | pass |
| tt_025C_1v80_cmin | ebufn_4 | TE_B three_state_disable ~pos @A | cell_fall | centre at 351.4 ps, 36.36 fF | 51.7 | 51.7 | -0.0 ps (-0.0%) | pass |
| tt_025C_1v80_cmin | ebufn_4 | TE_B three_state_disable ~pos | cell_rise | centre at 351.4 ps, 36.36 fF | 213.2 | 213.3 | -0.1 ps (-0.0%) | pass |
| tt_025C_1v80_cmin | ebufn_4 | TE_B three_state_disable ~pos | cell_fall | centre at 351.4 ps, 36.36 fF | 51.7 | 51.7 | -0.0 ps (-0.0%) | pass |
