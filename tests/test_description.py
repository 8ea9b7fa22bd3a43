import pytest

from juro.cli import main
from conftest import CASES

BAD = sorted(path for path in CASES.glob("*.toml") if "# expect: ok" not in path.read_text())
GOOD = sorted(path for path in CASES.glob("*.toml") if "# expect: ok" in path.read_text())


def expected(path):
    line = path.read_text().splitlines()[0]
    assert line.startswith("# expect:"), f"{path.name} states no expected error"
    key, reason = (part.strip() for part in line[len("# expect:"):].split("|"))
    return key, reason


@pytest.mark.parametrize("path", BAD, ids=[path.stem for path in BAD])
def test_bad_description_stops_the_build(path, tmp_path, capsys):
    stale = tmp_path / "spice" / f"{path.stem}.spice"
    stale.parent.mkdir()
    stale.write_text("* stale view of an earlier build\n")

    assert main(["build", str(path), "--out", str(tmp_path)]) == 1

    key, reason = expected(path)
    message = capsys.readouterr().err
    assert f"{path}: {key}: " in message or (not key and f"{path}: " in message)
    assert reason in message
    assert "Traceback" not in message
    assert not any(tmp_path.rglob(f"{path.stem}.*")), "a view was left for a cell that failed"


@pytest.mark.parametrize("path", GOOD, ids=[path.stem for path in GOOD])
def test_good_description_builds(path, tmp_path):
    assert main(["build", str(path), "--out", str(tmp_path)]) == 0
    assert {view.suffix for view in tmp_path.rglob(f"{path.stem}.*")} == {".spice", ".gds", ".lef"}


def test_every_case_states_what_it_expects():
    for path in CASES.glob("*.toml"):
        assert path.read_text().startswith("# expect:"), path.name


def test_routed_pair_draws_route_and_via_stacks(tmp_path):
    import klayout.db as db

    assert main(["build", str(CASES / "routed_pair.toml"), "--out", str(tmp_path)]) == 0
    layout = db.Layout()
    layout.read(str(tmp_path / "gds" / "routed_pair.gds"))
    top = layout.cell("routed_pair")
    metal3 = db.Region(top.begin_shapes_rec(layout.layer(30, 0))).merged()
    via2 = db.Region(top.begin_shapes_rec(layout.layer(29, 0)))
    assert metal3.count() == 1, "the route is one piece of Metal3"
    assert metal3.bbox().width() > 10000
    assert via2.count() == 2, "one Via2 at each end"
    netlist = (tmp_path / "spice" / "routed_pair.spice").read_text()
    assert "Xleft C B E GND juro_npn_e1_n1" in netlist
    assert "Xright C B E GND juro_npn_e1_n1" in netlist


def test_reserved_port_stays_in_the_netlist_and_out_of_the_lef(tmp_path):
    assert main(["build", str(CASES / "reserved_port_kept.toml"), "--out", str(tmp_path)]) == 0
    netlist = (tmp_path / "spice" / "reserved_port_kept.spice").read_text()
    assert ".subckt reserved_port_kept C B E GND SPARE" in netlist
    assert "PIN SPARE" not in (tmp_path / "lef" / "reserved_port_kept.lef").read_text()


def test_via_pads_on_thin_pins_meet_each_metal_area(tmp_path):
    import klayout.db as db

    assert main(["build", str(CASES / "trunk_pair.toml"), "--out", str(tmp_path)]) == 0
    layout = db.Layout()
    layout.read(str(tmp_path / "gds" / "trunk_pair.gds"))
    top = layout.cell("trunk_pair")
    for number, least in ((10, 0.144), (30, 0.144)):
        region = db.Region(top.shapes(layout.layer(number, 0))).merged()
        assert min(polygon.area() for polygon in region.each()) * 1e-6 >= least


def test_strap_reaches_the_ring_side_nearest_its_waypoint(tmp_path):
    import klayout.db as db

    assert main(["build", str(CASES / "strap_pair.toml"), "--out", str(tmp_path)]) == 0
    layout = db.Layout()
    layout.read(str(tmp_path / "gds" / "strap_pair.gds"))
    strap = db.Region(layout.cell("strap_pair").shapes(layout.layer(8, 0))).merged()
    assert strap.count() == 1
    box = strap.bbox().to_dtype(layout.dbu)

    # from the left cell's right ring side to the right cell's left ring side, on their centre lines
    assert (box.left, box.right) == pytest.approx((9.96 - 0.33, 14 + 0.33))
    assert (box.bottom, box.top) == pytest.approx((4.5, 5.5))


@pytest.mark.parametrize("toward, side", [((-3, 5), "left"), ((12, 5), "right")])
def test_placed_cell_port_is_reached_at_its_nearest_piece(toward, side):
    from juro import description as desc
    from juro.compiler import _route_end, compile_description

    description = desc.read(CASES / "strap_pair.toml")
    placed = {placement.name: placement for placement in compile_description(description).placements}
    outline = placed["left"].cell.extent().transformed(placed["left"].trans)
    shift = outline.left  # the compiled cell starts at the origin

    net, pin = _route_end(description, placed, "route[0]", "left.GND", (toward[0] + shift, toward[1]))
    ring_x = outline.left + 0.33 if side == "left" else outline.right - 0.33
    assert net == "GND"
    assert pin.box.center().x == pytest.approx(ring_x)
    assert pin.box.center().y == pytest.approx(5)


def test_edge_pin_leaves_from_its_last_waypoint_on_its_last_metal():
    import klayout.db as db

    from juro import description as desc
    from juro.compiler import compile_description

    cell = compile_description(desc.read(CASES / "pin_through_waypoint.toml"))
    origin = next(placement for placement in cell.placements if placement.name == "left").trans.disp
    waypoint = origin + db.DVector(-2.0, -2.5)  # the compiled cell starts at the origin
    pin = next(pin for pin in cell.pins if pin.net == "B" and pin.edge)
    assert pin.layer == "Metal2"
    assert pin.box.center().x == pytest.approx(cell.boundary.left)
    assert pin.box.center().y == pytest.approx(waypoint.y)
    vias = [shape.box for shape in cell.shapes if shape.layer == "Via2"]
    assert any(box.contains(waypoint) for box in vias), "Metal3 changes to Metal2 at the waypoint"
