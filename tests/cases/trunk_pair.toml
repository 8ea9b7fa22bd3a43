# expect: ok
cell = "trunk_pair"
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


[[trunk]]
net = "B"
layer = "Metal3"
drop = "Metal2"
y = -4.0
width = 0.4
pins = ["left.B", "right.B"]

[[trunk]]
net = "C"
layer = "Metal3"
drop = "Metal2"
y = 4.5
width = 0.4
pins = ["left.C@0.5", "right.C"]

[[pin]]
port = "B"
from = "left.B"
layer = "Metal3"
side = "left"
width = 0.4
