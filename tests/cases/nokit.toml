# expect: kit | unknown kit 'nokit'
cell = "nokit"
kit = "nokit"
ports = ["C", "B", "E", "GND"]

[ring]
net = "GND"

[[instance]]
name = "q"
primitive = "npn_array"
params = { emitters = 4 }
pins = { C = "C", B = "B", E = "E", SUB = "GND" }
