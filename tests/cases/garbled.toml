# expect:  | not valid TOML
cell = "garbled"
kit = "ihp-sg13g2
ports = ["C",
