import klayout.db as db

from juro.cell import Cell, Device, Pin, check_count, check_size
from juro.kit import pcell_geometry, snap

# MIM figures of the process specification
AREA_F_PER_UM2 = 1.5e-15
PERIMETER_F_PER_UM = 40e-18
SIZE_MIN = 1.14
PLATE_GAP = 1.2  # bottom plates of neighbouring units touch, MIM edges stay 1.2 um apart
TAB = 2.0


def unit_farad(w: float, l: float) -> float:
    return AREA_F_PER_UM2 * w * l + PERIMETER_F_PER_UM * 2 * (w + l)


def cmim_array(w: float = 7.0, l: float = 7.0, rows: int = 1, columns: int = 1) -> Cell:
    """cap_cmim units on a grid, top plates joined on TopMetal1 and bottom plates on Metal5."""
    check_size("w", w, SIZE_MIN)
    check_size("l", l, SIZE_MIN)
    check_count("rows", rows, 16)
    check_count("columns", columns, 16)

    pcell = {"w": f"{w}u", "l": f"{l}u"}
    geometry = pcell_geometry("cmim", pcell)
    step_x = snap(w + PLATE_GAP)
    step_y = snap(l + PLATE_GAP)
    name = f"juro_cmim_w{round(w * 1000)}_l{round(l * 1000)}_r{rows}_c{columns}"
    cell = Cell(name, ["PLUS", "MINUS"])
    cell.values["capacitance_f"] = unit_farad(w, l) * rows * columns

    params = {"w": f"{w}u", "l": f"{l}u", "m": 1}
    for row in range(rows):
        for column in range(columns):
            trans = db.DCplxTrans(column * step_x, row * step_y)
            index = row * columns + column + 1
            cell.devices.append(Device(f"c{index}", "cap_cmim", ("PLUS", "MINUS"), params, "cmim", pcell, trans))

    span_x = (columns - 1) * step_x
    span_y = (rows - 1) * step_y
    top = db.DBox(-0.04, -0.04, w + 0.04 + span_x, l + 0.04 + span_y)
    bottom = db.DBox(-0.6, -0.6, w + 0.6 + span_x, l + 0.6 + span_y)
    tab = db.DBox(bottom.left, bottom.bottom - TAB, bottom.right, bottom.bottom)
    cell.add("TopMetal1", top, "PLUS")
    cell.add("Metal5", bottom, "MINUS")
    cell.add("Metal5", tab, "MINUS")
    cell.pins += [Pin("PLUS", "TopMetal1", top), Pin("MINUS", "Metal5", tab)]

    cell.boundary = geometry.bbox.dup() + bottom + tab
    return cell
