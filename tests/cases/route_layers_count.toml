# expect: route[0].layer | 2 metals for 1 legs
cell = "route_layers_count"
kit = "ihp-sg13g2"
ports = ["PLUS", "MINUS", "GND"]

[ring]
net = "GND"

[[instance]]
name = "left"
primitive = "cmim_array"
params = { w = 8.0, l = 8.0 }
pins = { PLUS = "PLUS", MINUS = "MINUS" }

[[instance]]
name = "right"
primitive = "cmim_array"
params = { w = 8.0, l = 8.0 }
at = [20, 0]
pins = { PLUS = "PLUS", MINUS = "MINUS" }

[[route]]
from = "left.PLUS"
to = "right.PLUS"
layer = ["TopMetal1", "Metal3"]
width = 1.64
