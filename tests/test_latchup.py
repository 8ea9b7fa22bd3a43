import math

import klayout.db as db
import pytest

from juro.checks.latchup import check_file
from juro.compiler import compile_file
from juro.layout import build_layout
from conftest import ROOT

CELL = "lu_case"
ACTIV, PSD, NWELL = (1, 0), (14, 0), (31, 0)


def write(tmp_path, shapes, name=CELL):
    """A GDS of one cell from (layer, box in um) pairs."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)
    for layer, box in shapes:
        cell.shapes(layout.layer(*layer)).insert(db.DBox(*box))
    path = tmp_path / f"{name}.gds"
    layout.write(str(path))
    return path


def ptap(x, y, size=1.0):
    box = (x, y, x + size, y + size)
    return [(ACTIV, box), (PSD, (box[0] - 0.03, box[1] - 0.03, box[2] + 0.03, box[3] + 0.03))]


def n_plus(x, y, size=1.0):
    return [(ACTIV, (x, y, x + size, y + size))]


# SUBSTRATE TIES (LU.b)

@pytest.mark.parametrize("reach, failing", [(19.95, False), (20.05, True)])
def test_n_plus_beside_a_substrate_tie(tmp_path, reach, failing):
    # the device's far side lies reach um from the tie
    path = write(tmp_path, ptap(0, 0) + n_plus(reach, 0))
    problems = check_file(path)
    assert bool(problems) == failing
    if failing:
        assert problems == [f"{CELL}: LU.b: N+ Activ in PWell more than 20 um from a substrate tie at "
                            f"({(21 + 1 + reach) / 2:.3f}, 0.500)"]


@pytest.mark.parametrize("angle", [45.0, 22.5])
@pytest.mark.parametrize("reach, failing", [(19.95, False), (20.05, True)])
def test_reach_is_a_distance_in_every_direction(tmp_path, angle, reach, failing):
    # a square of 20 um would reach 28 um on the diagonal, an octagon 21.6 um at 22.5 degrees
    x = 1 + reach * math.cos(math.radians(angle))
    y = 1 + reach * math.sin(math.radians(angle))
    path = write(tmp_path, ptap(0, 0) + [(ACTIV, (x - 1, y - 1, x, y))])
    assert bool(check_file(path)) == failing


def test_far_end_of_a_long_strip_fails_though_its_near_end_is_tied(tmp_path):
    strip = [(ACTIV, (3.0, 0.0, 33.0, 1.0))]
    problems = check_file(write(tmp_path, ptap(0, 0) + strip))
    assert len(problems) == 1
    assert problems[0].startswith(f"{CELL}: LU.b: N+ Activ in PWell more than 20 um")
    assert "at (27.000, 0.500)" in problems[0]


def test_tie_in_an_nwell_does_not_tie_the_substrate(tmp_path):
    well = [(NWELL, (-1.0, -1.0, 2.0, 2.0))]
    problems = check_file(write(tmp_path, ptap(0, 0) + well + n_plus(5, 0)))
    assert f"{CELL}: LU.b: N+ Activ in PWell more than 20 um from a substrate tie at (5.500, 0.500)" in problems


def test_n_plus_with_no_tie_at_all_fails(tmp_path):
    assert len(check_file(write(tmp_path, n_plus(0, 0)))) == 1


def test_every_far_part_is_listed_from_left_to_right(tmp_path):
    shapes = ptap(0, 0) + n_plus(-40, 0) + n_plus(40, 0)
    problems = check_file(write(tmp_path, shapes))
    assert [problem.split(" at ")[1] for problem in problems] == ["(-39.500, 0.500)", "(40.500, 0.500)"]


# NWELL TIES (LU.a)

@pytest.mark.parametrize("reach, failing", [(19.95, False), (20.05, True)])
def test_p_plus_in_a_well_beside_its_tie(tmp_path, reach, failing):
    well = [(NWELL, (-1.0, -1.0, 2 + reach, 2.0))]
    tie = n_plus(0, 0)
    device = ptap(reach, 0)
    problems = check_file(write(tmp_path, well + tie + device))
    assert bool(problems) == failing
    if failing:
        assert problems[0].startswith(f"{CELL}: LU.a: P+ Activ in NWell more than 20 um from an NWell tie")


# INPUTS

def test_missing_cell_fails(tmp_path):
    path = write(tmp_path, ptap(0, 0))
    assert check_file(path, "juro_bias_dac") == ["juro_bias_dac: cell missing from the GDS"]


# CELLS OF THE BIAS CELL

@pytest.mark.parametrize("cell, tap, site", [
    ("juro_bias_dac", "tmnd", "(57.840, 46.705)"),
    ("juro_bias_ref", "tct", "(49.690, 20.830)"),
])
def test_bias_sub_cell_needs_its_tap(tmp_path, cell, tap, site):
    layout = build_layout(compile_file(ROOT / "placements" / f"{cell}.toml"))
    path = tmp_path / f"{cell}.gds"
    layout.write(str(path))
    assert check_file(path) == []

    top = layout.cell(cell)
    strip = next(inst for inst in top.each_inst() if inst.cell.name.startswith("juro_tap"))
    strip.delete()
    layout.write(str(path))
    problems = check_file(path)
    assert problems == [f"{cell}: LU.b: N+ Activ in PWell more than 20 um from a substrate tie at {site}"]
