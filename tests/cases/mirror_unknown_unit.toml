# expect: instance.x.params.unit | 'pnp' is not one of
cell = "mirror_unknown_unit"
kit = "ihp-sg13g2"
ports = ["CA", "CB", "B", "E", "GND"]

[ring]
net = "GND"

[[instance]]
name = "x"
primitive = "mirror_array"
params = { unit = "pnp", pattern = "ABBA", ratio = "1:1" }
pins = { CA = "CA", CB = "CB", B = "B", E = "E", SUB = "GND" }
