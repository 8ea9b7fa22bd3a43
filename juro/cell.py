from dataclasses import dataclass, field

import klayout.db as db


class ParameterError(ValueError):
    """A primitive parameter outside its range; key names the parameter."""

    def __init__(self, key: str, reason: str):
        super().__init__(f"{key}: {reason}")
        self.key = key
        self.reason = reason


def check_size(name: str, value, least: float) -> None:
    """A size in um on the 5 nm grid, at least the kit's minimum."""
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ParameterError(name, f"{value!r} is not a size in um")
    if value < least - 1e-9:
        raise ParameterError(name, f"{value} um is below the kit's minimum {least} um")
    if abs(value / 0.005 - round(value / 0.005)) > 1e-6:
        raise ParameterError(name, f"{value} um is off the 5 nm grid")


def check_count(name: str, value, most: int) -> None:
    if isinstance(value, bool) or not isinstance(value, int) or not 1 <= value <= most:
        raise ParameterError(name, f"{value!r} is out of range 1 to {most}")


@dataclass
class Device:
    name: str
    model: str
    nets: tuple[str, ...]  # in the model's terminal order
    params: dict[str, object]
    pcell: str
    pcell_params: dict[str, object]
    trans: db.DCplxTrans


@dataclass
class Shape:
    layer: str
    box: db.DBox
    net: str = ""


@dataclass
class Pin:
    net: str
    layer: str
    box: db.DBox
    edge: bool = False  # drawn out to the cell's side for the level above


@dataclass
class Label:
    text: str
    layer: str
    position: db.DPoint


@dataclass
class Placement:
    name: str
    cell: "Cell"
    trans: db.DCplxTrans
    nets: dict[str, str]  # subcell port -> net of the parent


@dataclass
class Cell:
    name: str
    ports: list[str]
    devices: list[Device] = field(default_factory=list)
    shapes: list[Shape] = field(default_factory=list)
    pins: list[Pin] = field(default_factory=list)
    placements: list[Placement] = field(default_factory=list)
    labels: list[Label] = field(default_factory=list)
    boundary: db.DBox = field(default_factory=db.DBox)
    values: dict[str, float] = field(default_factory=dict)
    reserved: list[str] = field(default_factory=list)  # ports that connect to nothing yet

    def add(self, layer: str, box: db.DBox, net: str = "") -> None:
        self.shapes.append(Shape(layer, box, net))

    def pins_of(self, net: str) -> list[Pin]:
        return [pin for pin in self.pins if pin.net == net]

    def extent(self) -> db.DBox:
        box = self.boundary.dup()
        for shape in self.shapes:
            box += shape.box
        for device in self.devices:
            box += device_outline(device)
        for placement in self.placements:
            box += placement.cell.extent().transformed(placement.trans)
        return box


def device_outline(device: Device) -> db.DBox:
    from juro.kit import pcell_geometry

    return pcell_geometry(device.pcell, device.pcell_params).bbox.transformed(device.trans)
