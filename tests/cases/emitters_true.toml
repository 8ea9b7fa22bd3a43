# expect: instance.q.params.emitters | True is out of range 1 to 10
cell = "emitters_true"
kit = "ihp-sg13g2"
ports = ["C", "B", "E", "GND"]

[ring]
net = "GND"

[[instance]]
name = "q"
primitive = "npn_array"
params = { emitters = true }
at = [0, 0]
pins = { C = "C", B = "B", E = "E", SUB = "GND" }

