# expect: ok
cell = "pin_through_waypoint"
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
from = "left.B"
to = "right.B"
layer = "Metal3"
width = 0.4

[[pin]]
port = "B"
from = "left.B"
layer = ["Metal3", "Metal2"]
side = "left"
width = 0.4
waypoints = [[-2.0, -2.5]]
