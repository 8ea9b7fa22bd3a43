# expect: instance.x.params.series | 0 is out of range 1 to 32
cell = "rppd_series_zero"
kit = "ihp-sg13g2"
ports = ["P", "N", "GND"]

[ring]
net = "GND"

[[instance]]
name = "x"
primitive = "rppd_array"
params = { w = 2.0, l = 2.0, series = 0 }
pins = { P = "P", N = "N", DL = "GND", DR = "GND", SUB = "GND" }
