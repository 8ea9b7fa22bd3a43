# expect: instance.x.params.pattern | the mirror array places one row
cell = "mirror_two_rows"
kit = "ihp-sg13g2"
ports = ["CA", "CB", "B", "E", "GND"]

[ring]
net = "GND"

[[instance]]
name = "x"
primitive = "mirror_array"
params = { pattern = "ABAB BABA", ratio = "1:1" }
pins = { CA = "CA", CB = "CB", B = "B", E = "E", SUB = "GND" }
