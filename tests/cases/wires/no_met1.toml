# Wire study result per layer, read by rawcorner netlists
command = "rawcorner wires"

[li1]
pieces     = 75
median_abs = 0.08733522140463013
gate       = 0.1
passes     = true
