# expect: instance.x.params.pattern | the centroid of B (2, 0) is not that of A (0.5, 0)
cell = "mirror_unbalanced"
kit = "ihp-sg13g2"
ports = ["CA", "CB", "B", "E", "GND"]

[ring]
net = "GND"

[[instance]]
name = "x"
primitive = "mirror_array"
params = { pattern = "AAB", ratio = "2:1" }
pins = { CA = "CA", CB = "CB", B = "B", E = "E", SUB = "GND" }
