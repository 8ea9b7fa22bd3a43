# expect: reserved | port E is reserved but connects to an instance
cell = "reserved_but_used"
kit = "ihp-sg13g2"
ports = ["C", "B", "E", "GND"]
reserved = ["E"]

[ring]
net = "GND"

[[instance]]
name = "q"
primitive = "npn_array"
params = { emitters = 4 }
pins = { C = "C", B = "B", E = "E", SUB = "GND" }
