# Wire study result per layer, read by rawcorner netlists
command = "rawcorner wires --cells sdfxtp_1"
cells   = ["sky130_fd_sc_hd__sdfxtp_1"]

[li1]
pieces     = 19
median_abs = 0.05127579524556336
gate       = 0.1
passes     = true

[met1]
pieces     = 4
median_abs = 0.06961766535308289
gate       = 0.1
passes     = true
