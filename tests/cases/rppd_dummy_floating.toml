# expect: instance.r.pins.DR | the dummy segment is wired to nothing
cell = "rppd_dummy_floating"
kit = "ihp-sg13g2"
ports = ["P", "N", "GND"]

[ring]
net = "GND"

# DL reaches the ring, DR nothing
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
