import os
import shutil
import sys
import tempfile
from dataclasses import dataclass
from functools import cache
from pathlib import Path

KITS = ("ihp-sg13g2",)

# GDS LAYERS
LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "nSD": (7, 0),
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "pSD": (14, 0),
    "Via1": (19, 0),
    "Via2": (29, 0),
    "Metal3": (30, 0),
    "NWell": (31, 0),
    "EmWind": (33, 0),
    "MIM": (36, 0),
    "Via3": (49, 0),
    "Metal4": (50, 0),
    "ThickGateOx": (44, 0),
    "HeatTrans": (51, 0),
    "Via4": (66, 0),
    "Metal5": (67, 0),
    "TopVia1": (125, 0),
    "TopMetal1": (126, 0),
    "PolyRes": (128, 0),
    "Vmim": (129, 0),
    "prBoundary": (189, 0),
}

METALS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1")
ROUTE_METALS = METALS
VIAS = {"Metal1": "Via1", "Metal2": "Via2", "Metal3": "Via3", "Metal4": "Via4", "Metal5": "TopVia1"}
LABEL_DATATYPE = 25
BOUNDARY = LAYERS["prBoundary"]

# DESIGN RULES USED BY THE GENERATORS (um)
CONT_SIZE = 0.16
CONT_SPACE = 0.18
CONT_IN_ACTIV = 0.07
PSD_OVER_ACTIV = 0.03
GRID = 0.005

# via from each metal to the one above: size, space, space inside an array of 3 x 3 or more,
# enclosure by the lower metal and by the upper one (V1 to V4 and TV1 of the design rules)
VIA_RULES = {
    "Metal1": (0.19, 0.22, 0.29, 0.05, 0.05),
    "Metal2": (0.19, 0.22, 0.29, 0.05, 0.05),
    "Metal3": (0.19, 0.22, 0.29, 0.05, 0.05),
    "Metal4": (0.19, 0.22, 0.29, 0.05, 0.05),
    "Metal5": (0.42, 0.42, 0.42, 0.10, 0.42),
}
METAL_WIDTH = {"Metal1": 0.16, "Metal2": 0.2, "Metal3": 0.2, "Metal4": 0.2, "Metal5": 0.2, "TopMetal1": 1.64}
METAL_AREA = {"Metal1": 0.09, "Metal2": 0.144, "Metal3": 0.144, "Metal4": 0.144, "Metal5": 0.144, "TopMetal1": 0.0}
METAL_SPACE = {"Metal1": 0.18, "Metal2": 0.21, "Metal3": 0.21, "Metal4": 0.21, "Metal5": 0.21, "TopMetal1": 1.64}
# wider spacing where either wire is wider than the second value and both run side by side for
# more than the third (M1.e and Mn.e)
METAL_WIDE_SPACE = {
    "Metal1": (0.22, 0.3, 1.0),
    **{metal: (0.24, 0.39, 1.0) for metal in ("Metal2", "Metal3", "Metal4", "Metal5")},
}
VIA_SIZE = VIA_RULES["Metal1"][0]


class KitError(ValueError):
    pass


def check_kit(name: str) -> None:
    if name not in KITS:
        raise KitError(f"unknown kit '{name}'; this machine has {', '.join(KITS)}")


def kit_root(name: str = "ihp-sg13g2") -> Path:
    check_kit(name)
    root = os.environ.get("PDK_ROOT", "")
    if not root:
        raise KitError("PDK_ROOT is not set")
    path = Path(root) / name
    if not path.is_dir():
        raise KitError(f"kit '{name}' not found under PDK_ROOT ({root})")
    return path


@cache
def pcell_library():
    """Load SG13_dev into the klayout module of plain python3."""
    python = kit_root() / "libs.tech" / "klayout" / "python"
    for folder in (python, python / "pycell4klayout-api" / "source" / "python"):
        if str(folder) not in sys.path:
            sys.path.append(str(folder))
    import klayout.db as db

    # The kit's library writes some modules, preprocessed, under a fixed name in the temp folder
    # and deletes them once imported, so two builds at once can delete each other's. Each build
    # imports it from a temp folder of its own.
    private = tempfile.mkdtemp(prefix="juro_pcells_")
    shared, tempfile.tempdir = tempfile.tempdir, private
    try:
        import sg13g2_pycell_lib  # noqa: F401  registers SG13_dev
    finally:
        tempfile.tempdir = shared
        shutil.rmtree(private, ignore_errors=True)

    library = db.Library.library_by_name("SG13_dev")
    if library is None:
        raise KitError("the kit's SG13_dev PCell library did not load")
    return library


def snap(value: float) -> float:
    return round(round(value / GRID) * GRID, 6)


@dataclass(frozen=True)
class PCellGeometry:
    bbox: object  # klayout.db.DBox
    pins: dict  # label text -> (layer name, DBox)
    pin_boxes: dict  # layer name -> every pin shape on it, labelled or not


def _key(params: dict) -> tuple:
    return tuple(sorted((name, str(value)) for name, value in params.items()))


def pcell_geometry(name: str, params: dict) -> PCellGeometry:
    return _pcell_geometry(name, _key(params))


@cache
def _pcell_geometry(name: str, key: tuple) -> PCellGeometry:
    import klayout.db as db

    pcell_library()
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name, "SG13_dev", dict(key))
    if cell is None:
        raise KitError(f"SG13_dev has no PCell '{name}'")

    # pin shapes are on datatype 2, their names on TEXT
    names = {}
    text_layer = layout.find_layer(63, 0)
    if text_layer is not None:
        for shape in cell.each_shape(text_layer):
            if shape.is_text():
                names[shape.text.string] = shape.text.position().to_dtype(layout.dbu)
    pins = {}
    pin_boxes = {}
    for layer in ("GatPoly",) + METALS:
        number, _ = LAYERS[layer]
        index = layout.find_layer(number, 2)
        if index is None:
            continue
        pin_boxes[layer] = tuple(shape.dbbox() for shape in cell.each_shape(index))
        for box in pin_boxes[layer]:
            for label, point in names.items():
                if label not in pins and box.contains(point) and layer in METALS:
                    pins[label] = (layer, box)
    return PCellGeometry(cell.dbbox(), pins, pin_boxes)


def pcell_metal(name: str, params: dict) -> tuple:
    """Drawn metal of a PCell as (layer, DBox, pin label or ''), the label where a labelled pin lies on it."""
    return _pcell_metal(name, _key(params))


@cache
def _pcell_metal(name: str, key: tuple) -> tuple:
    import klayout.db as db

    geometry = _pcell_geometry(name, key)
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name, "SG13_dev", dict(key))
    found = []
    for layer in METALS:
        index = layout.find_layer(*LAYERS[layer])
        if index is None:
            continue
        for polygon in db.Region(cell.begin_shapes_rec(index)).merged().each():
            box = polygon.bbox().to_dtype(layout.dbu)
            # a piece under a labelled pin of another metal (the npn's emitter contact) is that pin's too
            label = next((text for text, (pin_layer, pin) in geometry.pins.items() if pin_layer == layer and box.overlaps(pin)), "")
            label = label or next((text for text, (_, pin) in geometry.pins.items() if box.inside(pin)), "")
            found.append((layer, box, label))
    return tuple(found)


def pcell_drawn(name: str, params: dict, layer: str) -> tuple:
    """Drawn shapes of a PCell on one layer, merged, as DBoxes from left to right."""
    return _pcell_drawn(name, _key(params), layer)


@cache
def _pcell_drawn(name: str, key: tuple, layer: str) -> tuple:
    import klayout.db as db

    pcell_library()
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name, "SG13_dev", dict(key))
    index = layout.find_layer(*LAYERS[layer])
    if index is None:
        return ()
    boxes = [polygon.bbox().to_dtype(layout.dbu) for polygon in db.Region(cell.begin_shapes_rec(index)).merged().each()]
    return tuple(sorted(boxes, key=lambda box: (box.left, box.bottom)))
