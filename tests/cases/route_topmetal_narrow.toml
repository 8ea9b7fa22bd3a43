# expect: route[0].layer | a width of 1 um is under TopMetal1's least 1.64 um
cell = "route_topmetal_narrow"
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
width = 1.0
