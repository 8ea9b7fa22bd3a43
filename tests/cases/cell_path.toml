# expect: instance.x.cell | '../x' is not a cell name
cell = "cell_path"
kit = "ihp-sg13g2"
ports = ["C", "B", "E", "GND"]

[[instance]]
name = "x"
cell = "../x"
pins = { C = "C", B = "B", E = "E", GND = "GND" }
