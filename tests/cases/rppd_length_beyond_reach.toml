# expect: instance.r.params.l | 20000.0 is beyond the layout's reach of 10000 um
cell = "rppd_length_beyond_reach"
kit = "ihp-sg13g2"
ports = ["P", "N", "GND"]

[ring]
net = "GND"

[[instance]]
name = "r"
primitive = "rppd_array"
params = { w = 2.0, l = 20000.0 }
pins = { P = "P", N = "N", DL = "GND", DR = "GND", SUB = "GND" }
