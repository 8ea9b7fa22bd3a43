# expect: instance.q.at | nan is not a finite number
cell = "at_nan"
kit = "ihp-sg13g2"
ports = ["C", "B", "E", "GND"]

[ring]
net = "GND"

[[instance]]
name = "q"
primitive = "npn_array"
params = { emitters = 4 }
at = [nan, 0]
pins = { C = "C", B = "B", E = "E", SUB = "GND" }

