import sys
from pathlib import Path

import klayout.db as db

from juro.checks import gds
from juro.kit import LAYERS

CONTACT_REACH_UM = 1.0  # every point of the ring's ptap lies this near a contact on it

# shapes that mark a device, each tested on its own
DEVICE_MARKERS = {
    "npn13G2": ("EmWind",),
    "mos": ("GatPoly", "Activ"),
    "rppd": ("PolyRes",),
    "cmim": ("MIM",),
}


def check_cell(layout: db.Layout, cell_name: str) -> list[str]:
    """Problems with the ring of one cell; an empty list means one closed ring around every device."""
    if not layout.has_cell(cell_name):
        return [f"{cell_name}: cell missing from the GDS"]
    cell = layout.cell(cell_name)

    def region(name: str) -> db.Region:
        index = layout.find_layer(*LAYERS[name])
        if index is None:
            return db.Region()
        return db.Region(cell.begin_shapes_rec(index)).merged()

    tap = (region("Activ") & region("pSD")) - region("NWell")
    contacted = tap.interacting(region("Cont"))
    rings = [polygon for polygon in contacted.each() if polygon.holes() > 0]
    if not rings:
        return [f"{cell_name}: ring open: no closed loop of contacted ptap"]
    if len(rings) > 1 or rings[0].holes() > 1:
        return [f"{cell_name}: ring open: the ptap forms {sum(r.holes() for r in rings)} loops, not one"]
    ring = db.Region(rings[0])

    problems = []
    metal = region("Metal1") & ring
    if not any(polygon.holes() == 1 for polygon in metal.each()):
        problems.append(f"{cell_name}: ring open: the Metal1 over the ptap ring has a gap")
    contacts = region("Cont") & ring
    if contacts.count() < 4:
        problems.append(f"{cell_name}: ring open: fewer than four contacts on the ring")
    reach = round(CONTACT_REACH_UM / layout.dbu)
    untied = ring - contacts.sized(reach)
    if not untied.is_empty():
        worst = max(untied.each(), key=lambda polygon: polygon.bbox().area())
        centre = worst.bbox().center().to_dtype(layout.dbu)
        problems.append(
            f"{cell_name}: ring untied: ptap more than {CONTACT_REACH_UM} um from a contact "
            f"at ({centre.x:.3f}, {centre.y:.3f})"
        )

    inside = db.Region(db.Polygon(list(rings[0].each_point_hull())))
    for kind, layers in DEVICE_MARKERS.items():
        marker = region(layers[0])
        for name in layers[1:]:
            marker &= region(name)
        if kind == "npn13G2":
            marker = marker.merged()
        outside = marker - inside
        for polygon in outside.each():
            centre = polygon.bbox().center().to_dtype(layout.dbu)
            problems.append(f"{cell_name}: {kind} device outside the ring at ({centre.x:.3f}, {centre.y:.3f})")
    return problems


def check_file(path: Path, cell_name: str | None = None) -> list[str]:
    return gds.check_file(path, check_cell, cell_name)


def main(argv=None) -> int:
    passed = "{cell}: ring closed around every device"
    return gds.main(argv, "juro.checks.ring", "ring continuity of array cells", check_cell, passed)


if __name__ == "__main__":
    sys.exit(main())
