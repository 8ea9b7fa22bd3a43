# expect: instance | net EMIT has one pin
cell = "net_one_pin"
kit = "ihp-sg13g2"
ports = ["C", "B", "GND"]

[ring]
net = "GND"

[[instance]]
name = "q"
primitive = "npn_array"
params = { emitters = 4 }
pins = { C = "C", B = "B", E = "EMIT", SUB = "GND" }
