# expect: instance.q.primitive | unknown primitive 'pnp_array'
cell = "unknown_primitive"
kit = "ihp-sg13g2"
ports = ["C", "B", "E", "GND"]

[ring]
net = "GND"

[[instance]]
name = "q"
primitive = "pnp_array"
params = { emitters = 4 }
pins = { C = "C", B = "B", E = "E", SUB = "GND" }
