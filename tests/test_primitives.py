import pytest

from juro.cell import ParameterError
from juro.primitives.cmim_array import cmim_array
from juro.primitives.mirror_array import mirror_array
from juro.primitives.pattern import parse_pattern
from juro.primitives.rppd_array import rppd_array, segment_ohm


@pytest.mark.parametrize(
    "pattern, ratio",
    [("ABBA", "1:1"), ("BBABB", "1:4"), ("ABCCBA", "1:1:1"), ("ABAB BABA", "1:1"), ("AB BA", "2:2")],
)
def test_balanced_patterns_pass(pattern, ratio):
    assert parse_pattern(pattern, ratio) == pattern.split()


@pytest.mark.parametrize("pattern", ["AB AB", "ABAB", "AAB", "ABBA BAAB BBAA"])
def test_unbalanced_patterns_fail(pattern):
    counts = [pattern.count("A"), pattern.count("B")]
    with pytest.raises(ParameterError, match="centroid|differ"):
        parse_pattern(pattern, f"{counts[0]}:{counts[1]}")


def test_rows_of_unequal_length_fail():
    with pytest.raises(ParameterError, match="rows differ in length"):
        parse_pattern("ABBA BA", "1:1")


def test_single_letter_fails():
    with pytest.raises(ParameterError, match="two letters"):
        parse_pattern("AAAA", "1")


def test_ladder_joins_ends_alternately_and_taps_every_junction():
    cell = rppd_array(w=2.0, l=3.59, series=4, taps=True)
    segments = [device for device in cell.devices if not device.name.startswith("rd")]
    assert [device.nets[:2] for device in segments] == [("P", "T1"), ("T2", "T1"), ("T2", "T3"), ("N", "T3")]
    assert cell.ports == ["P", "N", "T1", "T2", "T3", "DL", "DR", "SUB"]
    assert cell.values["resistance_ohm"] == pytest.approx(4 * segment_ohm(2.0, 3.59))
    dummies = [device for device in cell.devices if device.name.startswith("rd")]
    assert [device.nets for device in dummies] == [("DL", "DL", "SUB"), ("DR", "DR", "SUB")]


def test_parallel_segments_divide_the_value():
    cell = rppd_array(w=2.0, l=4.0, series=1, parallel=2)
    assert cell.values["resistance_ohm"] == pytest.approx(segment_ohm(2.0, 4.0) / 2)
    assert sum(1 for device in cell.devices if device.nets[:2] == ("P", "N")) == 2


def test_mirror_dummies_are_shorted_to_the_common_terminal():
    cell = mirror_array(unit="sg13_hv_pmos", pattern="ABCCBA", ratio="1:1:1", w=2.0, l=2.0)
    dummies = [device for device in cell.devices if device.name.startswith("md")]
    assert len(dummies) == 2
    assert all(device.nets == ("S", "S", "S", "NW") for device in dummies)
    letters = [device.nets[0] for device in cell.devices if not device.name.startswith("md")]
    assert letters == ["DA", "DB", "DC", "DC", "DB", "DA"]


def test_cmim_array_value_counts_every_unit():
    cell = cmim_array(w=8.11, l=8.11, rows=2, columns=3)
    assert len(cell.devices) == 6
    assert cell.values["capacitance_f"] == pytest.approx(6 * (1.5e-15 * 8.11 ** 2 + 40e-18 * 4 * 8.11))


def test_one_unit_gate_rail_meets_metal1_area():
    from juro.primitives.mirror_array import mos_array

    for unit, w, l in (("sg13_lv_nmos", 0.5, 0.13), ("sg13_hv_nmos", 1.0, 1.0)):
        rail = next(pin.box for pin in mos_array(unit=unit, w=w, l=l, devices=1).pins if pin.net == "G")
        assert rail.area() >= 0.09


@pytest.mark.parametrize("unit, pcell, thick", [("sg13_lv_pmos", "pmos", False), ("sg13_hv_pmos", "pmosHV", True)])
def test_pmos_units_sit_in_a_tied_well_and_only_hv_ones_get_thick_oxide(unit, pcell, thick):
    import klayout.db as db

    from juro.layout import build_layout
    from juro.primitives.mirror_array import mos_array

    cell = mos_array(unit=unit, w=1.0, l=0.13 if unit == "sg13_lv_pmos" else 0.4, devices=2)
    assert [(device.model, device.pcell, device.nets) for device in cell.devices] == [(unit, pcell, ("D", "G", "S", "NW"))] * 2
    assert cell.ports == ["D", "G", "S", "NW", "SUB"]
    assert [pin.layer for pin in cell.pins if pin.net == "NW"] == ["Metal1"]
    layout = build_layout(cell)
    top = layout.cell(cell.name)

    def drawn(number):
        return db.Region(top.begin_shapes_rec(layout.layer(number, 0)))

    assert not drawn(31).is_empty()  # NWell
    assert drawn(44).is_empty() is not thick  # ThickGateOx, which marks thick-oxide devices only


@pytest.mark.parametrize("length", [3.0, 7.77, 12.345, 25.005, 61.78])
def test_ring_contacts_keep_their_spacing_at_every_offset(length):
    from juro.primitives.guard_ring import _contact_row

    for offset in range(400):
        start = offset * 0.005 + 0.0025
        lefts = _contact_row(start, start + length)
        assert min(b - a for a, b in zip(lefts, lefts[1:])) >= 0.34 - 1e-9
        assert lefts[0] >= start - 0.0025 - 1e-9 and lefts[-1] + 0.16 <= start + length + 0.0025 + 1e-9


@pytest.mark.parametrize("w, ties", [(18.0, 1), (18.5, 2), (36.0, 2)])
def test_tall_pmos_units_get_a_tie_below_as_well(w, ties):
    cell = mirror_array(unit="sg13_hv_pmos", pattern="ABBA", ratio="1:1", w=w, l=0.5)
    taps = sorted((pin.box for pin in cell.pins if pin.net == "NW"), key=lambda box: box.bottom)
    assert len(taps) == ties
    # LU.a: every point of the units' P+ Activ, from y = 0 to w, within 20 um of a tie
    def reach(y):
        return min(max(box.bottom - y, y - box.top, 0.0) for box in taps)

    assert max(reach(step * w / 100) for step in range(101)) < 20.0


def test_wider_straps_keep_their_spacing_and_their_distance_from_the_row():
    def straps(cell):
        return {pin.net: pin.box for pin in cell.pins if pin.layer == "Metal3"}

    default = mirror_array(unit="sg13_hv_pmos", pattern="ABBA", ratio="1:1", w=4.0, l=0.5)
    wide = mirror_array(unit="sg13_hv_pmos", pattern="ABBA", ratio="1:1", w=4.0, l=0.5, strap=0.8)
    for cell, width in ((default, 0.4), (wide, 0.8)):
        boxes = [straps(cell)[net] for net in ("S", "DA", "DB")]
        assert [box.height() for box in boxes] == pytest.approx([width] * 3)
        assert [upper.bottom - lower.top for upper, lower in zip(boxes, boxes[1:])] == pytest.approx([0.4, 0.4])
    assert straps(wide)["S"].top == pytest.approx(straps(default)["S"].top)
    assert [device.nets for device in wide.devices] == [device.nets for device in default.devices]
    assert wide.name != default.name


@pytest.mark.parametrize("strap", [0.3, 0.801, True])
def test_strap_narrower_than_the_default_or_off_grid_fails(strap):
    with pytest.raises(ParameterError) as error:
        mirror_array(unit="sg13_hv_pmos", pattern="ABBA", ratio="1:1", w=4.0, l=0.5, strap=strap)
    assert error.value.key == "strap"


@pytest.mark.parametrize("length, width", [(1.0, 0.3), (5.0, 0.3), (22.6, 0.305), (19.94, 0.6)])
def test_tap_strip_holds_its_contacts_inside_and_its_pin_on_metal1(length, width):
    from juro.primitives.tap import tap

    cell = tap(length=length, width=width)
    layer = {name: [shape.box for shape in cell.shapes if shape.layer == name] for name in ("Activ", "pSD", "Cont", "Metal1")}
    activ, psd = layer["Activ"][0], layer["pSD"][0]
    assert (activ.width(), activ.height()) == pytest.approx((length, width))
    assert psd == activ.enlarged(0.03, 0.03)
    assert layer["Metal1"] == [activ]
    contacts = sorted(layer["Cont"], key=lambda box: box.left)
    assert len(contacts) == int((length - 0.14 - 0.16) / 0.34 + 1e-9) + 1
    for box in contacts:
        margins = (box.left - activ.left, box.bottom - activ.bottom, activ.right - box.right, activ.top - box.top)
        assert min(margins) >= 0.07 - 1e-9
    assert min(b.left - a.right for a, b in zip(contacts, contacts[1:])) >= 0.18 - 1e-9
    assert [(pin.net, pin.layer, pin.box) for pin in cell.pins] == [("SUB", "Metal1", activ)]
    assert cell.devices == []
