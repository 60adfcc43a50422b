# cmax and cmin without a nominal corner
[cmax]
li1  = { thickness = 1.10, height = 0.90 }
met1 = { thickness = 1.10, height = 0.90 }

[cmin]
li1  = { thickness = 0.90, height = 1.10 }
met1 = { thickness = 0.90, height = 1.10 }
