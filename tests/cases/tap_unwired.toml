# expect: instance.t.pins.SUB | the tap is wired to nothing
cell = "tap_unwired"
kit = "ihp-sg13g2"
ports = ["C", "B", "E", "GND"]

[ring]
net = "GND"

[[instance]]
name = "q"
primitive = "npn_array"
params = { emitters = 1 }
pins = { C = "C", B = "B", E = "E", SUB = "GND" }

[[instance]]
name = "t"
primitive = "tap"
params = { length = 4.0 }
at = [8, 0]
orientation = "R90"
pins = { SUB = "GND" }
