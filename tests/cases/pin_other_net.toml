# expect: pin.C | left.B is on net B, not C
cell = "pin_other_net"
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
port = "C"
from = "left.B"
layer = "Metal2"
side = "left"
width = 0.4
