# JURO

JURO is a layout-primitive library and array compiler for SiGe power-stage cells on IHP SG13G2.
Each cell is written once, as a placement description in `placements/`, and the compiler turns it
into a SPICE netlist, a GDS drawn with KLayout and the kit's SG13_dev PCells, and a LEF abstract.
We use it to build the unit driver core of a D-band power amplifier: a stacked common-emitter /
common-base npn13G2 pair with its base bypass, input network and a trimmed three-HBT bias cell.

## Set-up

    make         # builds every cell into build/spice, build/gds and build/lef
    make test    # unit tests, the ring check and sign-off of every configuration

The project needs Python 3.11 with the package installed (`pip install -e ".[test]"`), ngspice,
the IHP SG13G2 kit under `$PDK_ROOT/ihp-sg13g2`, and the `signoff` command, which judges every
cell against the locked specification in `signoff/*.limits.toml`. A configuration is signed off
only when the last line that `signoff run` prints is `SIGNOFF PASS`. `SIGNOFF OPEN` means that
every failure is still listed in `signoff/pending`, which CI prints after each run.

## Layout

| folder | contents |
|---|---|
| `juro/` | description reader, primitives, netlist, layout and LEF writers, own checks |
| `placements/` | one placement description per cell |
| `benches/` | ngspice decks that signoff runs on the extracted cells |
| `signoff/` | configurations, the locked limits and the pending list |
| `tests/` | pytest; `cases/` holds our own inputs, `faults/` the planted bugs |
| `doc/` | design notes and the design review |

## Placement descriptions

A description names the cell, its kit and ports, the instances it places with their parameters,
position, orientation and pin nets, an optional substrate ring, and the routes between pins.

```toml
cell = "juro_npn_x10"
kit = "ihp-sg13g2"
ports = ["C", "B", "E", "GND"]

[ring]
net = "GND"        # the one substrate net
width = 0.6
clearance = 1.0

[[instance]]
name = "q"
primitive = "npn_array"
params = { emitters = 10 }
pins = { C = "C", B = "B", E = "E", SUB = "GND" }

[[route]]          # straight or with one bend, via stacks at both ends
from = "q.E"
to = "other.E"
layer = "Metal3"
width = 0.5
```

`python3 -m juro build placements/CELL.toml` writes the three views. A description with an
unknown key, a pin on no net, a net with one pin, a route to a missing pin or between two nets, a
parameter out of range, broken TOML or an unknown kit stops the build with the file, the key and
the reason, and any earlier views of that cell are deleted.

## Primitives

| primitive | parameters | pins |
|---|---|---|
| `npn_array` | `emitters` (1 to 10), `devices` (1 to 16), `pitch` in um | C, B, E on Metal1 and Metal2, SUB through the substrate |
| ring | `width`, `clearance` in um | the ring's net on Metal1 |

`make check-rings` confirms that every cell with a ring has one closed ptap loop around all of
its devices.
