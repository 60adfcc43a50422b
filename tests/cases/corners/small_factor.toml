# smallest positive factor and integer nominal factors, both accepted
[nominal]
li1  = { thickness = 1, height = 1 }
met1 = { thickness = 1, height = 1 }

[thin]
li1  = { thickness = 1e-3, height = 1.0 }
met1 = { thickness = 1.0, height = 1e-3 }
