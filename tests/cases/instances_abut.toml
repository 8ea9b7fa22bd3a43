# expect: ok
cell = "instances_abut"
kit = "ihp-sg13g2"
ports = ["C", "B", "E", "GND"]

[ring]
net = "GND"

[[instance]]
name = "left"
primitive = "npn_array"
params = { emitters = 1 }
pins = { C = "C", B = "B", E = "E", SUB = "GND" }

[[instance]]
name = "right"
primitive = "npn_array"
params = { emitters = 1 }
at = [6.7, 0]
pins = { C = "C", B = "B", E = "E", SUB = "GND" }

