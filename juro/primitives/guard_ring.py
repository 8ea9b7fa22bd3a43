import klayout.db as db

from juro.cell import Cell, ParameterError, Pin
from juro.kit import CONT_IN_ACTIV, CONT_SIZE, CONT_SPACE, GRID, PSD_OVER_ACTIV, snap

PINS = ("SUB",)
MIN_WIDTH = round(CONT_SIZE + 2 * CONT_IN_ACTIV, 3)


def guard_ring(inner: db.DBox, width: float = 0.6) -> Cell:
    """Closed ptap ring (Activ, pSD, Cont, Metal1) around the box inner."""
    if not isinstance(width, (int, float)) or width < MIN_WIDTH - 1e-9:
        raise ParameterError("width", f"{width!r} um is below the minimum {MIN_WIDTH:.2f} um")
    if inner.empty() or inner.width() <= 0 or inner.height() <= 0:
        raise ParameterError("inner", "the ring encloses nothing")
    width = snap(width)
    inner = db.DBox(snap(inner.left), snap(inner.bottom), snap(inner.right), snap(inner.top))
    outer = inner.enlarged(width, width)

    cell = Cell(f"juro_ring_{round(inner.width() * 1000)}x{round(inner.height() * 1000)}_w{round(width * 1000)}", list(PINS))
    sides = [
        db.DBox(outer.left, outer.bottom, outer.right, inner.bottom),
        db.DBox(outer.left, inner.top, outer.right, outer.top),
        db.DBox(outer.left, inner.bottom, inner.left, inner.top),
        db.DBox(inner.right, inner.bottom, outer.right, inner.top),
    ]
    for side in sides:
        cell.add("Activ", side, "SUB")
        cell.add("Metal1", side, "SUB")
        cell.pins.append(Pin("SUB", "Metal1", side))
    grow = PSD_OVER_ACTIV
    for side in sides:
        cell.add("pSD", side.enlarged(grow, grow), "SUB")

    # CONTACTS
    centre = (width - CONT_SIZE) / 2
    for side in sides[:2]:
        for x in _contact_row(side.left + centre, side.right - centre):
            cell.add("Cont", db.DBox(x, side.bottom + centre, x + CONT_SIZE, side.bottom + centre + CONT_SIZE))
    for side in sides[2:]:
        bottom = side.bottom + CONT_SPACE
        top = side.top - CONT_SPACE
        for y in _contact_row(bottom, top):
            cell.add("Cont", db.DBox(side.left + centre, y, side.left + centre + CONT_SIZE, y + CONT_SIZE))

    cell.boundary = outer.enlarged(grow, grow)
    return cell


def _contact_row(start: float, end: float) -> list[float]:
    """Left edges of contacts spread evenly between start and end, at least minimum space apart.

    The step is counted in whole grid units, so that no contact moves when snapped and no pair
    ends up nearer than the rule.
    """
    grid = round(1 / GRID)
    length = round((end - start) * grid)
    size, least = round(CONT_SIZE * grid), round((CONT_SIZE + CONT_SPACE) * grid)
    if length < size:
        return []
    count = (length - size) // least + 1
    if count == 1:
        return [snap(start + (length - size) / 2 / grid)]
    step = (length - size) // (count - 1)
    first = round(start * grid) + (length - size - step * (count - 1)) // 2
    return [snap((first + index * step) / grid) for index in range(count)]
