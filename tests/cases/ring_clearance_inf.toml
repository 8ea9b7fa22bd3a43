# expect: ring.clearance | inf is not a finite number
cell = "ring_clearance_inf"
kit = "ihp-sg13g2"
ports = ["C", "B", "E", "GND"]

[ring]
net = "GND"
clearance = inf

[[instance]]
name = "q"
primitive = "npn_array"
params = { emitters = 4 }
at = [0, 0]
pins = { C = "C", B = "B", E = "E", SUB = "GND" }

