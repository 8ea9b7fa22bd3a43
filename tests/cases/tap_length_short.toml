# expect: instance.t.params.length | 0.995 um is below the kit's minimum 1.0 um
cell = "tap_length_short"
kit = "ihp-sg13g2"
ports = ["GND"]

[ring]
net = "GND"

[[instance]]
name = "t"
primitive = "tap"
params = { length = 0.995 }
pins = { SUB = "GND" }
