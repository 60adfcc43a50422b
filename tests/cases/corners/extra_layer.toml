# corner cmax gives met2 beside li1 and met1
[nominal]
li1  = { thickness = 1.0, height = 1.0 }
met1 = { thickness = 1.0, height = 1.0 }

[cmax]
li1  = { thickness = 1.10, height = 0.90 }
met1 = { thickness = 1.10, height = 0.90 }
met2 = { thickness = 1.10, height = 0.90 }
