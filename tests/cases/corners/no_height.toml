# layer met1 at cmax has a thickness but no height
[nominal]
li1  = { thickness = 1.0, height = 1.0 }
met1 = { thickness = 1.0, height = 1.0 }

[cmax]
li1  = { thickness = 1.10, height = 0.90 }
met1 = { thickness = 1.10 }
