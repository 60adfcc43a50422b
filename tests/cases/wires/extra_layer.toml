# Wire study result per layer, read by rawcorner netlists
command = "rawcorner wires"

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

[met2]
pieces     = 4
median_abs = 0.05
gate       = 0.1
passes     = true
