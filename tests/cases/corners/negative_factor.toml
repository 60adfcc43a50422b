# met1 height factor below zero at cmin
[nominal]
li1  = { thickness = 1.0, height = 1.0 }
met1 = { thickness = 1.0, height = 1.0 }

[cmin]
li1  = { thickness = 0.90, height = 1.10 }
met1 = { thickness = 0.90, height = -1.10 }
