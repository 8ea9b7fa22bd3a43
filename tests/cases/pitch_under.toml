# expect: instance.q.params.pitch | below the device width
cell = "pitch_under"
kit = "ihp-sg13g2"
ports = ["C", "B", "E", "GND"]

[ring]
net = "GND"

[[instance]]
name = "q"
primitive = "npn_array"
params = { emitters = 4, devices = 2, pitch = 12.2 }
pins = { C = "C", B = "B", E = "E", SUB = "GND" }
