# expect: route[0] | runs from left.E to itself
cell = "route_to_itself"
kit = "ihp-sg13g2"
ports = ["C", "B", "E", "GND"]

[ring]
net = "GND"

[[instance]]
name = "left"
primitive = "npn_array"
params = { emitters = 1 }
pins = { C = "C", B = "B", E = "E", SUB = "GND" }

[[instance]]
name = "right"
primitive = "npn_array"
params = { emitters = 1 }
at = [10, 0]
pins = { C = "C", B = "B", E = "E", SUB = "GND" }

[[route]]
from = "left.E"
to = "left.E"
layer = "Metal3"
width = 0.5
