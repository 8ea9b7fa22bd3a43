# expect: instance.q.at | 10000.01 is beyond the layout's reach of 10000 um
cell = "at_beyond_reach"
kit = "ihp-sg13g2"
ports = ["C", "B", "E", "GND"]

[ring]
net = "GND"

[[instance]]
name = "q"
primitive = "npn_array"
params = { emitters = 4 }
at = [10000.01, 0]
pins = { C = "C", B = "B", E = "E", SUB = "GND" }

