# expect: instance.c.params.l | nan is not a finite number
cell = "cmim_length_nan"
kit = "ihp-sg13g2"
ports = ["PLUS", "MINUS"]

[[instance]]
name = "c"
primitive = "cmim_array"
params = { w = 8.11, l = nan }
pins = { PLUS = "PLUS", MINUS = "MINUS" }
