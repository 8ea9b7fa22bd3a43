# expect: pin | port B is brought to the edge twice
cell = "pin_twice"
kit = "ihp-sg13g2"
ports = ["C", "B", "E", "GND"]

[ring]
net = "GND"

[[instance]]
name = "left"
primitive = "npn_array"
params = { emitters = 1 }
pins = { C = "C", B = "B", E = "E", SUB = "GND" }

[[instance]]
name = "right"
primitive = "npn_array"
params = { emitters = 1 }
at = [10, 0]
orientation = "MY"
pins = { C = "C", B = "B", E = "E", SUB = "GND" }


[[pin]]
port = "B"
from = "left.B"
layer = "Metal2"
side = "left"
width = 0.4

[[pin]]
port = "B"
from = "right.B"
layer = "Metal2"
side = "right"
width = 0.4
