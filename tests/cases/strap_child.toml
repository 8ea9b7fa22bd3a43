# expect: ok
cell = "strap_child"
kit = "ihp-sg13g2"
ports = ["C", "B", "E", "GND"]

[ring]
net = "GND"

[[instance]]
name = "q"
primitive = "npn_array"
params = { emitters = 1 }
pins = { C = "C", B = "B", E = "E", SUB = "GND" }
