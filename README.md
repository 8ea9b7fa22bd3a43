# JURO

JURO is a layout-primitive library and array compiler for SiGe power-stage cells on IHP SG13G2.
Each cell is written once, as a placement description in `placements/`, and the compiler turns it
into a SPICE netlist, a GDS drawn with KLayout and the kit's SG13_dev PCells, and a LEF abstract.
We use it to build the unit driver core of a D-band power amplifier: a stacked common-emitter /
common-base npn13G2 pair with its base bypass, input network and a trimmed three-HBT bias cell.

## Set-up

    make         # builds every cell into build/spice, build/gds and build/lef
    make test    # unit tests, the ring and latch-up checks, and sign-off of every configuration

Both commands install the package with its test extras (`pip install -e ".[test]"`) into the
Python that runs them (`PYTHON`, default `python3`) when any of juro, klayout, numpy, scikit-rf or
pytest is missing there, and do nothing more when all are present. The machine must provide
Python 3.11, ngspice, the IHP SG13G2 kit under `$PDK_ROOT/ihp-sg13g2`, and the `signoff`
command, which judges every cell against the locked specification in `signoff/*.limits.toml`. A configuration is signed off
only when the last line that `signoff run` prints is `SIGNOFF PASS`. `SIGNOFF OPEN` means that
every failure is still listed in `signoff/pending`, which CI prints after each run.

## Layout

| folder | contents |
|---|---|
| `juro/` | description reader, primitives, netlist, layout and LEF writers, own checks |
| `placements/` | one placement description per cell |
| `benches/` | ngspice decks that signoff runs on the extracted cells |
| `signoff/` | configurations, the locked limits and the pending list |
| `tests/` | pytest; `cases/` holds our own inputs, `fixtures/` copies of files made elsewhere (such as an extracted netlist), `faults/` the planted bugs |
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

A route may pass through `waypoints`, with one bend in each leg, and `layer` may list one metal
for each leg (`["TopMetal1", "Metal3", "TopMetal1"]`), with a via stack where two legs meet. Every
metal from Metal1 to TopMetal1 can be routed, each at no less than its least width (1.64 µm on
TopMetal1).

A net with many pins is easier to draw as a trunk: one horizontal wire at `y` on `layer`, and a
vertical drop on `drop` from each pin, with via stacks at both ends of every drop. A pin may name
the x of its drop after `@`. A `[[pin]]` entry brings a port out to one side of the cell in a
straight wire from an instance's pin, and the port's label sits at the cell's edge. Like a route,
it may pass through `waypoints` with one metal for each leg, and it then runs straight to the side
from the last one.

An instance may also be a cell of its own (`cell = "juro_bias_ref"` in place of `primitive`),
built from the description beside this one. Its ports are reached where its `[[pin]]` entries
bring them to its edge. A port that it has on several pieces of metal and at no edge, such as the
ring's GND, is reached on the piece nearest the route's first or last waypoint, or the trunk's
drop, at the point of that piece's centre line nearest it. juro_bias straps its sub-cells' rings
together this way.

```toml
[[trunk]]
net = "PG"
layer = "Metal3"   # the trunk, horizontal
drop = "Metal2"    # the drops, vertical
y = 18.0
width = 0.4
pins = ["pmir.G", "mpv.G@42.5"]

[[pin]]
port = "VBB"
from = "mps.S"
layer = "Metal3"
side = "right"     # left, right, bottom or top
width = 0.8
```

Routes, trunks and edge pins are drawn by juro/route.py. Each wire is held against the metal of
the placed cells (the PCells' own metal included) and against the wires drawn before it, and the
build stops with the file, the route or trunk and the net it comes within the metal's spacing of
(the wide-metal spacing where either wire is wide and both run side by side for over 1 µm).

A port listed under `reserved` may stay unconnected until a later part of the cell uses it; it
is kept in the netlist's port list and left out of the LEF.

`python3 -m juro build placements/CELL.toml` writes the three views. The build stops with the
file, the key and the reason, and deletes any earlier views of that cell, for:

- broken TOML, an unknown key or an unknown kit;
- a pin on no net, a net with one pin, a route to a missing pin, between two nets or from a pin
  to itself;
- a parameter out of range, a boolean where a count is expected, or a number that is not finite;
- a position, waypoint, width or size beyond 10,000 µm from the origin;
- a placed cell named with a path, or two instances whose devices overlap;
- a route or trunk to a placed cell's port on several pieces of metal with no waypoint or x to
  choose one;
- an rppd array whose dummy segment (DL or DR) no route, trunk or edge pin reaches, because LVS
  drops shorted dummies and would not see it float;
- a tap that no route, trunk or edge pin reaches, a tap on another net than the ring's, and a tap
  over a device;
- a trunk with fewer than two pins, a pin on another net or a drop outside its pin, an edge pin
  from another net's pin, and any wire that shorts or comes too near another net.

## Primitives

| primitive | parameters | pins |
|---|---|---|
| `npn_array` | `emitters` (1 to 10), `devices` (1 to 16), `pitch` | C and B on Metal1, E on Metal2 |
| `mirror_array` | `unit` (npn13G2, sg13_lv_nmos, sg13_lv_pmos, sg13_hv_pmos), `pattern`, `ratio`, `w`, `l`, `pitch`, `strap` | CA, CB ... or DA, DB ... on Metal3, B or G on Metal1, E on Metal2 or S on Metal3, NW on Metal1 |
| `rppd_array` | `w`, `l`, `series`, `parallel`, `taps`, `spacing` | P, N and T1 ... on Metal1, dummies DL and DR on Metal1 |
| `cmim_array` | `w`, `l`, `rows`, `columns` | PLUS on TopMetal1, MINUS on Metal5 |
| `mos_array` | `unit` (sg13_lv_nmos, sg13_lv_pmos, sg13_hv_nmos, sg13_hv_pmos), `w`, `l`, `devices`, `pitch` | D and S on Metal3, G on Metal1, NW on Metal1 |
| `tap` | `length`, `width` | SUB on Metal1 |
| ring | `width`, `clearance` | the ring's net on Metal1 |

Sizes are in um. Every primitive with devices also has the pin SUB, which is reached through the
substrate and must sit on the ring's net. The PMOS units (sg13_lv_pmos and sg13_hv_pmos) sit in an
n-well with an n+ tie above their gate rail, which is the pin NW; only the hv units are covered by
ThickGateOx. A mirror pattern is a row of letters with a common centroid (ABBA, BBABB, ABCCBA), and
the ratio must match its letter counts. Each pattern gets a shorted dummy unit at both ends. The
mirror's Metal3 straps are 0.4 µm wide with 0.4 µm between them, and `strap` widens them for a row
that carries a large current. The spacing stays 0.4 µm, and the straps then reach further from the
row. The mirror array places one row, so two-row patterns such as ABAB BABA are refused for now.
The diode connection of a mirror is left to the cell that uses it. rppd dummies are routed to the ring with
`to = "ring"`. A `tap` is a straight ptap strip along x (turn it with `orientation` for an upright one) that
ties the substrate inside a cell where the ring is too far away. Its pin SUB is on Metal1 and
must sit on the ring's net, and it is wired like any other pin.

The compiler states a value for each array: the emitter count, the mirror ratio, the resistance
from the process specification's sheet resistance (260 ohm/sq), line width delta (6 nm) and
metal-to-body resistance (35 ohm um), and the capacitance from its MIM area (1.5 fF/um2) and
perimeter (40 aF/um) figures. The values bench measures every array cell against that value.

`make check-rings` confirms that every cell with a ring has one closed ptap loop around all of
its devices, with a contact within 1 µm of every point of the loop (doc/primitives.rst gives the
reason). `make check-latchup` confirms that in every cell each point of N+ Activ outside
NWell lies within 20 µm of a substrate tie (LU.b), and each point of P+ Activ in NWell within
20 µm of an NWell tie (LU.a). The kit's deck passes a whole Activ shape once any part of it is
near a tie, so it does not see the far end of a long device.

## Cells and benches

| configuration | cells | benches |
|---|---|---|
| `signoff/primitives.toml` | juro_npn_x4, juro_npn_x10, juro_mirror_npn_1x4, juro_mirror_hvp_1x1x1, juro_rppd_200, juro_rppd_300, juro_rppd_1k, juro_rppd_ladder, juro_cmim_100f, juro_cmim_200f, and the bias cell's laid-out sub-cells juro_bias_ref, juro_bias_dac and juro_bias_loop (DRC, LVS and extraction with wire resistance) | `benches/values.sp` |
| `signoff/bias.toml` | juro_bias, assembled from the three sub-cells (DRC, LVS and extraction with wire resistance; signoff runs the benches on the extracted netlist) | `benches/bias/dc.sp`, `hold.sp`, `startup.sp`, `trim.sp`, the command bench `python3 -m juro.post.mirror`, and the study benches `span.sp`, `vbb.sp` and `ceiling.sp`, which are run on the schematic (`--schematic`) |

The bias benches drive the stacked core pair (Q1 and Q2 with RBB, Q2's collector on the supply
through the bench's bias tee), so Q2's base current reaches VBB in every run. Every bench of the
cell includes the pair from `benches/bias/core_pair.inc` and the trim search from
`benches/bias/trim_search.inc`, which sweeps TRIM[6:0] over all 128 codes at 27 °C, prints Q1's
current at every code and keeps the code nearest the 17 mA target before the bench runs at the
corner's temperature. The post scripts turn what the decks print into figures:

| script | figures |
|---|---|
| `juro.post.values` | the array cells' values against their stated values |
| `juro.post.dc` | device stress (vcb_max_v, vce_max_v, lv_max_v) and overhead_pct |
| `juro.post.trim` | range about code 64, largest step, monotonicity, the largest current of any code (ic_max_ma), the top code's current at 27 °C (ic_ceiling_ma) and the largest current over the codes that a successive-approximation search tries (ic_search_max_ma) |
| `juro.post.hold` | the error against the target over temperature (ic_error_pct), the drift, how far inside the DAC's range the target lies in steps (range_margin_steps), ic_search_max_ma and the trimmed code's largest current over temperature (ic_peak_ma) |
| `juro.post.mirror` | the ratio errors of the cell's three hv PMOS mirrors, whose units it finds by their gate and drain nets in the schematic or in the flat extracted netlist; it runs its own deck |

`juro.rf` computes K, mu, Gmax and isolation from an ngspice S-parameter file
(`python3 -m juro.rf FILE.raw`). Besides the specification's rows, signoff/bias.toml holds rows of
our own: the trimmed current and the target's margin inside the DAC's range in 30 mismatch
samples at slow, 2.97 V and at fast, 3.63 V, NPN13G2_ICMAX at the trimmed code and at the search's
trial codes, and the ceiling of the reference path at slow, 2.97 V.

benches/core holds the RF study of the unit core on the schematic: `sp.sp` with an ideal bias
and `study.py` to run it over stabilising networks, corners and supplies, and `sp_bias.sp` with
`bias_study.py`, which feed the core from juro_bias trimmed to each candidate current. The
design notes are doc/primitives.rst, doc/bias.rst and doc/design_review.rst.
