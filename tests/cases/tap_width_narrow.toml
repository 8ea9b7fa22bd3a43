# expect: instance.t.params.width | 0.295 um is below the kit's minimum 0.3 um
cell = "tap_width_narrow"
kit = "ihp-sg13g2"
ports = ["GND"]

[ring]
net = "GND"

[[instance]]
name = "t"
primitive = "tap"
params = { length = 4.0, width = 0.295 }
pins = { SUB = "GND" }
