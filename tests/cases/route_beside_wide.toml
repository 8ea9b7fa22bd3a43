# expect: route[1] | comes within 0.24 um of net E
cell = "route_beside_wide"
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
orientation = "MY"
pins = { C = "C", B = "B", E = "E", SUB = "GND" }


[[route]]
from = "left.E"
to = "right.E"
layer = "Metal3"
width = 1.0

[[route]]
from = "left.C"
to = "right.C"
layer = "Metal3"
width = 0.5
waypoints = [[3, 1.13], [3, 0.96], [7, 0.96], [7, 1.13]]
