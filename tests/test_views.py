import re

import klayout.db as db


def test_netlist_uses_kit_device_with_pcell_parameters(built):
    text = (built / "spice" / "juro_npn_x10.spice").read_text()
    assert "Xq1 C B E SUB npn13G2 Nx=10 le=0.9u we=0.07u" in text
    assert ".subckt juro_npn_x10 C B E GND" in text
    assert "Xq C B E GND juro_npn_e10_n1" in text


def test_gds_has_labels_boundary_and_pcell(built):
    layout = db.Layout()
    layout.read(str(built / "gds" / "juro_npn_x4.gds"))
    top = layout.cell("juro_npn_x4")
    labels = {}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        for shape in top.each_shape(index):
            if shape.is_text():
                labels[shape.text.string] = (info.layer, info.datatype)
    assert labels == {"C": (8, 25), "B": (8, 25), "E": (10, 25), "GND": (8, 25)}
    boundary = db.Region(top.shapes(layout.layer(189, 0)))
    assert boundary.count() == 1
    assert boundary.bbox() == top.bbox()
    emitters = db.Region(top.begin_shapes_rec(layout.layer(33, 0)))
    assert emitters.count() == 4


def test_lef_pins_sit_on_labelled_metal(built):
    text = (built / "lef" / "juro_npn_x10.lef").read_text()
    assert "CLASS BLOCK ;" in text
    pins = re.findall(r"PIN (\w+)\n.*?LAYER (\w+)", text, re.S)
    assert dict(pins) == {"C": "Metal1", "B": "Metal1", "E": "Metal2", "GND": "Metal1"}
    width, height = map(float, re.search(r"SIZE ([\d.]+) BY ([\d.]+)", text).groups())
    layout = db.Layout()
    layout.read(str(built / "gds" / "juro_npn_x10.gds"))
    box = layout.cell("juro_npn_x10").dbbox()
    assert (width, height) == (round(box.width(), 3), round(box.height(), 3))
    assert "OBS" in text
