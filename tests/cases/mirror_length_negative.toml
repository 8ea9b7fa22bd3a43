# expect: instance.x.params.l | -1 um is below the kit's minimum 0.13 um
cell = "mirror_length_negative"
kit = "ihp-sg13g2"
ports = ["DA", "DB", "G", "GND"]

[ring]
net = "GND"

[[instance]]
name = "x"
primitive = "mirror_array"
params = { unit = "sg13_lv_nmos", pattern = "ABBA", ratio = "1:1", w = 1.0, l = -1 }
pins = { DA = "DA", DB = "DB", G = "G", S = "GND", SUB = "GND" }
