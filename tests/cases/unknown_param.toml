# expect: instance.q.params | unexpected keyword argument 'fingers'
cell = "unknown_param"
kit = "ihp-sg13g2"
ports = ["C", "B", "E", "GND"]

[ring]
net = "GND"

[[instance]]
name = "q"
primitive = "npn_array"
params = { emitters = 4, fingers = 2 }
pins = { C = "C", B = "B", E = "E", SUB = "GND" }
