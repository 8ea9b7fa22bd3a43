# expect: instance.t | overlap those of instance q
cell = "tap_over_device"
kit = "ihp-sg13g2"
ports = ["C", "B", "E", "GND"]

[ring]
net = "GND"

[[instance]]
name = "q"
primitive = "npn_array"
params = { emitters = 1 }
pins = { C = "C", B = "B", E = "E", SUB = "GND" }

[[instance]]
name = "t"
primitive = "tap"
params = { length = 4.0 }
at = [0, 0]
orientation = "R90"
pins = { SUB = "GND" }
