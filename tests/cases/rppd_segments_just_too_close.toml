# expect: instance.x.params.spacing | 0.81 um brings the segments' salicide blocks closer than Sal.b allows
cell = "rppd_segments_just_too_close"
kit = "ihp-sg13g2"
ports = ["P", "N", "GND"]

[ring]
net = "GND"

[[instance]]
name = "x"
primitive = "rppd_array"
params = { w = 2.0, l = 2.0, series = 2, spacing = 0.81 }
pins = { P = "P", N = "N", DL = "GND", DR = "GND", SUB = "GND" }
