# expect: instance.x.params.ratio | 1:2 differs from the pattern's unit counts 1:4
cell = "mirror_ratio_differs"
kit = "ihp-sg13g2"
ports = ["CA", "CB", "B", "E", "GND"]

[ring]
net = "GND"

[[instance]]
name = "x"
primitive = "mirror_array"
params = { pattern = "BBABB", ratio = "1:2" }
pins = { CA = "CA", CB = "CB", B = "B", E = "E", SUB = "GND" }
