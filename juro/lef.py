import klayout.db as db

from juro.kit import BOUNDARY, LABEL_DATATYPE, LAYERS, METALS


def lef(layout: db.Layout, cell_name: str, ports: list[str], source: str) -> str:
    cell = layout.cell(cell_name)
    boundary = db.Region(cell.begin_shapes_rec(layout.layer(*BOUNDARY))).bbox().to_dtype(layout.dbu)
    if boundary.empty():
        boundary = cell.dbbox()

    pins = {port: [] for port in ports}
    obstructions = []
    for metal in METALS:
        number, datatype = LAYERS[metal]
        region = db.Region(cell.begin_shapes_rec(layout.layer(number, datatype))).merged()
        labels = [
            shape.text
            for shape in cell.each_shape(layout.layer(number, LABEL_DATATYPE))
            if shape.is_text() and shape.text.string in pins
        ]
        for polygon in region.each():
            owner = next((label.string for label in labels if polygon.inside(label.position())), None)
            target = pins[owner] if owner else obstructions
            for piece in polygon.decompose_trapezoids():
                target.append((metal, piece.bbox().to_dtype(layout.dbu)))

    lines = [
        f"# {cell_name}: written by juro from {source}",
        "VERSION 5.8 ;",
        'BUSBITCHARS "[]" ;',
        'DIVIDERCHAR "/" ;',
        "UNITS",
        "  DATABASE MICRONS 1000 ;",
        "END UNITS",
        "",
        f"MACRO {cell_name}",
        "  CLASS BLOCK ;",
        f"  ORIGIN {-boundary.left:.3f} {-boundary.bottom:.3f} ;",
        f"  FOREIGN {cell_name} {boundary.left:.3f} {boundary.bottom:.3f} ;",
        f"  SIZE {boundary.width():.3f} BY {boundary.height():.3f} ;",
    ]
    for port in ports:
        if not pins[port]:
            raise ValueError(f"{cell_name}: port {port} has no labelled metal")
        lines += [f"  PIN {port}", "    DIRECTION INOUT ;"]
        if _use(port):
            lines.append(f"    USE {_use(port)} ;")
        lines.append("    PORT")
        lines += _rects(pins[port], "      ")
        lines += ["    END", f"  END {port}"]
    if obstructions:
        lines.append("  OBS")
        lines += _rects(obstructions, "    ")
        lines.append("  END")
    lines += [f"END {cell_name}", "", "END LIBRARY", ""]
    return "\n".join(lines)


def _rects(items: list, indent: str) -> list[str]:
    lines = []
    layer = None
    for metal, box in sorted(items, key=lambda item: (METALS.index(item[0]), item[1].left, item[1].bottom)):
        if metal != layer:
            lines.append(f"{indent}LAYER {metal} ;")
            layer = metal
        lines.append(f"{indent}  RECT {box.left:.3f} {box.bottom:.3f} {box.right:.3f} {box.top:.3f} ;")
    return lines


def _use(port: str) -> str:
    if port in ("GND", "VSS", "CBB_RTN"):
        return "GROUND"
    if port.startswith("VCC") or port.startswith("VDD"):
        return "POWER"
    return ""
