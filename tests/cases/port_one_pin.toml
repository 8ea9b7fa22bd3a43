# expect: ports | net X has one pin
cell = "port_one_pin"
kit = "ihp-sg13g2"
ports = ["C", "B", "E", "GND", "X"]

[ring]
net = "GND"

[[instance]]
name = "q"
primitive = "npn_array"
params = { emitters = 4 }
pins = { C = "C", B = "B", E = "E", SUB = "GND" }
