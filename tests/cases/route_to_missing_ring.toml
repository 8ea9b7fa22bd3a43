# expect: route[0] | the cell has no ring to route to
cell = "route_to_missing_ring"
kit = "ihp-sg13g2"
ports = ["P", "N", "GND"]

[[instance]]
name = "r"
primitive = "rppd_array"
params = { w = 2.0, l = 2.0 }
pins = { P = "P", N = "N", DL = "GND", DR = "GND", SUB = "GND" }

[[route]]
from = "r.DL"
to = "ring"
layer = "Metal1"
width = 0.5
