# expect: route[0] | no instance r for the pin r.C
cell = "route_missing_instance"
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
to = "r.C"
layer = "Metal2"
width = 0.4
