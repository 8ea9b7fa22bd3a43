# expect: reserved | TRIM is not a port
cell = "reserved_not_a_port"
kit = "ihp-sg13g2"
ports = ["C", "B", "E", "GND"]
reserved = ["TRIM"]

[ring]
net = "GND"

[[instance]]
name = "q"
primitive = "npn_array"
params = { emitters = 4 }
pins = { C = "C", B = "B", E = "E", SUB = "GND" }
