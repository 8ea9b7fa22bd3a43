# expect: instance.m.params.unit | 'npn13G2' is not one of sg13_lv_nmos, sg13_lv_pmos, sg13_hv_nmos, sg13_hv_pmos
cell = "mos_unit_npn"
kit = "ihp-sg13g2"
ports = ["D", "G", "S", "GND"]

[ring]
net = "GND"

[[instance]]
name = "m"
primitive = "mos_array"
params = { unit = "npn13G2", w = 2.0, l = 1.0 }
pins = { D = "D", G = "G", S = "S", SUB = "GND" }
