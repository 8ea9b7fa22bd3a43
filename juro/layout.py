import klayout.db as db

from juro.cell import Cell
from juro.kit import BOUNDARY, LABEL_DATATYPE, LAYERS, pcell_library

DBU = 0.001


def build_layout(top: Cell) -> db.Layout:
    pcell_library()
    layout = db.Layout()
    layout.dbu = DBU
    made = {}
    top_cell = _make(layout, top, made)
    for label in top.labels:
        number, _ = LAYERS[label.layer]
        index = layout.layer(number, LABEL_DATATYPE)
        top_cell.shapes(index).insert(db.DText(label.text, db.DTrans(label.position)))
    top_cell.shapes(layout.layer(*BOUNDARY)).insert(top.boundary)
    return layout


def write_gds(top: Cell, path) -> None:
    build_layout(top).write(str(path))


def _make(layout: db.Layout, cell: Cell, made: dict) -> db.Cell:
    if cell.name in made:
        return made[cell.name]
    target = layout.create_cell(cell.name)
    made[cell.name] = target
    pcells = {}
    for device in cell.devices:
        key = (device.pcell, tuple(sorted(device.pcell_params.items())))
        if key not in pcells:
            pcells[key] = layout.create_cell(device.pcell, "SG13_dev", dict(device.pcell_params))
        target.insert(db.DCellInstArray(pcells[key].cell_index(), device.trans))
    for shape in cell.shapes:
        target.shapes(layout.layer(*LAYERS[shape.layer])).insert(shape.box)
    for placement in cell.placements:
        child = _make(layout, placement.cell, made)
        target.insert(db.DCellInstArray(child.cell_index(), placement.trans))
    return target
