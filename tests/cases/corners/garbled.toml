# garbled TOML: an unclosed inline table
[nominal]
li1  = { thickness = 1.0, height = 1.0 }
met1 = { thickness = 1.0, height = 1.0 }

[cmax]
li1  = { thickness = 1.10, height = 0.90
met1 = { thickness = 1.10, height = 0.90 }
