# corner cmax is a number, not a table of layers
cmax = 1.10

[nominal]
li1  = { thickness = 1.0, height = 1.0 }
met1 = { thickness = 1.0, height = 1.0 }
