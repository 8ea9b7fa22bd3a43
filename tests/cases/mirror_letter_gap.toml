# expect: instance.x.params.pattern | letters must run from A without a gap, not AC
cell = "mirror_letter_gap"
kit = "ihp-sg13g2"
ports = ["CA", "CB", "B", "E", "GND"]

[ring]
net = "GND"

[[instance]]
name = "x"
primitive = "mirror_array"
params = { pattern = "ACCA", ratio = "1:1" }
pins = { CA = "CA", CB = "CB", B = "B", E = "E", SUB = "GND" }
