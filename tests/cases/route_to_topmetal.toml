# expect: route[0] | comes within 0.24 um of net MINUS
cell = "route_to_topmetal"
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
layer = "Metal5"
width = 2.0
