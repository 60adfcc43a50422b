# Three-state output tables against ngspice: `rawcorner zcheck --report build/signoff/rawcorner/report.json --config signoff/rawcorner.toml`

Each point of a three-state output's tables was simulated from the Z check's own deck template, with an external load equal to the load index less the pin's own capacitance, and measured by the check's own code at the trip points and derate of the library's header. The input is a straight ramp from the DC state. An enabled output starts at the other rail by an initial condition, and a released one is pulled toward the other rail through 25 kOhm at tt, 50 kOhm at ss, 25 kOhm at ff and timed to a move of 10% of the swing. A group's value is the worst over the side states that it allows, and it is compared with the table's bilinear lookup. A point passes within 5% of ngspice or 2 ps, whichever is larger. The points are every signoff delay and slew item on the output, whose lookup must also agree with signoff's own table figure within 1% or 1 ps, and the centre of the middle grid cell of every table.

320 points simulated, 0 rows failed: pass.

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
| ss_100C_1v60_cmax | ebufn_4 | A combinational ~pos | cell_fall | delay/A-Z/fall at 3387 ps, 58.29 fF | 1458.7 | 1458.7 | +0.0 ps (+0.0%) | pass |
| ss_100C_1v60_cmax | ebufn_4 | A combinational ~pos | fall_transition | slew/A-Z/fall at 3387 ps, 58.29 fF | 236.9 | 237.0 | -0.1 ps (-0.0%) | pass |
| ss_100C_1v60_cmax | ebufn_4 | A combinational ~pos | cell_fall | delay/A-Z/fall/between at 2984 ps, 83.84 fF | 1423.5 | 1428.9 | -5.4 ps (-0.4%) | pass |
| ss_100C_1v60_cmax | ebufn_4 | A combinational ~pos | fall_transition | slew/A-Z/fall/between at 2984 ps, 83.84 fF | 290.6 | 288.3 | +2.3 ps (+0.8%) | pass |
| ss_100C_1v60_cmax | ebufn_4 | A combinational ~pos | cell_rise | delay/A-Z/rise at 79.37 ps, 58.29 fF | 446.1 | 446.1 | -0.0 ps (-0.0%) | pass |
| ss_100C_1v60_cmax | ebufn_4 | A combinational ~pos | rise_transition | slew/A-Z/rise at 79.37 ps, 58.29 fF | 412.5 | 412.5 | +0.0 ps (+0.0%) | pass |
| ss_100C_1v60_cmax | ebufn_4 | A combinational ~pos | cell_rise | delay/A-Z/rise/between at 325.2 ps, 17.82 fF | 299.6 | 302.4 | -2.8 ps (-0.9%) | pass |
| ss_100C_1v60_cmax | ebufn_4 | A combinational ~pos | rise_transition | slew/A-Z/rise/between at 325.2 ps, 17.82 fF | 104.1 | 104.0 | +0.1 ps (+0.1%) | pass |
| ss_100C_1v60_cmax | ebufn_4 | TE_B three_state_enable ~neg @!A | cell_fall | delay/TE_B-Z@!A/fall at 426.8 ps, 58.29 fF | 458.9 | 458.9 | -0.0 ps (-0.0%) | pass |
| ss_100C_1v60_cmax | ebufn_4 | TE_B three_state_enable ~neg @!A | fall_transition | slew/TE_B-Z@!A/fall at 426.8 ps, 58.29 fF | 172.8 | 172.8 | +0.0 ps (+0.0%) | pass |
| ss_100C_1v60_cmax | ebufn_4 | TE_B three_state_enable ~neg @!A | cell_fall | delay/TE_B-Z@!A/fall/between at 2984 ps, 96.61 fF | 1220.6 | 1223.1 | -2.5 ps (-0.2%) | pass |
| ss_100C_1v60_cmax | ebufn_4 | TE_B three_state_enable ~neg @!A | fall_transition | slew/TE_B-Z@!A/fall/between at 2984 ps, 96.61 fF | 304.9 | 304.5 | +0.5 ps (+0.1%) | pass |
| ss_100C_1v60_cmax | ebufn_4 | TE_B three_state_enable ~neg @A | cell_rise | delay/TE_B-Z@A/rise at 223.6 ps, 160.5 fF | 1017.7 | 1017.7 | +0.0 ps (+0.0%) | pass |
| ss_100C_1v60_cmax | ebufn_4 | TE_B three_state_enable ~neg @A | rise_transition | slew/TE_B-Z@A/rise at 223.6 ps, 160.5 fF | 1193.0 | 1192.9 | +0.0 ps (+0.0%) | pass |
| ss_100C_1v60_cmax | ebufn_4 | TE_B three_state_enable ~neg @A | cell_rise | delay/TE_B-Z@A/rise/between at 187.5 ps, 17.82 fF | 192.2 | 192.7 | -0.4 ps (-0.2%) | pass |
| ss_100C_1v60_cmax | ebufn_4 | TE_B three_state_enable ~neg @A | rise_transition | slew/TE_B-Z@A/rise/between at 187.5 ps, 17.82 fF | 104.3 | 103.9 | +0.4 ps (+0.4%) | pass |
| ss_100C_1v60_cmax | ebufn_4 | TE_B three_state_enable ~neg | cell_fall | delay/TE_B-Z~neg/fall at 1202 ps, 13.54 fF | 589.5 | 589.4 | +0.1 ps (+0.0%) | pass |
| ss_100C_1v60_cmax | ebufn_4 | TE_B three_state_enable ~neg | fall_transition | slew/TE_B-Z~neg/fall at 1202 ps, 13.54 fF | 54.8 | 55.5 | -0.6 ps (-1.1%) | pass |
| ss_100C_1v60_cmax | ebufn_4 | TE_B three_state_enable ~neg | cell_fall | delay/TE_B-Z~neg/fall/between at 1976 ps, 14.38 fF | 774.1 | 775.1 | -1.0 ps (-0.1%) | pass |
| ss_100C_1v60_cmax | ebufn_4 | TE_B three_state_enable ~neg | fall_transition | slew/TE_B-Z~neg/fall/between at 1976 ps, 14.38 fF | 70.8 | 71.1 | -0.3 ps (-0.4%) | pass |
| ss_100C_1v60_cmax | ebufn_4 | TE_B three_state_enable ~neg | cell_rise | delay/TE_B-Z~neg/rise at 223.6 ps, 83.84 fF | 582.8 | 582.8 | +0.0 ps (+0.0%) | pass |
| ss_100C_1v60_cmax | ebufn_4 | TE_B three_state_enable ~neg | rise_transition | slew/TE_B-Z~neg/rise at 223.6 ps, 83.84 fF | 607.7 | 607.7 | -0.0 ps (-0.0%) | pass |
| ss_100C_1v60_cmax | ebufn_4 | TE_B three_state_enable ~neg | cell_rise | delay/TE_B-Z~neg/rise/between at 19.09 ps, 71.06 fF | 417.9 | 418.2 | -0.3 ps (-0.1%) | pass |
| ss_100C_1v60_cmax | ebufn_4 | TE_B three_state_enable ~neg | rise_transition | slew/TE_B-Z~neg/rise/between at 19.09 ps, 71.06 fF | 510.0 | 510.0 | -0.0 ps (-0.0%) | pass |
| ss_100C_1v60_cmax | ebufn_4 | A combinational ~pos | cell_rise | centre at 773.1 ps, 33.8 fF | 509.9 | 511.6 | -1.7 ps (-0.3%) | pass |
| ss_100C_1v60_cmax | ebufn_4 | A combinational ~pos | cell_fall | centre at 773.1 ps, 33.8 fF | 621.9 | 625.1 | -3.3 ps (-0.5%) | pass |
| ss_100C_1v60_cmax | ebufn_4 | A combinational ~pos | rise_transition | centre at 773.1 ps, 33.8 fF | 228.1 | 227.8 | +0.3 ps (+0.1%) | pass |
| ss_100C_1v60_cmax | ebufn_4 | A combinational ~pos | fall_transition | centre at 773.1 ps, 33.8 fF | 114.1 | 114.1 | -0.0 ps (-0.0%) | pass |
| ss_100C_1v60_cmax | ebufn_4 | TE_B three_state_enable ~neg @!A | cell_fall | centre at 528.4 ps, 37.88 fF | 449.6 | 451.3 | -1.7 ps (-0.4%) | pass |
| ss_100C_1v60_cmax | ebufn_4 | TE_B three_state_enable ~neg @!A | fall_transition | centre at 528.4 ps, 37.88 fF | 115.4 | 115.6 | -0.2 ps (-0.1%) | pass |
| ss_100C_1v60_cmax | ebufn_4 | TE_B three_state_enable ~neg @A | cell_rise | centre at 528.4 ps, 37.88 fF | 442.8 | 444.1 | -1.3 ps (-0.3%) | pass |
| ss_100C_1v60_cmax | ebufn_4 | TE_B three_state_enable ~neg @A | rise_transition | centre at 528.4 ps, 37.88 fF | 274.2 | 273.0 | +1.2 ps (+0.4%) | pass |
| ss_100C_1v60_cmax | ebufn_4 | TE_B three_state_enable ~neg | cell_rise | centre at 528.4 ps, 37.88 fF | 442.8 | 444.1 | -1.3 ps (-0.3%) | pass |
| ss_100C_1v60_cmax | ebufn_4 | TE_B three_state_enable ~neg | cell_fall | centre at 528.4 ps, 37.88 fF | 449.6 | 451.3 | -1.7 ps (-0.4%) | pass |
| ss_100C_1v60_cmax | ebufn_4 | TE_B three_state_enable ~neg | rise_transition | centre at 528.4 ps, 37.88 fF | 274.2 | 273.0 | +1.2 ps (+0.4%) | pass |
| ss_100C_1v60_cmax | ebufn_4 | TE_B three_state_enable ~neg | fall_transition | centre at 528.4 ps, 37.88 fF | 115.4 | 115.6 | -0.2 ps (-0.1%) | pass |
| ss_100C_1v60_cmax | ebufn_4 | TE_B three_state_disable ~pos @!A | cell_rise | centre at 528.4 ps, 64.68 fF | 577.0 | 577.8 | -0.8 ps (-0.1%) | pass |
| ss_100C_1v60_cmax | ebufn_4 | TE_B three_state_disable ~pos @A | cell_fall | centre at 528.4 ps, 64.68 fF | 289.5 | 287.2 | +2.3 ps (+0.8%) | pass |
| ss_100C_1v60_cmax | ebufn_4 | TE_B three_state_disable ~pos | cell_rise | centre at 528.4 ps, 64.68 fF | 577.0 | 577.8 | -0.8 ps (-0.1%) | pass |
| ss_100C_1v60_cmax | ebufn_4 | TE_B three_state_disable ~pos | cell_fall | centre at 528.4 ps, 64.68 fF | 289.5 | 287.2 | +2.3 ps (+0.8%) | pass |
| ss_100C_1v60_cmin | ebufn_4 | A combinational ~pos | cell_fall | delay/A-Z/fall at 1775 ps, 58.29 fF | 1032.4 | 1032.4 | +0.0 ps (+0.0%) | pass |
| ss_100C_1v60_cmin | ebufn_4 | A combinational ~pos | fall_transition | slew/A-Z/fall at 1775 ps, 58.29 fF | 199.6 | 199.7 | -0.1 ps (-0.1%) | pass |
| ss_100C_1v60_cmin | ebufn_4 | A combinational ~pos | cell_fall | delay/A-Z/fall/between at 4597 ps, 11.34 fF | 1474.4 | 1475.9 | -1.5 ps (-0.1%) | pass |
| ss_100C_1v60_cmin | ebufn_4 | A combinational ~pos | fall_transition | slew/A-Z/fall/between at 4597 ps, 11.34 fF | 140.2 | 140.5 | -0.3 ps (-0.2%) | pass |
| ss_100C_1v60_cmin | ebufn_4 | A combinational ~pos | cell_rise | delay/A-Z/rise at 1202 ps, 58.29 fF | 726.3 | 726.3 | -0.0 ps (-0.0%) | pass |
| ss_100C_1v60_cmin | ebufn_4 | A combinational ~pos | rise_transition | slew/A-Z/rise at 1202 ps, 58.29 fF | 415.1 | 415.1 | -0.0 ps (-0.0%) | pass |
| ss_100C_1v60_cmin | ebufn_4 | A combinational ~pos | cell_rise | delay/A-Z/rise/between at 1059 ps, 23.03 fF | 497.8 | 499.0 | -1.2 ps (-0.2%) | pass |
| ss_100C_1v60_cmin | ebufn_4 | A combinational ~pos | rise_transition | slew/A-Z/rise/between at 1059 ps, 23.03 fF | 151.3 | 151.2 | +0.1 ps (+0.0%) | pass |
| ss_100C_1v60_cmin | ebufn_4 | TE_B three_state_enable ~neg @!A | cell_fall | delay/TE_B-Z@!A/fall at 10 ps, 13.54 fF | 142.5 | 142.6 | -0.1 ps (-0.1%) | pass |
| ss_100C_1v60_cmin | ebufn_4 | TE_B three_state_enable ~neg @!A | fall_transition | slew/TE_B-Z@!A/fall at 10 ps, 13.54 fF | 37.9 | 37.8 | +0.1 ps (+0.3%) | pass |
| ss_100C_1v60_cmin | ebufn_4 | TE_B three_state_enable ~neg @!A | cell_fall | delay/TE_B-Z@!A/fall/between at 97.4 ps, 134.9 fF | 470.0 | 470.1 | -0.1 ps (-0.0%) | pass |
| ss_100C_1v60_cmin | ebufn_4 | TE_B three_state_enable ~neg @!A | fall_transition | slew/TE_B-Z@!A/fall/between at 97.4 ps, 134.9 fF | 396.0 | 395.8 | +0.2 ps (+0.1%) | pass |
| ss_100C_1v60_cmin | ebufn_4 | TE_B three_state_enable ~neg @A | cell_rise | delay/TE_B-Z@A/rise at 426.8 ps, 58.29 fF | 520.2 | 520.2 | +0.0 ps (+0.0%) | pass |
| ss_100C_1v60_cmin | ebufn_4 | TE_B three_state_enable ~neg @A | rise_transition | slew/TE_B-Z@A/rise at 426.8 ps, 58.29 fF | 414.5 | 414.5 | -0.0 ps (-0.0%) | pass |
| ss_100C_1v60_cmin | ebufn_4 | TE_B three_state_enable ~neg @A | cell_rise | delay/TE_B-Z@A/rise/between at 4597 ps, 11.34 fF | 634.2 | 636.3 | -2.2 ps (-0.3%) | pass |
| ss_100C_1v60_cmin | ebufn_4 | TE_B three_state_enable ~neg @A | rise_transition | slew/TE_B-Z@A/rise/between at 4597 ps, 11.34 fF | 461.8 | 461.9 | -0.1 ps (-0.0%) | pass |
| ss_100C_1v60_cmin | ebufn_4 | TE_B three_state_enable ~neg | cell_fall | delay/TE_B-Z~neg/fall at 10 ps, 13.54 fF | 142.5 | 142.6 | -0.1 ps (-0.1%) | pass |
| ss_100C_1v60_cmin | ebufn_4 | TE_B three_state_enable ~neg | fall_transition | slew/TE_B-Z~neg/fall at 10 ps, 13.54 fF | 37.9 | 37.8 | +0.1 ps (+0.3%) | pass |
| ss_100C_1v60_cmin | ebufn_4 | TE_B three_state_enable ~neg | cell_fall | delay/TE_B-Z~neg/fall/between at 53.77 ps, 71.06 fF | 305.9 | 306.0 | -0.1 ps (-0.0%) | pass |
| ss_100C_1v60_cmin | ebufn_4 | TE_B three_state_enable ~neg | fall_transition | slew/TE_B-Z~neg/fall/between at 53.77 ps, 71.06 fF | 208.8 | 208.7 | +0.2 ps (+0.1%) | pass |
| ss_100C_1v60_cmin | ebufn_4 | TE_B three_state_enable ~neg | cell_rise | delay/TE_B-Z~neg/rise at 115.4 ps, 20.42 fF | 176.9 | 176.9 | -0.0 ps (-0.0%) | pass |
| ss_100C_1v60_cmin | ebufn_4 | TE_B three_state_enable ~neg | rise_transition | slew/TE_B-Z~neg/rise at 115.4 ps, 20.42 fF | 122.2 | 122.3 | -0.1 ps (-0.0%) | pass |
| ss_100C_1v60_cmin | ebufn_4 | TE_B three_state_enable ~neg | cell_rise | delay/TE_B-Z~neg/rise/between at 1976 ps, 37.88 fF | 871.2 | 873.6 | -2.4 ps (-0.3%) | pass |
| ss_100C_1v60_cmin | ebufn_4 | TE_B three_state_enable ~neg | rise_transition | slew/TE_B-Z~neg/rise/between at 1976 ps, 37.88 fF | 461.1 | 461.7 | -0.5 ps (-0.1%) | pass |
| ss_100C_1v60_cmin | ebufn_4 | A combinational ~pos | cell_rise | centre at 773.1 ps, 33.8 fF | 507.0 | 508.7 | -1.7 ps (-0.3%) | pass |
| ss_100C_1v60_cmin | ebufn_4 | A combinational ~pos | cell_fall | centre at 773.1 ps, 33.8 fF | 618.4 | 621.7 | -3.2 ps (-0.5%) | pass |
| ss_100C_1v60_cmin | ebufn_4 | A combinational ~pos | rise_transition | centre at 773.1 ps, 33.8 fF | 228.3 | 228.0 | +0.3 ps (+0.1%) | pass |
| ss_100C_1v60_cmin | ebufn_4 | A combinational ~pos | fall_transition | centre at 773.1 ps, 33.8 fF | 113.5 | 113.5 | +0.0 ps (+0.0%) | pass |
| ss_100C_1v60_cmin | ebufn_4 | TE_B three_state_enable ~neg @!A | cell_fall | centre at 528.4 ps, 37.88 fF | 443.8 | 445.5 | -1.7 ps (-0.4%) | pass |
| ss_100C_1v60_cmin | ebufn_4 | TE_B three_state_enable ~neg @!A | fall_transition | centre at 528.4 ps, 37.88 fF | 114.9 | 115.0 | -0.1 ps (-0.1%) | pass |
| ss_100C_1v60_cmin | ebufn_4 | TE_B three_state_enable ~neg @A | cell_rise | centre at 528.4 ps, 37.88 fF | 442.7 | 444.1 | -1.3 ps (-0.3%) | pass |
| ss_100C_1v60_cmin | ebufn_4 | TE_B three_state_enable ~neg @A | rise_transition | centre at 528.4 ps, 37.88 fF | 274.7 | 273.5 | +1.1 ps (+0.4%) | pass |
| ss_100C_1v60_cmin | ebufn_4 | TE_B three_state_enable ~neg | cell_rise | centre at 528.4 ps, 37.88 fF | 442.7 | 444.1 | -1.3 ps (-0.3%) | pass |
| ss_100C_1v60_cmin | ebufn_4 | TE_B three_state_enable ~neg | cell_fall | centre at 528.4 ps, 37.88 fF | 443.8 | 445.5 | -1.7 ps (-0.4%) | pass |
| ss_100C_1v60_cmin | ebufn_4 | TE_B three_state_enable ~neg | rise_transition | centre at 528.4 ps, 37.88 fF | 274.7 | 273.5 | +1.1 ps (+0.4%) | pass |
| ss_100C_1v60_cmin | ebufn_4 | TE_B three_state_enable ~neg | fall_transition | centre at 528.4 ps, 37.88 fF | 114.9 | 115.0 | -0.1 ps (-0.1%) | pass |
| ss_100C_1v60_cmin | ebufn_4 | TE_B three_state_disable ~pos @!A | cell_rise | centre at 528.4 ps, 64.68 fF | 570.9 | 571.7 | -0.8 ps (-0.1%) | pass |
| ss_100C_1v60_cmin | ebufn_4 | TE_B three_state_disable ~pos @A | cell_fall | centre at 528.4 ps, 64.68 fF | 291.5 | 289.7 | +1.8 ps (+0.6%) | pass |
| ss_100C_1v60_cmin | ebufn_4 | TE_B three_state_disable ~pos | cell_rise | centre at 528.4 ps, 64.68 fF | 570.9 | 571.7 | -0.8 ps (-0.1%) | pass |
| ss_100C_1v60_cmin | ebufn_4 | TE_B three_state_disable ~pos | cell_fall | centre at 528.4 ps, 64.68 fF | 291.5 | 289.7 | +1.8 ps (+0.6%) | pass |
| ss_150C_1v60_cmax | ebufn_4 | A combinational ~pos | cell_fall | delay/A-Z/fall at 1775 ps, 15.21 fF | 772.1 | 772.0 | +0.0 ps (+0.0%) | pass |
| ss_150C_1v60_cmax | ebufn_4 | A combinational ~pos | fall_transition | slew/A-Z/fall at 1775 ps, 15.21 fF | 98.7 | 98.8 | -0.1 ps (-0.1%) | pass |
| ss_150C_1v60_cmax | ebufn_4 | A combinational ~pos | cell_fall | delay/A-Z/fall/between at 4597 ps, 17.82 fF | 1250.3 | 1252.5 | -2.2 ps (-0.2%) | pass |
| ss_150C_1v60_cmax | ebufn_4 | A combinational ~pos | fall_transition | slew/A-Z/fall/between at 4597 ps, 17.82 fF | 163.4 | 164.2 | -0.8 ps (-0.5%) | pass |
| ss_150C_1v60_cmax | ebufn_4 | A combinational ~pos | cell_rise | delay/A-Z/rise at 223.6 ps, 11.88 fF | 222.0 | 222.0 | -0.1 ps (-0.0%) | pass |
| ss_150C_1v60_cmax | ebufn_4 | A combinational ~pos | rise_transition | slew/A-Z/rise at 223.6 ps, 11.88 fF | 55.6 | 56.1 | -0.5 ps (-0.9%) | pass |
| ss_150C_1v60_cmax | ebufn_4 | A combinational ~pos | cell_rise | delay/A-Z/rise/between at 3791 ps, 33.8 fF | 788.2 | 791.7 | -3.5 ps (-0.4%) | pass |
| ss_150C_1v60_cmax | ebufn_4 | A combinational ~pos | rise_transition | slew/A-Z/rise/between at 3791 ps, 33.8 fF | 255.8 | 254.5 | +1.4 ps (+0.5%) | pass |
| ss_150C_1v60_cmax | ebufn_4 | TE_B three_state_enable ~neg @!A | cell_fall | delay/TE_B-Z@!A/fall at 1775 ps, 13.54 fF | 601.9 | 601.8 | +0.1 ps (+0.0%) | pass |
| ss_150C_1v60_cmax | ebufn_4 | TE_B three_state_enable ~neg @!A | fall_transition | slew/TE_B-Z@!A/fall at 1775 ps, 13.54 fF | 66.2 | 66.6 | -0.4 ps (-0.6%) | pass |
| ss_150C_1v60_cmax | ebufn_4 | TE_B three_state_enable ~neg @!A | cell_fall | delay/TE_B-Z@!A/fall/between at 187.5 ps, 50.13 fF | 318.6 | 318.9 | -0.4 ps (-0.1%) | pass |
| ss_150C_1v60_cmax | ebufn_4 | TE_B three_state_enable ~neg @!A | fall_transition | slew/TE_B-Z@!A/fall/between at 187.5 ps, 50.13 fF | 157.6 | 157.6 | -0.1 ps (-0.0%) | pass |
| ss_150C_1v60_cmax | ebufn_4 | TE_B three_state_enable ~neg @A | cell_rise | delay/TE_B-Z@A/rise at 325.2 ps, 25.64 fF | 260.9 | 260.9 | -0.0 ps (-0.0%) | pass |
| ss_150C_1v60_cmax | ebufn_4 | TE_B three_state_enable ~neg @A | rise_transition | slew/TE_B-Z@A/rise at 325.2 ps, 25.64 fF | 163.4 | 163.5 | -0.1 ps (-0.1%) | pass |
| ss_150C_1v60_cmax | ebufn_4 | TE_B three_state_enable ~neg @A | cell_rise | delay/TE_B-Z@A/rise/between at 376 ps, 23.03 fF | 259.8 | 260.6 | -0.8 ps (-0.3%) | pass |
| ss_150C_1v60_cmax | ebufn_4 | TE_B three_state_enable ~neg @A | rise_transition | slew/TE_B-Z@A/rise/between at 376 ps, 23.03 fF | 153.5 | 153.4 | +0.1 ps (+0.1%) | pass |
| ss_150C_1v60_cmax | ebufn_4 | TE_B three_state_enable ~neg | cell_fall | delay/TE_B-Z~neg/fall at 2581 ps, 33.8 fF | 807.4 | 807.4 | +0.0 ps (+0.0%) | pass |
| ss_150C_1v60_cmax | ebufn_4 | TE_B three_state_enable ~neg | fall_transition | slew/TE_B-Z~neg/fall at 2581 ps, 33.8 fF | 139.5 | 139.7 | -0.1 ps (-0.1%) | pass |
| ss_150C_1v60_cmax | ebufn_4 | TE_B three_state_enable ~neg | cell_fall | delay/TE_B-Z~neg/fall/between at 1976 ps, 134.9 fF | 974.8 | 975.8 | -1.0 ps (-0.1%) | pass |
| ss_150C_1v60_cmax | ebufn_4 | TE_B three_state_enable ~neg | fall_transition | slew/TE_B-Z~neg/fall/between at 1976 ps, 134.9 fF | 433.6 | 433.0 | +0.6 ps (+0.1%) | pass |
| ss_150C_1v60_cmax | ebufn_4 | TE_B three_state_enable ~neg | cell_rise | delay/TE_B-Z~neg/rise at 79.37 ps, 20.42 fF | 146.4 | 146.4 | -0.0 ps (-0.0%) | pass |
| ss_150C_1v60_cmax | ebufn_4 | TE_B three_state_enable ~neg | rise_transition | slew/TE_B-Z~neg/rise at 79.37 ps, 20.42 fF | 113.6 | 113.6 | -0.1 ps (-0.1%) | pass |
| ss_150C_1v60_cmax | ebufn_4 | TE_B three_state_enable ~neg | cell_rise | delay/TE_B-Z~neg/rise/between at 1489 ps, 37.88 fF | 611.1 | 615.5 | -4.5 ps (-0.7%) | pass |
| ss_150C_1v60_cmax | ebufn_4 | TE_B three_state_enable ~neg | rise_transition | slew/TE_B-Z~neg/rise/between at 1489 ps, 37.88 fF | 408.0 | 408.7 | -0.7 ps (-0.2%) | pass |
| ss_150C_1v60_cmax | ebufn_4 | A combinational ~pos | cell_rise | centre at 773.1 ps, 33.8 fF | 484.6 | 486.4 | -1.8 ps (-0.4%) | pass |
| ss_150C_1v60_cmax | ebufn_4 | A combinational ~pos | cell_fall | centre at 773.1 ps, 33.8 fF | 575.1 | 578.4 | -3.3 ps (-0.6%) | pass |
| ss_150C_1v60_cmax | ebufn_4 | A combinational ~pos | rise_transition | centre at 773.1 ps, 33.8 fF | 213.7 | 213.2 | +0.5 ps (+0.2%) | pass |
| ss_150C_1v60_cmax | ebufn_4 | A combinational ~pos | fall_transition | centre at 773.1 ps, 33.8 fF | 121.7 | 121.9 | -0.2 ps (-0.1%) | pass |
| ss_150C_1v60_cmax | ebufn_4 | TE_B three_state_enable ~neg @!A | cell_fall | centre at 528.4 ps, 37.88 fF | 415.6 | 417.2 | -1.6 ps (-0.4%) | pass |
| ss_150C_1v60_cmax | ebufn_4 | TE_B three_state_enable ~neg @!A | fall_transition | centre at 528.4 ps, 37.88 fF | 122.4 | 122.7 | -0.3 ps (-0.2%) | pass |
| ss_150C_1v60_cmax | ebufn_4 | TE_B three_state_enable ~neg @A | cell_rise | centre at 528.4 ps, 37.88 fF | 391.7 | 393.4 | -1.7 ps (-0.4%) | pass |
| ss_150C_1v60_cmax | ebufn_4 | TE_B three_state_enable ~neg @A | rise_transition | centre at 528.4 ps, 37.88 fF | 266.4 | 265.1 | +1.3 ps (+0.5%) | pass |
| ss_150C_1v60_cmax | ebufn_4 | TE_B three_state_enable ~neg | cell_rise | centre at 528.4 ps, 37.88 fF | 391.7 | 393.4 | -1.7 ps (-0.4%) | pass |
| ss_150C_1v60_cmax | ebufn_4 | TE_B three_state_enable ~neg | cell_fall | centre at 528.4 ps, 37.88 fF | 415.6 | 417.2 | -1.6 ps (-0.4%) | pass |
| ss_150C_1v60_cmax | ebufn_4 | TE_B three_state_enable ~neg | rise_transition | centre at 528.4 ps, 37.88 fF | 266.4 | 265.1 | +1.3 ps (+0.5%) | pass |
| ss_150C_1v60_cmax | ebufn_4 | TE_B three_state_enable ~neg | fall_transition | centre at 528.4 ps, 37.88 fF | 122.4 | 122.7 | -0.3 ps (-0.2%) | pass |
| ss_150C_1v60_cmax | ebufn_4 | TE_B three_state_disable ~pos @!A | cell_rise | centre at 528.4 ps, 64.68 fF | 575.6 | 576.4 | -0.8 ps (-0.1%) | pass |
| ss_150C_1v60_cmax | ebufn_4 | TE_B three_state_disable ~pos @A | cell_fall | centre at 528.4 ps, 64.68 fF | 327.7 | 326.8 | +0.9 ps (+0.3%) | pass |
| ss_150C_1v60_cmax | ebufn_4 | TE_B three_state_disable ~pos | cell_rise | centre at 528.4 ps, 64.68 fF | 575.6 | 576.4 | -0.8 ps (-0.1%) | pass |
| ss_150C_1v60_cmax | ebufn_4 | TE_B three_state_disable ~pos | cell_fall | centre at 528.4 ps, 64.68 fF | 327.7 | 326.8 | +0.9 ps (+0.3%) | pass |
| ff_n40C_1v95 | ebufn_4 | TE_B three_state_enable ~neg @!A | cell_fall | delay/TE_B-Z@!A/fall at 1288 ps, 306.8 fF | 676.5 | 676.5 | +0.0 ps (+0.0%) | pass |
| ff_n40C_1v95 | ebufn_4 | TE_B three_state_enable ~neg @!A | fall_transition | slew/TE_B-Z@!A/fall at 1288 ps, 306.8 fF | 365.4 | 365.2 | +0.2 ps (+0.0%) | pass |
| ff_n40C_1v95 | ebufn_4 | TE_B three_state_enable ~neg @A | cell_rise | delay/TE_B-Z@A/rise/between at 969.2 ps, 258 fF | 1182.8 | 1183.0 | -0.2 ps (-0.0%) | pass |
| ff_n40C_1v95 | ebufn_4 | TE_B three_state_enable ~neg @A | rise_transition | slew/TE_B-Z@A/rise/between at 969.2 ps, 258 fF | 1149.8 | 1147.3 | +2.4 ps (+0.2%) | pass |
| ff_n40C_1v95 | ebufn_4 | TE_B three_state_enable ~neg | cell_rise | delay/TE_B-Z~neg/rise/between at 374.4 ps, 258 fF | 971.0 | 971.1 | -0.1 ps (-0.0%) | pass |
| ff_n40C_1v95 | ebufn_4 | TE_B three_state_enable ~neg | rise_transition | slew/TE_B-Z~neg/rise/between at 374.4 ps, 258 fF | 1141.1 | 1141.1 | +0.0 ps (+0.0%) | pass |
| ff_n40C_1v95 | ebufn_4 | A combinational ~pos | cell_fall | delay/A-Z/fall at 282.3 ps, 9.729 fF | 209.0 | 209.1 | -0.0 ps (-0.0%) | pass |
| ff_n40C_1v95 | ebufn_4 | A combinational ~pos | fall_transition | slew/A-Z/fall at 282.3 ps, 9.729 fF | 28.2 | 29.3 | -1.1 ps (-3.8%) | pass |
| ff_n40C_1v95 | ebufn_4 | A combinational ~pos | cell_fall | delay/A-Z/fall/between at 1394 ps, 78.22 fF | 582.6 | 587.1 | -4.6 ps (-0.8%) | pass |
| ff_n40C_1v95 | ebufn_4 | A combinational ~pos | fall_transition | slew/A-Z/fall/between at 1394 ps, 78.22 fF | 132.9 | 133.1 | -0.2 ps (-0.2%) | pass |
| ff_n40C_1v95 | ebufn_4 | A combinational ~pos | cell_rise | delay/A-Z/rise at 1288 ps, 10.68 fF | 122.5 | 122.6 | -0.0 ps (-0.0%) | pass |
| ff_n40C_1v95 | ebufn_4 | A combinational ~pos | rise_transition | slew/A-Z/rise at 1288 ps, 10.68 fF | 57.6 | 58.1 | -0.5 ps (-0.8%) | pass |
| ff_n40C_1v95 | ebufn_4 | A combinational ~pos | cell_rise | delay/A-Z/rise/between at 1182 ps, 10.2 fF | 123.3 | 123.6 | -0.3 ps (-0.3%) | pass |
| ff_n40C_1v95 | ebufn_4 | A combinational ~pos | rise_transition | slew/A-Z/rise/between at 1182 ps, 10.2 fF | 53.6 | 54.1 | -0.5 ps (-1.0%) | pass |
| ff_n40C_1v95 | ebufn_4 | TE_B three_state_enable ~neg @!A | cell_fall | delay/TE_B-Z@!A/fall/between at 162.4 ps, 10.2 fF | 128.5 | 129.2 | -0.6 ps (-0.5%) | pass |
| ff_n40C_1v95 | ebufn_4 | TE_B three_state_enable ~neg @!A | fall_transition | slew/TE_B-Z@!A/fall/between at 162.4 ps, 10.2 fF | 17.5 | 17.8 | -0.3 ps (-1.7%) | pass |
| ff_n40C_1v95 | ebufn_4 | TE_B three_state_enable ~neg @A | cell_rise | delay/TE_B-Z@A/rise at 282.3 ps, 44.6 fF | 249.2 | 249.2 | -0.0 ps (-0.0%) | pass |
| ff_n40C_1v95 | ebufn_4 | TE_B three_state_enable ~neg @A | rise_transition | slew/TE_B-Z@A/rise at 282.3 ps, 44.6 fF | 192.1 | 192.3 | -0.2 ps (-0.1%) | pass |
| ff_n40C_1v95 | ebufn_4 | TE_B three_state_enable ~neg | cell_fall | delay/TE_B-Z~neg/fall at 10 ps, 13.44 fF | 77.3 | 77.3 | -0.0 ps (-0.0%) | pass |
| ff_n40C_1v95 | ebufn_4 | TE_B three_state_enable ~neg | fall_transition | slew/TE_B-Z~neg/fall at 10 ps, 13.44 fF | 20.1 | 20.1 | +0.1 ps (+0.3%) | pass |
| ff_n40C_1v95 | ebufn_4 | TE_B three_state_enable ~neg | cell_fall | delay/TE_B-Z~neg/fall/between at 242.4 ps, 38.81 fF | 194.6 | 195.2 | -0.6 ps (-0.3%) | pass |
| ff_n40C_1v95 | ebufn_4 | TE_B three_state_enable ~neg | fall_transition | slew/TE_B-Z~neg/fall/between at 242.4 ps, 38.81 fF | 53.2 | 54.1 | -0.9 ps (-1.7%) | pass |
| ff_n40C_1v95 | ebufn_4 | TE_B three_state_enable ~neg | cell_rise | delay/TE_B-Z~neg/rise at 202.4 ps, 111.8 fF | 438.2 | 438.2 | -0.0 ps (-0.0%) | pass |
| ff_n40C_1v95 | ebufn_4 | TE_B three_state_enable ~neg | rise_transition | slew/TE_B-Z~neg/rise at 202.4 ps, 111.8 fF | 485.3 | 485.3 | -0.0 ps (-0.0%) | pass |
| ff_n40C_1v95 | ebufn_4 | A combinational ~pos | cell_rise | centre at 242.4 ps, 27.22 fF | 172.3 | 172.9 | -0.5 ps (-0.3%) | pass |
| ff_n40C_1v95 | ebufn_4 | A combinational ~pos | cell_fall | centre at 242.4 ps, 27.22 fF | 226.8 | 227.7 | -0.8 ps (-0.4%) | pass |
| ff_n40C_1v95 | ebufn_4 | A combinational ~pos | rise_transition | centre at 242.4 ps, 27.22 fF | 105.9 | 106.0 | -0.1 ps (-0.1%) | pass |
| ff_n40C_1v95 | ebufn_4 | A combinational ~pos | fall_transition | centre at 242.4 ps, 27.22 fF | 47.4 | 47.8 | -0.4 ps (-0.9%) | pass |
| ff_n40C_1v95 | ebufn_4 | TE_B three_state_enable ~neg @!A | cell_fall | centre at 242.4 ps, 24.32 fF | 177.4 | 177.8 | -0.5 ps (-0.3%) | pass |
| ff_n40C_1v95 | ebufn_4 | TE_B three_state_enable ~neg @!A | fall_transition | centre at 242.4 ps, 24.32 fF | 37.2 | 38.5 | -1.3 ps (-3.3%) | pass |
| ff_n40C_1v95 | ebufn_4 | TE_B three_state_enable ~neg @A | cell_rise | centre at 242.4 ps, 24.32 fF | 165.4 | 165.9 | -0.6 ps (-0.4%) | pass |
| ff_n40C_1v95 | ebufn_4 | TE_B three_state_enable ~neg @A | rise_transition | centre at 242.4 ps, 24.32 fF | 106.9 | 107.0 | -0.1 ps (-0.1%) | pass |
| ff_n40C_1v95 | ebufn_4 | TE_B three_state_enable ~neg | cell_rise | centre at 242.4 ps, 24.32 fF | 165.4 | 165.9 | -0.6 ps (-0.4%) | pass |
| ff_n40C_1v95 | ebufn_4 | TE_B three_state_enable ~neg | cell_fall | centre at 242.4 ps, 24.32 fF | 177.4 | 177.8 | -0.5 ps (-0.3%) | pass |
| ff_n40C_1v95 | ebufn_4 | TE_B three_state_enable ~neg | rise_transition | centre at 242.4 ps, 24.32 fF | 106.9 | 107.0 | -0.1 ps (-0.1%) | pass |
| ff_n40C_1v95 | ebufn_4 | TE_B three_state_enable ~neg | fall_transition | centre at 242.4 ps, 24.32 fF | 37.2 | 38.5 | -1.3 ps (-3.3%) | pass |
| ff_n40C_1v95 | ebufn_4 | TE_B three_state_disable ~pos @!A | cell_rise | centre at 182.4 ps, 35.91 fF | 170.9 | 171.1 | -0.2 ps (-0.1%) | pass |
| ff_n40C_1v95 | ebufn_4 | TE_B three_state_disable ~pos @A | cell_fall | centre at 182.4 ps, 35.91 fF | 92.2 | 92.1 | +0.1 ps (+0.1%) | pass |
| ff_n40C_1v95 | ebufn_4 | TE_B three_state_disable ~pos | cell_rise | centre at 182.4 ps, 35.91 fF | 170.9 | 171.1 | -0.2 ps (-0.1%) | pass |
| ff_n40C_1v95 | ebufn_4 | TE_B three_state_disable ~pos | cell_fall | centre at 182.4 ps, 35.91 fF | 92.2 | 92.1 | +0.1 ps (+0.1%) | pass |
| ff_n40C_1v95_cmax | ebufn_4 | TE_B three_state_enable ~neg @!A | cell_fall | delay/TE_B-Z@!A/fall at 87.8 ps, 209.3 fF | 296.8 | 296.8 | +0.0 ps (+0.0%) | pass |
| ff_n40C_1v95_cmax | ebufn_4 | TE_B three_state_enable ~neg @!A | fall_transition | slew/TE_B-Z@!A/fall at 87.8 ps, 209.3 fF | 248.1 | 248.1 | +0.0 ps (+0.0%) | pass |
| ff_n40C_1v95_cmax | ebufn_4 | TE_B three_state_enable ~neg @A | cell_rise | delay/TE_B-Z@A/rise/between at 105.1 ps, 258 fF | 874.2 | 874.2 | -0.0 ps (-0.0%) | pass |
| ff_n40C_1v95_cmax | ebufn_4 | TE_B three_state_enable ~neg @A | rise_transition | slew/TE_B-Z@A/rise/between at 105.1 ps, 258 fF | 1141.1 | 1141.0 | +0.0 ps (+0.0%) | pass |
| ff_n40C_1v95_cmax | ebufn_4 | TE_B three_state_enable ~neg | cell_rise | delay/TE_B-Z~neg/rise at 23.05 ps, 209.3 fF | 686.2 | 686.3 | -0.1 ps (-0.0%) | pass |
| ff_n40C_1v95_cmax | ebufn_4 | TE_B three_state_enable ~neg | rise_transition | slew/TE_B-Z~neg/rise at 23.05 ps, 209.3 fF | 922.6 | 922.6 | +0.0 ps (+0.0%) | pass |
| ff_n40C_1v95_cmax | ebufn_4 | A combinational ~pos | cell_fall | delay/A-Z/fall at 650.7 ps, 33.02 fF | 363.5 | 363.5 | +0.0 ps (+0.0%) | pass |
| ff_n40C_1v95_cmax | ebufn_4 | A combinational ~pos | fall_transition | slew/A-Z/fall at 650.7 ps, 33.02 fF | 69.7 | 70.2 | -0.5 ps (-0.8%) | pass |
| ff_n40C_1v95_cmax | ebufn_4 | A combinational ~pos | cell_fall | delay/A-Z/fall/between at 242.4 ps, 19.43 fF | 216.2 | 216.8 | -0.6 ps (-0.3%) | pass |
| ff_n40C_1v95_cmax | ebufn_4 | A combinational ~pos | fall_transition | slew/A-Z/fall/between at 242.4 ps, 19.43 fF | 39.5 | 40.0 | -0.4 ps (-1.1%) | pass |
| ff_n40C_1v95_cmax | ebufn_4 | A combinational ~pos | cell_rise | delay/A-Z/rise at 23.05 ps, 44.6 fF | 186.0 | 186.0 | -0.0 ps (-0.0%) | pass |
| ff_n40C_1v95_cmax | ebufn_4 | A combinational ~pos | rise_transition | slew/A-Z/rise at 23.05 ps, 44.6 fF | 183.4 | 183.4 | -0.0 ps (-0.0%) | pass |
| ff_n40C_1v95_cmax | ebufn_4 | A combinational ~pos | cell_rise | delay/A-Z/rise/between at 162.4 ps, 78.22 fF | 329.3 | 330.5 | -1.2 ps (-0.4%) | pass |
| ff_n40C_1v95_cmax | ebufn_4 | A combinational ~pos | rise_transition | slew/A-Z/rise/between at 162.4 ps, 78.22 fF | 334.3 | 334.4 | -0.1 ps (-0.0%) | pass |
| ff_n40C_1v95_cmax | ebufn_4 | TE_B three_state_enable ~neg @!A | cell_fall | delay/TE_B-Z@!A/fall/between at 162.4 ps, 12.75 fF | 135.0 | 135.7 | -0.7 ps (-0.5%) | pass |
| ff_n40C_1v95_cmax | ebufn_4 | TE_B three_state_enable ~neg @!A | fall_transition | slew/TE_B-Z@!A/fall/between at 162.4 ps, 12.75 fF | 21.1 | 22.6 | -1.4 ps (-6.4%) | pass |
| ff_n40C_1v95_cmax | ebufn_4 | TE_B three_state_enable ~neg @A | cell_rise | delay/TE_B-Z@A/rise at 10 ps, 10.68 fF | 40.3 | 40.3 | -0.0 ps (-0.0%) | pass |
| ff_n40C_1v95_cmax | ebufn_4 | TE_B three_state_enable ~neg @A | rise_transition | slew/TE_B-Z@A/rise at 10 ps, 10.68 fF | 30.9 | 30.9 | +0.0 ps (+0.0%) | pass |
| ff_n40C_1v95_cmax | ebufn_4 | TE_B three_state_enable ~neg | cell_fall | delay/TE_B-Z~neg/fall at 282.3 ps, 78.22 fF | 248.8 | 248.8 | -0.1 ps (-0.0%) | pass |
| ff_n40C_1v95_cmax | ebufn_4 | TE_B three_state_enable ~neg | fall_transition | slew/TE_B-Z~neg/fall at 282.3 ps, 78.22 fF | 97.8 | 98.0 | -0.2 ps (-0.2%) | pass |
| ff_n40C_1v95_cmax | ebufn_4 | TE_B three_state_enable ~neg | cell_fall | delay/TE_B-Z~neg/fall/between at 1394 ps, 61.41 fF | 465.8 | 467.2 | -1.4 ps (-0.3%) | pass |
| ff_n40C_1v95_cmax | ebufn_4 | TE_B three_state_enable ~neg | fall_transition | slew/TE_B-Z~neg/fall/between at 1394 ps, 61.41 fF | 98.9 | 99.2 | -0.3 ps (-0.3%) | pass |
| ff_n40C_1v95_cmax | ebufn_4 | TE_B three_state_enable ~neg | cell_rise | delay/TE_B-Z~neg/rise/between at 38.09 ps, 95.02 fF | 324.0 | 324.2 | -0.2 ps (-0.1%) | pass |
| ff_n40C_1v95_cmax | ebufn_4 | TE_B three_state_enable ~neg | rise_transition | slew/TE_B-Z~neg/rise/between at 38.09 ps, 95.02 fF | 409.7 | 409.7 | -0.0 ps (-0.0%) | pass |
| ff_n40C_1v95_cmax | ebufn_4 | A combinational ~pos | cell_rise | centre at 242.4 ps, 27.22 fF | 172.9 | 173.4 | -0.5 ps (-0.3%) | pass |
| ff_n40C_1v95_cmax | ebufn_4 | A combinational ~pos | cell_fall | centre at 242.4 ps, 27.22 fF | 227.7 | 228.5 | -0.8 ps (-0.4%) | pass |
| ff_n40C_1v95_cmax | ebufn_4 | A combinational ~pos | rise_transition | centre at 242.4 ps, 27.22 fF | 105.8 | 105.9 | -0.1 ps (-0.1%) | pass |
| ff_n40C_1v95_cmax | ebufn_4 | A combinational ~pos | fall_transition | centre at 242.4 ps, 27.22 fF | 47.6 | 48.1 | -0.5 ps (-0.9%) | pass |
| ff_n40C_1v95_cmax | ebufn_4 | TE_B three_state_enable ~neg @!A | cell_fall | centre at 242.4 ps, 24.32 fF | 178.9 | 179.3 | -0.5 ps (-0.3%) | pass |
| ff_n40C_1v95_cmax | ebufn_4 | TE_B three_state_enable ~neg @!A | fall_transition | centre at 242.4 ps, 24.32 fF | 37.4 | 38.6 | -1.2 ps (-3.1%) | pass |
| ff_n40C_1v95_cmax | ebufn_4 | TE_B three_state_enable ~neg @A | cell_rise | centre at 242.4 ps, 24.32 fF | 165.3 | 165.9 | -0.6 ps (-0.4%) | pass |
| ff_n40C_1v95_cmax | ebufn_4 | TE_B three_state_enable ~neg @A | rise_transition | centre at 242.4 ps, 24.32 fF | 106.7 | 106.8 | -0.1 ps (-0.1%) | pass |
| ff_n40C_1v95_cmax | ebufn_4 | TE_B three_state_enable ~neg | cell_rise | centre at 242.4 ps, 24.32 fF | 165.3 | 165.9 | -0.6 ps (-0.4%) | pass |
| ff_n40C_1v95_cmax | ebufn_4 | TE_B three_state_enable ~neg | cell_fall | centre at 242.4 ps, 24.32 fF | 178.9 | 179.3 | -0.5 ps (-0.3%) | pass |
| ff_n40C_1v95_cmax | ebufn_4 | TE_B three_state_enable ~neg | rise_transition | centre at 242.4 ps, 24.32 fF | 106.7 | 106.8 | -0.1 ps (-0.1%) | pass |
| ff_n40C_1v95_cmax | ebufn_4 | TE_B three_state_enable ~neg | fall_transition | centre at 242.4 ps, 24.32 fF | 37.4 | 38.6 | -1.2 ps (-3.1%) | pass |
| ff_n40C_1v95_cmax | ebufn_4 | TE_B three_state_disable ~pos @!A | cell_rise | centre at 182.4 ps, 35.91 fF | 172.2 | 172.4 | -0.2 ps (-0.1%) | pass |
| ff_n40C_1v95_cmax | ebufn_4 | TE_B three_state_disable ~pos @A | cell_fall | centre at 182.4 ps, 35.91 fF | 91.6 | 91.4 | +0.2 ps (+0.2%) | pass |
| ff_n40C_1v95_cmax | ebufn_4 | TE_B three_state_disable ~pos | cell_rise | centre at 182.4 ps, 35.91 fF | 172.2 | 172.4 | -0.2 ps (-0.1%) | pass |
| ff_n40C_1v95_cmax | ebufn_4 | TE_B three_state_disable ~pos | cell_fall | centre at 182.4 ps, 35.91 fF | 91.6 | 91.4 | +0.2 ps (+0.2%) | pass |
| ff_n40C_1v95_cmin | ebufn_4 | A combinational ~pos | cell_fall | delay/A-Z/fall/between at 1394 ps, 258 fF | 753.0 | 753.3 | -0.3 ps (-0.0%) | pass |
| ff_n40C_1v95_cmin | ebufn_4 | A combinational ~pos | fall_transition | slew/A-Z/fall/between at 1394 ps, 258 fF | 315.4 | 314.6 | +0.8 ps (+0.3%) | pass |
| ff_n40C_1v95_cmin | ebufn_4 | A combinational ~pos | cell_rise | delay/A-Z/rise/between at 16.53 ps, 160.6 fF | 560.1 | 560.3 | -0.2 ps (-0.0%) | pass |
| ff_n40C_1v95_cmin | ebufn_4 | A combinational ~pos | rise_transition | slew/A-Z/rise/between at 16.53 ps, 160.6 fF | 704.2 | 704.2 | -0.0 ps (-0.0%) | pass |
| ff_n40C_1v95_cmin | ebufn_4 | TE_B three_state_enable ~neg | cell_fall | delay/TE_B-Z~neg/fall at 202.4 ps, 209.3 fF | 338.2 | 338.2 | -0.0 ps (-0.0%) | pass |
| ff_n40C_1v95_cmin | ebufn_4 | TE_B three_state_enable ~neg | fall_transition | slew/TE_B-Z~neg/fall at 202.4 ps, 209.3 fF | 247.9 | 247.9 | -0.0 ps (-0.0%) | pass |
| ff_n40C_1v95_cmin | ebufn_4 | TE_B three_state_enable ~neg | cell_fall | delay/TE_B-Z~neg/fall/between at 558.6 ps, 258 fF | 480.0 | 480.7 | -0.7 ps (-0.1%) | pass |
| ff_n40C_1v95_cmin | ebufn_4 | TE_B three_state_enable ~neg | fall_transition | slew/TE_B-Z~neg/fall/between at 558.6 ps, 258 fF | 306.3 | 306.1 | +0.2 ps (+0.1%) | pass |
| ff_n40C_1v95_cmin | ebufn_4 | TE_B three_state_enable ~neg | cell_rise | delay/TE_B-Z~neg/rise at 10 ps, 306.8 fF | 994.9 | 995.0 | -0.1 ps (-0.0%) | pass |
| ff_n40C_1v95_cmin | ebufn_4 | TE_B three_state_enable ~neg | rise_transition | slew/TE_B-Z~neg/rise at 10 ps, 306.8 fF | 1360.0 | 1360.0 | +0.0 ps (+0.0%) | pass |
| ff_n40C_1v95_cmin | ebufn_4 | A combinational ~pos | cell_fall | delay/A-Z/fall at 10 ps, 17.43 fF | 120.4 | 120.4 | -0.0 ps (-0.0%) | pass |
| ff_n40C_1v95_cmin | ebufn_4 | A combinational ~pos | fall_transition | slew/A-Z/fall at 10 ps, 17.43 fF | 34.6 | 34.6 | +0.0 ps (+0.1%) | pass |
| ff_n40C_1v95_cmin | ebufn_4 | A combinational ~pos | cell_rise | delay/A-Z/rise at 1075 ps, 17.43 fF | 159.2 | 159.2 | -0.0 ps (-0.0%) | pass |
| ff_n40C_1v95_cmin | ebufn_4 | A combinational ~pos | rise_transition | slew/A-Z/rise at 1075 ps, 17.43 fF | 79.5 | 79.8 | -0.3 ps (-0.3%) | pass |
| ff_n40C_1v95_cmin | ebufn_4 | TE_B three_state_enable ~neg @!A | cell_fall | delay/TE_B-Z@!A/fall at 1288 ps, 10.68 fF | 351.6 | 351.6 | +0.1 ps (+0.0%) | pass |
| ff_n40C_1v95_cmin | ebufn_4 | TE_B three_state_enable ~neg @!A | fall_transition | slew/TE_B-Z@!A/fall at 1288 ps, 10.68 fF | 39.9 | 40.3 | -0.4 ps (-0.9%) | pass |
| ff_n40C_1v95_cmin | ebufn_4 | TE_B three_state_enable ~neg @!A | cell_fall | delay/TE_B-Z@!A/fall/between at 756.9 ps, 38.81 fF | 315.5 | 316.2 | -0.7 ps (-0.2%) | pass |
| ff_n40C_1v95_cmin | ebufn_4 | TE_B three_state_enable ~neg @!A | fall_transition | slew/TE_B-Z@!A/fall/between at 756.9 ps, 38.81 fF | 64.5 | 65.3 | -0.8 ps (-1.2%) | pass |
| ff_n40C_1v95_cmin | ebufn_4 | TE_B three_state_enable ~neg @A | cell_rise | delay/TE_B-Z@A/rise at 1075 ps, 12.06 fF | 207.9 | 207.9 | +0.0 ps (+0.0%) | pass |
| ff_n40C_1v95_cmin | ebufn_4 | TE_B three_state_enable ~neg @A | rise_transition | slew/TE_B-Z@A/rise at 1075 ps, 12.06 fF | 148.4 | 148.5 | -0.1 ps (-0.1%) | pass |
| ff_n40C_1v95_cmin | ebufn_4 | TE_B three_state_enable ~neg @A | cell_rise | delay/TE_B-Z@A/rise/between at 105.1 ps, 38.81 fF | 167.8 | 167.9 | -0.0 ps (-0.0%) | pass |
| ff_n40C_1v95_cmin | ebufn_4 | TE_B three_state_enable ~neg @A | rise_transition | slew/TE_B-Z@A/rise/between at 105.1 ps, 38.81 fF | 157.4 | 157.3 | +0.1 ps (+0.1%) | pass |
| ff_n40C_1v95_cmin | ebufn_4 | TE_B three_state_enable ~neg | cell_rise | delay/TE_B-Z~neg/rise/between at 162.4 ps, 95.02 fF | 369.7 | 369.7 | -0.0 ps (-0.0%) | pass |
| ff_n40C_1v95_cmin | ebufn_4 | TE_B three_state_enable ~neg | rise_transition | slew/TE_B-Z~neg/rise/between at 162.4 ps, 95.02 fF | 409.9 | 409.9 | -0.0 ps (-0.0%) | pass |
| ff_n40C_1v95_cmin | ebufn_4 | A combinational ~pos | cell_rise | centre at 242.4 ps, 27.22 fF | 171.8 | 172.3 | -0.5 ps (-0.3%) | pass |
| ff_n40C_1v95_cmin | ebufn_4 | A combinational ~pos | cell_fall | centre at 242.4 ps, 27.22 fF | 226.1 | 226.9 | -0.8 ps (-0.4%) | pass |
| ff_n40C_1v95_cmin | ebufn_4 | A combinational ~pos | rise_transition | centre at 242.4 ps, 27.22 fF | 105.9 | 106.1 | -0.1 ps (-0.1%) | pass |
| ff_n40C_1v95_cmin | ebufn_4 | A combinational ~pos | fall_transition | centre at 242.4 ps, 27.22 fF | 47.2 | 47.6 | -0.4 ps (-0.8%) | pass |
| ff_n40C_1v95_cmin | ebufn_4 | TE_B three_state_enable ~neg @!A | cell_fall | centre at 242.4 ps, 24.32 fF | 176.0 | 176.4 | -0.5 ps (-0.3%) | pass |
| ff_n40C_1v95_cmin | ebufn_4 | TE_B three_state_enable ~neg @!A | fall_transition | centre at 242.4 ps, 24.32 fF | 37.0 | 38.2 | -1.2 ps (-3.0%) | pass |
| ff_n40C_1v95_cmin | ebufn_4 | TE_B three_state_enable ~neg @A | cell_rise | centre at 242.4 ps, 24.32 fF | 165.4 | 166.0 | -0.6 ps (-0.4%) | pass |
| ff_n40C_1v95_cmin | ebufn_4 | TE_B three_state_enable ~neg @A | rise_transition | centre at 242.4 ps, 24.32 fF | 107.0 | 107.2 | -0.1 ps (-0.1%) | pass |
| ff_n40C_1v95_cmin | ebufn_4 | TE_B three_state_enable ~neg | cell_rise | centre at 242.4 ps, 24.32 fF | 165.4 | 166.0 | -0.6 ps (-0.4%) | pass |
| ff_n40C_1v95_cmin | ebufn_4 | TE_B three_state_enable ~neg | cell_fall | centre at 242.4 ps, 24.32 fF | 176.0 | 176.4 | -0.5 ps (-0.3%) | pass |
| ff_n40C_1v95_cmin | ebufn_4 | TE_B three_state_enable ~neg | rise_transition | centre at 242.4 ps, 24.32 fF | 107.0 | 107.2 | -0.1 ps (-0.1%) | pass |
| ff_n40C_1v95_cmin | ebufn_4 | TE_B three_state_enable ~neg | fall_transition | centre at 242.4 ps, 24.32 fF | 37.0 | 38.2 | -1.2 ps (-3.0%) | pass |
| ff_n40C_1v95_cmin | ebufn_4 | TE_B three_state_disable ~pos @!A | cell_rise | centre at 182.4 ps, 35.91 fF | 169.6 | 169.8 | -0.2 ps (-0.1%) | pass |
| ff_n40C_1v95_cmin | ebufn_4 | TE_B three_state_disable ~pos @A | cell_fall | centre at 182.4 ps, 35.91 fF | 92.8 | 92.7 | +0.1 ps (+0.1%) | pass |
| ff_n40C_1v95_cmin | ebufn_4 | TE_B three_state_disable ~pos | cell_rise | centre at 182.4 ps, 35.91 fF | 169.6 | 169.8 | -0.2 ps (-0.1%) | pass |
| ff_n40C_1v95_cmin | ebufn_4 | TE_B three_state_disable ~pos | cell_fall | centre at 182.4 ps, 35.91 fF | 92.8 | 92.7 | +0.1 ps (+0.1%) | pass |
