# expect: instance.x.params.l | 2.0021 um is off the 5 nm grid
cell = "rppd_length_off_grid"
kit = "ihp-sg13g2"
ports = ["P", "N", "GND"]

[ring]
net = "GND"

[[instance]]
name = "x"
primitive = "rppd_array"
params = { w = 2.0, l = 2.0021 }
pins = { P = "P", N = "N", DL = "GND", DR = "GND", SUB = "GND" }
