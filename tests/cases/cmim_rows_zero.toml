# expect: instance.x.params.rows | 0 is out of range 1 to 16
cell = "cmim_rows_zero"
kit = "ihp-sg13g2"
ports = ["PLUS", "MINUS", "GND"]

[ring]
net = "GND"

[[instance]]
name = "x"
primitive = "cmim_array"
params = { w = 8.0, l = 8.0, rows = 0 }
pins = { PLUS = "PLUS", MINUS = "MINUS" }
