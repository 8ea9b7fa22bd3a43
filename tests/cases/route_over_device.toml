# expect: route[0] | comes within 0.22 um of net B
cell = "route_over_device"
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
from = "left.C"
to = "right.C"
layer = "Metal1"
width = 0.3
waypoints = [[-2, 1.13], [-2, -1.14], [12, -1.14], [12, 1.13]]
