# expect: ok
cell = "rppd_segments_at_least"
kit = "ihp-sg13g2"
ports = ["P", "N", "GND"]

[ring]
net = "GND"

[[instance]]
name = "x"
primitive = "rppd_array"
params = { w = 2.0, l = 2.0, series = 2, spacing = 0.82 }
pins = { P = "P", N = "N", DL = "GND", DR = "GND", SUB = "GND" }

[[route]]
from = "x.DL"
to = "ring"
layer = "Metal1"
width = 0.3

[[route]]
from = "x.DR"
to = "ring"
layer = "Metal1"
width = 0.3
