# expect: ring.net | not on the ring's net GND
cell = "substrate_off_ring"
kit = "ihp-sg13g2"
ports = ["C", "B", "E", "GND"]

[ring]
net = "GND"

[[instance]]
name = "q"
primitive = "npn_array"
params = { emitters = 4 }
pins = { C = "C", B = "B", E = "E", SUB = "E" }
