# expect: instance.x.params.w | 0.155 um is under 0.3 um and no multiple of 10 nm
cell = "mirror_width_off_grid"
kit = "ihp-sg13g2"
ports = ["DA", "DB", "G", "GND"]

[ring]
net = "GND"

[[instance]]
name = "x"
primitive = "mirror_array"
params = { unit = "sg13_lv_nmos", pattern = "ABBA", ratio = "1:1", w = 0.155, l = 0.13 }
pins = { DA = "DA", DB = "DB", G = "G", S = "GND", SUB = "GND" }
