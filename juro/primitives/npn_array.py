import klayout.db as db

from juro.cell import Cell, Device, ParameterError, Pin, check_count
from juro.kit import pcell_geometry, snap

PINS = ("C", "B", "E", "SUB")
EMITTER_LENGTH = "0.9u"
EMITTER_WIDTH = "0.07u"
MAX_DEVICES = 16


def npn_array(
    emitters: int = 1,
    devices: int = 1,
    pitch: float | None = None,
) -> Cell:
    """Parallel npn13G2 devices in one row, C, B and E strapped on their own metal."""
    check_count("emitters", emitters, 10)
    check_count("devices", devices, MAX_DEVICES)

    pcell = {"Nx": emitters}
    geometry = pcell_geometry("npn13G2", pcell)
    width = geometry.bbox.width()
    if pitch is None:
        pitch = width
    if not isinstance(pitch, (int, float)) or pitch < width - 1e-6:
        raise ParameterError("pitch", f"{pitch!r} um is below the device width {width:.3f} um")
    pitch = snap(pitch)

    name = f"juro_npn_e{emitters}_n{devices}"
    if devices > 1:
        name += f"_p{round(pitch * 1000)}"
    cell = Cell(name, list(PINS))
    cell.values["emitters"] = emitters * devices
    params = {"Nx": emitters, "le": EMITTER_LENGTH, "we": EMITTER_WIDTH}
    for index in range(devices):
        trans = db.DCplxTrans(index * pitch, 0)
        cell.devices.append(Device(f"q{index + 1}", "npn13G2", PINS, params, "npn13G2", pcell, trans))

    # STRAPS
    for terminal in ("C", "B", "E"):
        layer, box = geometry.pins[terminal]
        strap = db.DBox(box.left, box.bottom, box.right + (devices - 1) * pitch, box.top)
        cell.add(layer, strap, terminal)
        cell.pins.append(Pin(terminal, layer, strap))

    cell.boundary = geometry.bbox.dup()
    cell.boundary.right += (devices - 1) * pitch
    return cell
