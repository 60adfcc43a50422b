# Wire study result per layer, read by rawcorner netlists
cells   = ["sky130_fd_sc_hd__a2bb2o_1", "sky130_fd_sc_hd__mux2i_2", "sky130_fd_sc_hd__fa_1", "sky130_fd_sc_hd__ebufn_4", "sky130_fd_sc_hd__sdfxtp_1", "sky130_fd_sc_hd__buf_8"]

[li1]
pieces     = 75
median_abs = 0.08733522140463013
gate       = 0.1
passes     = true

[met1]
pieces     = 19
median_abs = 0.11981536308293328
gate       = 0.1
passes     = false
