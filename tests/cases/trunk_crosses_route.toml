# expect: trunk.C | comes within 0.21 um of net E
cell = "trunk_crosses_route"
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
width = 0.5
waypoints = [[2, 0], [2, 4.5], [8, 4.5], [8, 0]]

[[trunk]]
net = "C"
layer = "Metal3"
drop = "Metal2"
y = 4.5
width = 0.4
pins = ["left.C", "right.C"]
