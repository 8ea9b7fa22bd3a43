import klayout.db as db

from juro.cell import Cell, Device, ParameterError, Pin, check_count, check_size
from juro.kit import pcell_geometry, snap

# rppd figures of the process specification (sheet resistance, line width delta, metal-to-body)
SHEET_OHM = 260.0
WIDTH_DELTA_UM = 0.006
CONTACT_OHM_UM = 35.0
W_MIN = 0.5
L_MIN = 0.5
SPACING_MIN = 0.82  # salicide blocks reach 0.2 um past each body and Sal.b wants 0.42 um between them


def segment_ohm(w: float, l: float) -> float:
    return SHEET_OHM * l / (w + WIDTH_DELTA_UM) + 2 * CONTACT_OHM_UM / w


def rppd_array(
    w: float = 2.0,
    l: float = 2.0,
    series: int = 1,
    parallel: int = 1,
    taps: bool = False,
    spacing: float = 1.0,
) -> Cell:
    """rppd segments in a row, joined in series by Metal1 links, a dummy segment at each side."""
    check_size("w", w, W_MIN)
    check_size("l", l, L_MIN)
    check_count("series", series, 32)
    check_count("parallel", parallel, 32)
    if not isinstance(taps, bool):
        raise ParameterError("taps", f"{taps!r} is not true or false")
    if taps and series < 2:
        raise ParameterError("taps", "a chain of one segment has no tap")
    if isinstance(spacing, bool) or not isinstance(spacing, (int, float)) or spacing < SPACING_MIN - 1e-9:
        raise ParameterError("spacing", f"{spacing!r} um brings the segments' salicide blocks closer than Sal.b allows (least {SPACING_MIN} um)")

    pcell = {"w": f"{w}u", "l": f"{l}u", "b": 0}
    geometry = pcell_geometry("rppd", pcell)
    bottom, top = sorted(geometry.pin_boxes["Metal1"], key=lambda box: box.bottom)
    pitch = snap(w + spacing)

    nodes = ["P"] + [f"T{index}" if taps else f"n{index}" for index in range(1, series)] + ["N"]
    ports = ["P", "N"] + (nodes[1:-1] if taps else []) + ["DL", "DR", "SUB"]
    name = f"juro_rppd_w{round(w * 1000)}_l{round(l * 1000)}_s{series}_p{parallel}" + ("_t" if taps else "")
    cell = Cell(f"{name}_g{round(spacing * 1000)}", ports)
    cell.values["resistance_ohm"] = segment_ohm(w, l) * series / parallel

    params = {"w": f"{w}u", "l": f"{l}u", "b": 0, "m": 1}
    count = series * parallel
    for side, slot in (("DL", 0), ("DR", count + 1)):
        x = slot * pitch
        cell.devices.append(Device(f"rd{slot}", "rppd", (side, side, "SUB"), params, "rppd", pcell, db.DCplxTrans(x, 0)))
        plate = db.DBox(bottom.left + x, bottom.bottom, bottom.right + x, top.top)
        cell.add("Metal1", plate, side)
        cell.pins.append(Pin(side, "Metal1", plate))

    for unit in range(series):
        low, high = (nodes[unit], nodes[unit + 1]) if unit % 2 == 0 else (nodes[unit + 1], nodes[unit])
        for index in range(parallel):
            slot = 1 + unit * parallel + index
            trans = db.DCplxTrans(slot * pitch, 0)
            cell.devices.append(Device(f"r{slot}", "rppd", (low, high, "SUB"), params, "rppd", pcell, trans))

    # LINKS: each node joins the ends of the segments that meet at it
    for index, node in enumerate(nodes):
        units = [unit for unit in (index - 1, index) if 0 <= unit < series]
        on_top = (index % 2 == 1)
        pin = top if on_top else bottom
        first = 1 + min(units) * parallel
        last = max(units) * parallel + parallel
        bar = db.DBox(pin.left + first * pitch, pin.bottom, pin.right + last * pitch, pin.top)
        cell.add("Metal1", bar, node)
        if node in ports:
            cell.pins.append(Pin(node, "Metal1", bar))

    cell.boundary = geometry.bbox.dup()
    cell.boundary.right += (count + 1) * pitch
    return cell
