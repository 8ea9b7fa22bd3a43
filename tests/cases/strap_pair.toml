# expect: ok
cell = "strap_pair"
kit = "ihp-sg13g2"
ports = ["C", "B", "E", "GND"]

[[instance]]
name = "left"
cell = "strap_child"
pins = { C = "C", B = "B", E = "E", GND = "GND" }

[[instance]]
name = "right"
cell = "strap_child"
at = [14, 0]
pins = { C = "C", B = "B", E = "E", GND = "GND" }

# the rings face each other across the gap
[[route]]
from = "left.GND"
to = "right.GND"
layer = ["Metal1", "Metal1"]
width = 1.0
waypoints = [[12, 5]]
