# expect: route[0].waypoints | nan is not a finite number
cell = "route_waypoint_nan"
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
to = "right.E"
layer = "Metal3"
width = 0.5
waypoints = [[5, 4], [nan, 4]]
