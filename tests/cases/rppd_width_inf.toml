# expect: instance.r.params.w | inf is not a finite number
cell = "rppd_width_inf"
kit = "ihp-sg13g2"
ports = ["P", "N", "GND"]

[ring]
net = "GND"

[[instance]]
name = "r"
primitive = "rppd_array"
params = { w = inf, l = 2.0 }
pins = { P = "P", N = "N", DL = "GND", DR = "GND", SUB = "GND" }
