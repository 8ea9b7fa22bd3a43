# expect: instance.q.params.emitters | 11 is out of range 1 to 10
cell = "emitters_over"
kit = "ihp-sg13g2"
ports = ["C", "B", "E", "GND"]

[ring]
net = "GND"

[[instance]]
name = "q"
primitive = "npn_array"
params = { emitters = 11 }
pins = { C = "C", B = "B", E = "E", SUB = "GND" }
