# expect: instance.t.params.length | 4.002 um is off the 5 nm grid
cell = "tap_length_off_grid"
kit = "ihp-sg13g2"
ports = ["GND"]

[ring]
net = "GND"

[[instance]]
name = "t"
primitive = "tap"
params = { length = 4.002 }
pins = { SUB = "GND" }
