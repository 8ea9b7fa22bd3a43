# expect: route[0].layer | 'TopMetal1' is not one of Metal1, Metal2, Metal3, Metal4, Metal5
cell = "route_on_topmetal"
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
layer = "TopMetal1"
width = 2.0
