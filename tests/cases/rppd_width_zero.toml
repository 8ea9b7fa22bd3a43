# expect: instance.x.params.w | 0 um is below the kit's minimum 0.5 um
cell = "rppd_width_zero"
kit = "ihp-sg13g2"
ports = ["P", "N", "GND"]

[ring]
net = "GND"

[[instance]]
name = "x"
primitive = "rppd_array"
params = { w = 0, l = 2.0 }
pins = { P = "P", N = "N", DL = "GND", DR = "GND", SUB = "GND" }
