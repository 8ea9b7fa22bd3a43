# expect: instance.m.params.devices | 0 is out of range 1 to 32
cell = "mos_devices_zero"
kit = "ihp-sg13g2"
ports = ["D", "G", "S", "GND"]

[ring]
net = "GND"

[[instance]]
name = "m"
primitive = "mos_array"
params = { unit = "sg13_hv_nmos", w = 2.0, l = 1.0, devices = 0 }
pins = { D = "D", G = "G", S = "S", SUB = "GND" }
