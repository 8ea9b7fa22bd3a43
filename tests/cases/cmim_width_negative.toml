# expect: instance.x.params.w | -3 um is below the kit's minimum 1.14 um
cell = "cmim_width_negative"
kit = "ihp-sg13g2"
ports = ["PLUS", "MINUS", "GND"]

[ring]
net = "GND"

[[instance]]
name = "x"
primitive = "cmim_array"
params = { w = -3, l = 8.0 }
pins = { PLUS = "PLUS", MINUS = "MINUS" }
