# expect: route[0] | q has no pin D on metal
cell = "route_missing_pin"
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
to = "q.D"
layer = "Metal2"
width = 0.4
