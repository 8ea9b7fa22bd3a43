# expect: instance.q.params.pitch | nan is not a finite number
cell = "pitch_nan"
kit = "ihp-sg13g2"
ports = ["C", "B", "E", "GND"]

[ring]
net = "GND"

[[instance]]
name = "q"
primitive = "npn_array"
params = { emitters = 4, devices = 2, pitch = nan }
at = [0, 0]
pins = { C = "C", B = "B", E = "E", SUB = "GND" }

