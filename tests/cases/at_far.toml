# expect: instance.q.at | 1000000000000.0 is beyond the layout's reach
cell = "at_far"
kit = "ihp-sg13g2"
ports = ["C", "B", "E", "GND"]

[ring]
net = "GND"

[[instance]]
name = "q"
primitive = "npn_array"
params = { emitters = 4 }
at = [0, 1e12]
pins = { C = "C", B = "B", E = "E", SUB = "GND" }

