# expect: instance.q.params.pitch | 10001 is beyond the layout's reach
cell = "pitch_beyond_reach"
kit = "ihp-sg13g2"
ports = ["C", "B", "E", "GND"]

[ring]
net = "GND"

[[instance]]
name = "q"
primitive = "npn_array"
params = { emitters = 4, devices = 2, pitch = 10001 }
at = [0, 0]
pins = { C = "C", B = "B", E = "E", SUB = "GND" }

