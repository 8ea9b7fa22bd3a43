# expect: ring.width | nan must be a positive number in um
cell = "ring_width_nan"
kit = "ihp-sg13g2"
ports = ["C", "B", "E", "GND"]

[ring]
net = "GND"
width = nan

[[instance]]
name = "q"
primitive = "npn_array"
params = { emitters = 4 }
at = [0, 0]
pins = { C = "C", B = "B", E = "E", SUB = "GND" }

