import math

import klayout.db as db

from juro.cell import Cell, Device, ParameterError, Pin, check_count, check_size
from juro.kit import CONT_SIZE, GRID, METAL_AREA, VIA_SIZE, pcell_drawn, pcell_geometry, snap
from juro.primitives.guard_ring import _contact_row
from juro.primitives.npn_array import EMITTER_LENGTH, EMITTER_WIDTH
from juro.primitives.pattern import parse_pattern

UNITS = ("npn13G2", "sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")
# pmos: in an n-well with a tie (pin NW); thick: ThickGateOx, which marks the hv devices only
MOS = {
    "sg13_lv_nmos": {"pcell": "nmos", "w_min": 0.15, "l_min": 0.13, "kind": "lvn", "pmos": False, "thick": False},
    "sg13_lv_pmos": {"pcell": "pmos", "w_min": 0.15, "l_min": 0.13, "kind": "lvp", "pmos": True, "thick": False},
    "sg13_hv_nmos": {"pcell": "nmosHV", "w_min": 0.30, "l_min": 0.45, "kind": "hvn", "pmos": False, "thick": True},
    "sg13_hv_pmos": {"pcell": "pmosHV", "w_min": 0.30, "l_min": 0.40, "kind": "hvp", "pmos": True, "thick": True},
}
M1_AREA_MIN = METAL_AREA["Metal1"] + GRID  # M1.d, with room for the grid
TAP_REACH = 18.0  # the tallest unit that one tie above the gate rail keeps within LU.a
STRAP_WIDTH = 0.4
STRAP_SPACE = 0.4
STUB_WIDTH = 0.29
HALF_VIA = VIA_SIZE / 2


def mirror_array(
    unit: str = "npn13G2",
    pattern: str = "BBABB",
    ratio: str = "1:4",
    w: float | None = None,
    l: float | None = None,
    pitch: float | None = None,
    strap: float = STRAP_WIDTH,
) -> Cell:
    """One row of mirror units in a common-centroid pattern, with a shorted dummy at each end."""
    if unit not in UNITS:
        raise ParameterError("unit", f"'{unit}' is not one of {', '.join(UNITS)}")
    check_size("strap", strap, STRAP_WIDTH)
    rows = parse_pattern(pattern, ratio)
    if len(rows) > 1:
        raise ParameterError("pattern", "the mirror array places one row; give the pattern without spaces")
    if unit == "npn13G2":
        if w is not None or l is not None:
            raise ParameterError("w", "an npn13G2 unit has one fixed 0.07 x 0.9 um2 emitter")
        return _npn_row(rows[0], ratio, pitch, strap)
    w, l = _mos_size(unit, w, l)
    return _mos_row(unit, rows[0], ratio, w, l, pitch, strap=strap)


def mos_array(
    unit: str = "sg13_hv_nmos",
    w: float = 1.0,
    l: float = 1.0,
    devices: int = 1,
    pitch: float | None = None,
) -> Cell:
    """Parallel MOS units in one row with common D, G and S, for switches, cascodes and sources."""
    if unit not in MOS:
        raise ParameterError("unit", f"'{unit}' is not one of {', '.join(MOS)}")
    check_count("devices", devices, 32)
    w, l = _mos_size(unit, w, l)
    return _mos_row(unit, "A" * devices, "", w, l, pitch, dummies=False)


def _mos_size(unit: str, w, l) -> tuple[float, float]:
    limits = MOS[unit]
    for name, value, least in (("w", w, limits["w_min"]), ("l", l, limits["l_min"])):
        if not isinstance(value, (int, float)) or isinstance(value, bool):
            raise ParameterError(name, f"a {unit} unit needs {name} in um")
        if value < least - 1e-9:
            raise ParameterError(name, f"{value} um is below the kit's minimum {least} um")
        if value < 0.3 and abs(value * 100 - round(value * 100)) > 1e-6:
            raise ParameterError(name, f"{value} um is under 0.3 um and no multiple of 10 nm")
    return snap(w), snap(l)


def _slots(row: str, pitch: float) -> list[tuple[float, str]]:
    """x and letter of every unit, a dummy ('') at each end."""
    return [(index * pitch, letter) for index, letter in enumerate(" " + row + " ")]


def _straps(cell: Cell, stubs: dict, prefix: str, edge: float, direction: int, width: float) -> None:
    """Horizontal Metal3 straps, one per letter, fed from Metal2 stubs through Via2.

    The first strap starts at edge and the others follow away from the row in direction (+1 or -1).
    """
    step = direction * (width + STRAP_SPACE)
    for index, letter in enumerate(sorted(stubs)):
        y = edge + direction * width / 2 + index * step
        xs = [x for x, _ in stubs[letter]]
        strap = db.DBox(min(xs) - STRAP_WIDTH, y - width / 2, max(xs) + STRAP_WIDTH, y + width / 2)
        net = prefix + letter
        cell.add("Metal3", strap, net)
        cell.pins.append(Pin(net, "Metal3", strap))
        for x, start in stubs[letter]:
            _stub(cell, x, start, y, net)


def _stub(cell: Cell, x: float, start: float, end: float, net: str) -> None:
    """Via1 at start, a Metal2 run to end, Via2 at end.

    A wide strap still gets a single Via2 at its middle, where it coincides with the via of any
    route that lands on the strap's centre.
    """
    low, high = sorted((start, end))
    half = STUB_WIDTH / 2
    cell.add("Metal2", db.DBox(x - half, low - HALF_VIA - 0.05, x + half, high + HALF_VIA + 0.05), net)
    cell.add("Via1", _square(x, start, VIA_SIZE), net)
    cell.add("Via2", _square(x, end, VIA_SIZE), net)


def _square(x: float, y: float, size: float) -> db.DBox:
    return db.DBox(snap(x - size / 2), snap(y - size / 2), snap(x - size / 2) + size, snap(y - size / 2) + size)


class _Stubs(dict):
    def add(self, letter: str, x: float, y: float) -> None:
        self.setdefault(letter, []).append((x, y))

    def __missing__(self, key):
        return []


def _npn_row(row: str, ratio: str, pitch: float | None, strap: float = STRAP_WIDTH) -> Cell:
    pcell = {"Nx": 1}
    geometry = pcell_geometry("npn13G2", pcell)
    width = geometry.bbox.width()
    pitch = _pitch(pitch, width)
    letters = sorted(set(row))
    ports = [f"C{letter}" for letter in letters] + ["B", "E", "SUB"]
    cell = Cell(f"juro_mirror_npn_{row}_p{round(pitch * 1000)}{_strap_suffix(strap)}", ports)
    cell.values["ratio"] = ratio

    _, c_box = geometry.pins["C"]
    _, b_box = geometry.pins["B"]
    _, e_box = geometry.pins["E"]
    params = {"Nx": 1, "le": EMITTER_LENGTH, "we": EMITTER_WIDTH}
    slots = _slots(row, pitch)
    stubs = _Stubs()
    for index, (x, letter) in enumerate(slots):
        trans = db.DCplxTrans(x, 0)
        if letter == " ":
            nets = ("E", "E", "E", "SUB")
            name = f"qd{index}"
            plate = db.DBox(min(b_box.left, c_box.left), b_box.bottom, max(b_box.right, c_box.right), c_box.top)
            cell.add("Metal1", plate.moved(x, 0), "E")
        else:
            nets = (f"C{letter}", "B", "E", "SUB")
            name = f"q{index}"
            stubs.add(letter, x, c_box.center().y)
        cell.devices.append(Device(name, "npn13G2", nets, params, "npn13G2", pcell, trans))

    # COMMON RAILS
    emitter = db.DBox(e_box.left, e_box.bottom, e_box.right + slots[-1][0], e_box.top)
    base = db.DBox(b_box.left + pitch, b_box.bottom, b_box.right + slots[-2][0], b_box.top)
    cell.add("Metal2", emitter, "E")
    cell.add("Metal1", base, "B")
    cell.pins += [Pin("E", "Metal2", emitter), Pin("B", "Metal1", base)]

    _straps(cell, stubs, "C", c_box.top + 0.55, 1, strap)
    cell.boundary = geometry.bbox.dup()
    cell.boundary.right += slots[-1][0]
    return cell


def _mos_row(
    unit: str, row: str, ratio: str, w: float, l: float, pitch: float | None, dummies: bool = True,
    strap: float = STRAP_WIDTH,
) -> Cell:
    pcell = {"w": f"{w}u", "l": f"{l}u", "ng": 1}
    geometry = pcell_geometry(MOS[unit]["pcell"], pcell)
    strips, gates = geometry.pin_boxes.get("Metal1"), geometry.pin_boxes.get("GatPoly")
    if not strips or not gates:
        # the lv pmos PCell draws its S, D and G pins on the drawing layers, not on the pin layers
        strips, gates = pcell_drawn(MOS[unit]["pcell"], pcell, "Metal1"), pcell_drawn(MOS[unit]["pcell"], pcell, "GatPoly")
    strips = sorted(strips, key=lambda box: box.left)
    source, drain = strips[0], strips[-1]
    gate = gates[0]
    activ_width = drain.right + 0.07
    pitch = _pitch(pitch, activ_width + 1.0)
    pmos = MOS[unit]["pmos"]
    bulk = "NW" if pmos else "SUB"
    letters = sorted(set(row))
    drains = {letter: f"D{letter}" if dummies else "D" for letter in letters}
    ports = list(drains.values()) + ["G", "S"] + (["NW", "SUB"] if pmos else ["SUB"])
    kind = MOS[unit]["kind"]
    size = f"w{round(w * 1000)}_l{round(l * 1000)}_p{round(pitch * 1000)}{_strap_suffix(strap)}"
    if dummies:
        cell = Cell(f"juro_mirror_{kind}_{row}_{size}", ports)
        cell.values["ratio"] = ratio
        slots = _slots(row, pitch)
    else:
        cell = Cell(f"juro_mos_{kind}_n{len(row)}_{size}", ports)
        slots = [(index * pitch, letter) for index, letter in enumerate(row)]

    params = {"w": f"{w}u", "l": f"{l}u", "ng": 1, "m": 1}
    poly_top = gate.top
    gate_row = db.DBox(0, poly_top + 0.07, 0, poly_top + 0.33)
    pad_bottom = -0.5
    stubs = _Stubs()
    for index, (x, letter) in enumerate(slots):
        trans = db.DCplxTrans(x, 0)
        centre = gate.center().x + x
        half = max(l, 0.3) / 2
        cell.add("GatPoly", db.DBox(centre - half, poly_top - 0.05, centre + half, poly_top + 0.4))
        cell.add("Cont", _square(centre, poly_top + 0.2, CONT_SIZE))
        for strip in (source, drain):
            pad = db.DBox(strip.center().x - 0.15, pad_bottom, strip.center().x + 0.15, 0.1).moved(x, 0)
            cell.add("Metal1", pad)
        stubs.add("S", source.center().x + x, (pad_bottom + 0.1) / 2)
        if letter == " ":
            nets = ("S", "S", "S", bulk)
            name = f"md{index}"
            plate = db.DBox(source.left, pad_bottom, drain.right, gate_row.top).moved(x, 0)
            cell.add("Metal1", plate, "S")
        else:
            nets = (drains[letter], "G", "S", bulk)
            name = f"m{index}"
            stubs.add(drains[letter], drain.center().x + x, (pad_bottom + 0.1) / 2)
        cell.devices.append(Device(name, unit, nets, params, MOS[unit]["pcell"], pcell, trans))

    # GATE RAIL
    active = [x for x, letter in slots if letter != " "]
    first, last = active[0], active[-1]
    # one unit's rail would be 0.30 x 0.26 um, under Metal1's least area (M1.d, 0.09 um2)
    reach = max(0.15, math.ceil((M1_AREA_MIN / gate_row.height() - (last - first)) / 2 / GRID) * GRID)
    rail = db.DBox(gate.center().x + first - reach, gate_row.bottom, gate.center().x + last + reach, gate_row.top)
    cell.add("Metal1", rail, "G")
    cell.pins.append(Pin("G", "Metal1", rail))

    # SOURCE AND DRAIN STRAPS below the row, the source strap nearest
    source_stubs = _Stubs({"": stubs.pop("S")})
    _straps(cell, source_stubs, "S", pad_bottom - 0.5, -1, strap)
    drain_stubs = _Stubs({key[1:]: value for key, value in stubs.items()})
    _straps(cell, drain_stubs, "D", pad_bottom - 0.5 - strap - STRAP_SPACE, -1, strap)

    outline = geometry.bbox.dup()
    outline.right += slots[-1][0]
    if pmos:
        right = slots[-1][0] + activ_width
        below = pad_bottom - 0.4 if w > TAP_REACH else None
        outline += _well_tap(cell, outline, gate_row.top + 0.4, right, below, MOS[unit]["thick"])
    elif MOS[unit]["thick"]:
        cell.add("ThickGateOx", outline)
    cell.boundary = outline
    return cell


def _well_tap(cell: Cell, outline: db.DBox, bottom: float, right: float, below: float | None = None,
              thick: bool = True) -> db.DBox:
    """NWell over the whole row, and thick oxide for hv units, with an n+ tap strip above the gate rail.

    Units taller than TAP_REACH get a second strip under their source and drain pads, joined to
    the first by a Metal1 column past the row's end, because LU.a wants every point of P+ Activ
    within 20 um of a tie.
    """
    taps = [db.DBox(0, bottom, right, bottom + 0.6)]
    if below is not None:
        taps = [db.DBox(0, bottom, right + 0.9, bottom + 0.6), db.DBox(0, below - 0.6, right + 0.9, below)]
        column = db.DBox(right + 0.3, taps[1].bottom, right + 0.9, taps[0].top)
        cell.add("Metal1", column, "NW")
    for tap in taps:
        cell.add("Activ", tap, "NW")
        cell.add("Metal1", tap, "NW")
        cell.pins.append(Pin("NW", "Metal1", tap))
        inset = (tap.height() - CONT_SIZE) / 2
        for x in _contact_row(tap.left + 0.07, tap.right - 0.07):
            cell.add("Cont", db.DBox(x, tap.bottom + inset, x + CONT_SIZE, tap.bottom + inset + CONT_SIZE))
    well = db.DBox(outline.left, min(outline.bottom, taps[-1].bottom - 0.62), max(outline.right, taps[0].right + 0.62),
                   taps[0].top + 0.62)
    if thick:
        cell.add("ThickGateOx", well)
    cell.add("NWell", well, "NW")
    return well


def _strap_suffix(strap: float) -> str:
    return "" if abs(strap - STRAP_WIDTH) < 1e-9 else f"_s{round(strap * 1000)}"


def _pitch(pitch, least: float) -> float:
    if pitch is None:
        return snap(least)
    if isinstance(pitch, bool) or not isinstance(pitch, (int, float)) or pitch < least - 1e-6:
        raise ParameterError("pitch", f"{pitch!r} um is below the unit's width {least:.3f} um")
    return snap(pitch)
