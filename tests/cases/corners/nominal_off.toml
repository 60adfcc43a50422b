# nominal li1 height factor just off 1.0
[nominal]
li1  = { thickness = 1.0, height = 1.0001 }
met1 = { thickness = 1.0, height = 1.0 }
