import klayout.db as db
import pytest

from juro.checks.ring import check_file
from juro.compiler import compile_file
from juro.layout import build_layout
from conftest import ROOT

CELL = "juro_npn_x4"


@pytest.fixture
def layout():
    return build_layout(compile_file(ROOT / "placements" / f"{CELL}.toml"))


def write(layout, tmp_path, name=CELL):
    path = tmp_path / f"{name}.gds"
    layout.write(str(path))
    return path


def ring_box(layout):
    top = layout.cell(CELL)
    return db.Region(top.begin_shapes_rec(layout.layer(1, 0))).bbox()


def cut(layout, layers, box):
    top = layout.cell(CELL)
    top.flatten(True)
    for layer in layers:
        index = layout.layer(*layer)
        region = db.Region(top.shapes(index)) - db.Region(box)
        top.shapes(index).clear()
        top.shapes(index).insert(region)


def test_clean_cell_passes(layout, tmp_path):
    assert check_file(write(layout, tmp_path)) == []


def test_missing_ring_fails(layout, tmp_path):
    top = layout.cell(CELL)
    ring = next(inst for inst in top.each_inst() if inst.cell.name.startswith("juro_ring"))
    ring.delete()
    problems = check_file(write(layout, tmp_path))
    assert problems and "ring open" in problems[0]


def test_gap_through_the_ring_fails(layout, tmp_path):
    outer = ring_box(layout)
    gap = db.Box(outer.center().x - 500, outer.top - 2000, outer.center().x + 500, outer.top + 100)
    cut(layout, [(1, 0), (14, 0), (8, 0), (6, 0)], gap)
    problems = check_file(write(layout, tmp_path))
    assert problems == [f"{CELL}: ring open: no closed loop of contacted ptap"]


def test_gap_in_ring_metal_fails(layout, tmp_path):
    outer = ring_box(layout)
    gap = db.Box(outer.left - 100, outer.center().y - 300, outer.left + 1000, outer.center().y + 300)
    cut(layout, [(8, 0)], gap)
    problems = check_file(write(layout, tmp_path))
    assert problems == [f"{CELL}: ring open: the Metal1 over the ptap ring has a gap"]


def test_device_outside_the_ring_fails(layout, tmp_path):
    top = layout.cell(CELL)
    outer = ring_box(layout)
    device = layout.create_cell("npn13G2", "SG13_dev", {"Nx": 1})
    top.insert(db.CellInstArray(device.cell_index(), db.Trans(outer.right + 5000, outer.center().y)))
    problems = check_file(write(layout, tmp_path))
    assert len(problems) == 1
    assert "npn13G2 device outside the ring" in problems[0]


def test_two_rings_fail(layout, tmp_path):
    top = layout.cell(CELL)
    ring = next(inst for inst in top.each_inst() if inst.cell.name.startswith("juro_ring"))
    shift = db.Trans(ring_box(layout).width() + 2000, 0)
    top.insert(db.CellInstArray(ring.cell_index, shift * ring.trans))
    problems = check_file(write(layout, tmp_path))
    assert problems == [f"{CELL}: ring open: the ptap forms 2 loops, not one"]


def test_missing_cell_fails(layout, tmp_path):
    path = write(layout, tmp_path)
    assert check_file(path, "juro_npn_x10") == ["juro_npn_x10: cell missing from the GDS"]


def retie_top_side(layout, gap):
    """Replace the contacts of the ring's top side by a row whose widest gap is gap um."""
    outer = ring_box(layout)
    band = db.Box(outer.left, outer.top - 600, outer.right, outer.top)
    cut(layout, [(6, 0)], band)
    contacts = layout.cell(CELL).shapes(layout.layer(6, 0))
    bottom = band.bottom + 220
    x = band.left + 220
    while x + 160 <= band.right - 220:
        contacts.insert(db.Box(x, bottom, x + 160, bottom + 160))
        x += 160 + round(gap * 1000)
    contacts.insert(db.Box(band.right - 380, bottom, band.right - 220, bottom + 160))


def test_contacts_cut_from_one_side_fail(layout, tmp_path):
    outer = ring_box(layout)
    cut(layout, [(6, 0)], db.Box(outer.left, outer.top - 600, outer.right, outer.top))
    problems = check_file(write(layout, tmp_path))
    assert len(problems) == 1
    assert problems[0].startswith(f"{CELL}: ring untied: ptap more than 1.0 um from a contact")


def test_gap_just_past_the_reach_fails(layout, tmp_path):
    retie_top_side(layout, 2.01)
    problems = check_file(write(layout, tmp_path))
    assert len(problems) == 1 and "ring untied" in problems[0]


def test_gap_just_inside_the_reach_passes(layout, tmp_path):
    retie_top_side(layout, 1.99)
    assert check_file(write(layout, tmp_path)) == []
