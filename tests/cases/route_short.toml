# expect: route[0] | joins net C to net B
cell = "route_short"
kit = "ihp-sg13g2"
ports = ["C", "B", "E", "GND"]

[ring]
net = "GND"

[[instance]]
name = "q"
primitive = "npn_array"
params = { emitters = 4 }
pins = { C = "C", B = "B", E = "E", SUB = "GND" }

[[route]]
from = "q.C"
to = "q.B"
layer = "Metal2"
width = 0.4
