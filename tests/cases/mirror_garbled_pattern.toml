# expect: instance.x.params.pattern | row 'AB-BA' holds other than capital letters
cell = "mirror_garbled_pattern"
kit = "ihp-sg13g2"
ports = ["CA", "CB", "B", "E", "GND"]

[ring]
net = "GND"

[[instance]]
name = "x"
primitive = "mirror_array"
params = { pattern = "AB-BA", ratio = "1:1" }
pins = { CA = "CA", CB = "CB", B = "B", E = "E", SUB = "GND" }
