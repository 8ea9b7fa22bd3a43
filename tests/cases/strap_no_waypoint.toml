# expect: route[0] | a waypoint, or a trunk's x, must say which one is reached
cell = "strap_no_waypoint"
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

# two rings, each of several pieces, and nothing to choose between them
[[route]]
from = "left.GND"
to = "right.GND"
layer = "Metal1"
width = 1.0
