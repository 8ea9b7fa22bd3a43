import math
import sys
from pathlib import Path

import klayout.db as db

from juro.checks import gds
from juro.kit import LAYERS

REACH_UM = 20.0  # LU.a and LU.b
# The disc is an inscribed polygon, so a point up to 20 * (1 - cos(pi / 256)) um, about 2 nm,
# inside the reach is still judged far. That errs on the side of the rule.
DISC_SIDES = 256
NSD_BLOCK = (7, 21)
PWELL_BLOCK = (46, 21)


def check_cell(layout: db.Layout, cell_name: str) -> list[str]:
    """Every part of N+ Activ in PWell and of P+ Activ in NWell that lies beyond the reach of a tie."""
    if not layout.has_cell(cell_name):
        return [f"{cell_name}: cell missing from the GDS"]
    cell = layout.cell(cell_name)

    def region(layer: tuple[int, int]) -> db.Region:
        index = layout.find_layer(*layer)
        if index is None:
            return db.Region()
        return db.Region(cell.begin_shapes_rec(index)).merged()

    activ, psd, nwell = region(LAYERS["Activ"]), region(LAYERS["pSD"]), region(LAYERS["NWell"])
    pwell = (db.Region(cell.bbox()) - region(PWELL_BLOCK)) - nwell
    n_plus = activ - psd - region(NSD_BLOCK)
    p_plus = activ & psd

    reach = REACH_UM / layout.dbu
    angles = [2 * math.pi * k / DISC_SIDES for k in range(DISC_SIDES)]
    disc = db.Polygon([db.Point(round(reach * math.cos(a)), round(reach * math.sin(a))) for a in angles])

    problems = []
    rules = (
        ("LU.a", "P+ Activ in NWell", p_plus & nwell, "an NWell tie", n_plus & nwell),
        ("LU.b", "N+ Activ in PWell", n_plus & pwell, "a substrate tie", p_plus & pwell),
    )
    for rule, what, active, tie_name, ties in rules:
        far = active - ties.minkowski_sum(disc)
        for polygon in sorted(far.merged().each(), key=lambda p: (p.bbox().left, p.bbox().bottom)):
            centre = polygon.bbox().center().to_dtype(layout.dbu)
            problems.append(
                f"{cell_name}: {rule}: {what} more than {REACH_UM:g} um from {tie_name} "
                f"at ({centre.x:.3f}, {centre.y:.3f})"
            )
    return problems


def check_file(path: Path, cell_name: str | None = None) -> list[str]:
    return gds.check_file(path, check_cell, cell_name)


def main(argv=None) -> int:
    passed = f"{{cell}}: every part of N+ and P+ Activ within {REACH_UM:g} um of its tie"
    return gds.main(argv, "juro.checks.latchup", "tie reach of every part of Activ", check_cell, passed)


if __name__ == "__main__":
    sys.exit(main())
