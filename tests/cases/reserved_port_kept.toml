# expect: ok
cell = "reserved_port_kept"
kit = "ihp-sg13g2"
ports = ["C", "B", "E", "GND", "SPARE"]
reserved = ["SPARE"]

[ring]
net = "GND"

[[instance]]
name = "q"
primitive = "npn_array"
params = { emitters = 4 }
pins = { C = "C", B = "B", E = "E", SUB = "GND" }
