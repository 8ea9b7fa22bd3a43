# expect: instance.q.pins | pin B is on no net
cell = "pin_on_no_net"
kit = "ihp-sg13g2"
ports = ["C", "B", "E", "GND"]

[ring]
net = "GND"

[[instance]]
name = "q"
primitive = "npn_array"
params = { emitters = 4 }
pins = { C = "C", E = "E", SUB = "GND" }
