# expect: instance.x.params.ratio | 'one to four' is not written as 1:4 or 1:1:1
cell = "mirror_ratio_garbled"
kit = "ihp-sg13g2"
ports = ["CA", "CB", "B", "E", "GND"]

[ring]
net = "GND"

[[instance]]
name = "x"
primitive = "mirror_array"
params = { pattern = "BBABB", ratio = "one to four" }
pins = { CA = "CA", CB = "CB", B = "B", E = "E", SUB = "GND" }
