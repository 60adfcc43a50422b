# Wire study result per layer, read by rawcorner netlists
command = "rawcorner wires"

[li1
pieces     = 75
