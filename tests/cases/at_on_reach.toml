# expect: ok
cell = "at_on_reach"
kit = "ihp-sg13g2"
ports = ["C", "B", "E", "GND"]

[ring]
net = "GND"

[[instance]]
name = "q"
primitive = "npn_array"
params = { emitters = 4 }
at = [-10000, 10000]
pins = { C = "C", B = "B", E = "E", SUB = "GND" }

