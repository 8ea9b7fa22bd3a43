import klayout.db as db

from juro.cell import Cell, Pin, check_size
from juro.kit import CONT_IN_ACTIV, CONT_SIZE, PSD_OVER_ACTIV, snap
from juro.primitives.guard_ring import MIN_WIDTH, _contact_row

PINS = ("SUB",)
MIN_LENGTH = 1.0  # keeps the strip's pSD above its least area (pSD.k, 0.25 um2)


def tap(length: float = 2.0, width: float = MIN_WIDTH) -> Cell:
    """A straight ptap strip (Activ, pSD, Cont, Metal1) along x, for a substrate tie inside a cell.

    Its pin SUB is the strip's Metal1. Wire it to the ring's net, because a strip that touches
    only the substrate holds nothing at ground.
    """
    check_size("length", length, MIN_LENGTH)
    check_size("width", width, MIN_WIDTH)
    length, width = snap(length), snap(width)

    cell = Cell(f"juro_tap_l{round(length * 1000)}_w{round(width * 1000)}", list(PINS))
    strip = db.DBox(0, 0, length, width)
    cell.add("Activ", strip, "SUB")
    cell.add("Metal1", strip, "SUB")
    cell.add("pSD", strip.enlarged(PSD_OVER_ACTIV, PSD_OVER_ACTIV), "SUB")
    cell.pins.append(Pin("SUB", "Metal1", strip))

    bottom = snap((width - CONT_SIZE) / 2)
    for x in _contact_row(strip.left + CONT_IN_ACTIV, strip.right - CONT_IN_ACTIV):
        cell.add("Cont", db.DBox(x, bottom, x + CONT_SIZE, bottom + CONT_SIZE))

    cell.boundary = strip.enlarged(PSD_OVER_ACTIV, PSD_OVER_ACTIV)
    return cell
