import math
import re
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from juro.kit import KitError, METAL_WIDTH, ROUTE_METALS, check_kit

ORIENTATIONS = ("R0", "R90", "R180", "R270", "MX", "MY")
NAME = re.compile(r"^[A-Za-z_][A-Za-z0-9_\[\]]*$")
TOP_KEYS = {"cell", "kit", "ports", "reserved", "ring", "instance", "route", "trunk", "pin"}
RING_KEYS = {"net", "width", "clearance"}
INSTANCE_KEYS = {"name", "primitive", "cell", "params", "at", "orientation", "pins"}
ROUTE_KEYS = {"from", "to", "layer", "width", "waypoints"}
TRUNK_KEYS = {"net", "layer", "drop", "y", "width", "pins"}
PIN_KEYS = {"port", "from", "layer", "side", "width", "waypoints"}
SIDES = ("left", "right", "bottom", "top")
REACH_UM = 10000.0  # no cell of ours nears 10 mm; the 32-bit database at 1 nm ends near 2.1 m


class DescriptionError(Exception):
    def __init__(self, path, key: str, reason: str):
        super().__init__(f"{path}: {key}: {reason}" if key else f"{path}: {reason}")
        self.path = Path(path)
        self.key = key
        self.reason = reason


@dataclass
class Ring:
    net: str
    width: float = 0.6
    clearance: float = 1.0


@dataclass
class Instance:
    name: str
    primitive: str
    cell: str
    params: dict
    at: tuple[float, float]
    orientation: str
    pins: dict[str, str]
    key: str


@dataclass
class Route:
    start: str
    end: str
    layers: list[str]  # one metal for each leg between the ends and waypoints
    width: float
    waypoints: list[tuple[float, float]]
    key: str


@dataclass
class Trunk:
    net: str
    layer: str
    drop: str
    y: float
    width: float
    pins: list[tuple[str, float | None]]  # INSTANCE.PIN and the x of its drop, or None for the pin's centre
    key: str


@dataclass
class EdgePin:
    port: str
    start: str
    layers: list[str]  # one metal for each leg, the last one running straight to the side
    side: str
    width: float
    key: str
    waypoints: list[tuple[float, float]] = field(default_factory=list)


@dataclass
class Description:
    path: Path
    cell: str
    kit: str
    ports: list[str]
    reserved: list[str]
    ring: Ring | None
    instances: list[Instance] = field(default_factory=list)
    routes: list[Route] = field(default_factory=list)
    trunks: list[Trunk] = field(default_factory=list)
    pins: list[EdgePin] = field(default_factory=list)

    def error(self, key: str, reason: str) -> DescriptionError:
        return DescriptionError(self.path, key, reason)


def read(path) -> Description:
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise DescriptionError(path, "", "no such file") from None
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise DescriptionError(path, "", f"not valid TOML ({error})") from None

    def fail(key, reason):
        return DescriptionError(path, key, reason)

    _known(data, TOP_KEYS, "", fail)
    cell = _name(data, "cell", "cell", "a cell name", fail)
    kit = _text(data, "kit", "kit", fail)
    try:
        check_kit(kit)
    except KitError as error:
        raise fail("kit", str(error)) from None

    ports = data.get("ports")
    if not isinstance(ports, list) or not ports or not all(isinstance(p, str) and NAME.match(p) for p in ports):
        raise fail("ports", "must be a list of port names")
    if len(set(ports)) != len(ports):
        raise fail("ports", "a port is listed twice")

    reserved = data.get("reserved", [])
    if not isinstance(reserved, list) or not all(isinstance(p, str) for p in reserved):
        raise fail("reserved", "must be a list of port names")
    for port in reserved:
        if port not in ports:
            raise fail("reserved", f"{port} is not a port")

    ring = None
    if "ring" in data:
        table = data["ring"]
        if not isinstance(table, dict):
            raise fail("ring", "must be a table")
        _known(table, RING_KEYS, "ring", fail)
        ring = Ring(
            net=_text(table, "net", "ring.net", fail),
            width=_number(table, "width", "ring.width", fail, Ring.width),
            clearance=_number(table, "clearance", "ring.clearance", fail, Ring.clearance),
        )

    instances = []
    for index, table in enumerate(_tables(data, "instance", fail)):
        instances.append(_instance(table, f"instance[{index}]", fail))
    if not instances:
        raise fail("instance", "the cell places nothing")
    _once([instance.name for instance in instances], "instance", "the name '{}' is used twice", fail)

    routes = [_route(table, f"route[{index}]", fail) for index, table in enumerate(_tables(data, "route", fail))]
    trunks = [_trunk(table, f"trunk[{index}]", fail) for index, table in enumerate(_tables(data, "trunk", fail))]
    _once([trunk.net for trunk in trunks], "trunk", "net {} has two trunks", fail)
    pins = [_edge_pin(table, f"pin[{index}]", ports, fail) for index, table in enumerate(_tables(data, "pin", fail))]
    _once([pin.port for pin in pins], "pin", "port {} is brought to the edge twice", fail)
    return Description(path, cell, kit, ports, reserved, ring, instances, routes, trunks, pins)


def _instance(table: dict, key: str, fail) -> Instance:
    _known(table, INSTANCE_KEYS, key, fail)
    name = _name(table, "name", f"{key}.name", "an instance name", fail)
    key = f"instance.{name}"
    primitive = table.get("primitive", "")
    cell = table.get("cell", "")
    if bool(primitive) == bool(cell) or not isinstance(primitive, str) or not isinstance(cell, str):
        raise fail(key, "give either a primitive or a cell")
    if cell and not NAME.match(cell):
        raise fail(f"{key}.cell", f"'{cell}' is not a cell name")
    params = table.get("params", {})
    if not isinstance(params, dict):
        raise fail(f"{key}.params", "must be a table")
    if cell and params:
        raise fail(f"{key}.params", "a placed cell takes no parameters")
    at = table.get("at", [0, 0])
    if not _point(at):
        raise fail(f"{key}.at", "must be [x, y] in um")
    _reach(at, f"{key}.at", fail)
    for param, value in params.items():
        if isinstance(value, (int, float)) and not isinstance(value, bool):
            _reach([value], f"{key}.params.{param}", fail)
    orientation = table.get("orientation", "R0")
    if orientation not in ORIENTATIONS:
        raise fail(f"{key}.orientation", f"'{orientation}' is not one of {', '.join(ORIENTATIONS)}")
    pins = table.get("pins", {})
    if not isinstance(pins, dict) or not all(isinstance(v, str) and NAME.match(v) for v in pins.values()):
        raise fail(f"{key}.pins", "must map each pin to a net name")
    return Instance(name, primitive, cell, params, (float(at[0]), float(at[1])), orientation, pins, key)


def _route(table: dict, key: str, fail) -> Route:
    _known(table, ROUTE_KEYS, key, fail)
    ends = []
    for end in ("from", "to"):
        pin = _text(table, end, f"{key}.{end}", fail)
        if pin != "ring" and pin.count(".") != 1:
            raise fail(f"{key}.{end}", f"'{pin}' is neither INSTANCE.PIN nor ring")
        ends.append(pin)
    if ends[0] == ends[1]:
        raise fail(key, f"runs from {ends[0]} to itself")
    width = _number(table, "width", f"{key}.width", fail, None)
    points = _waypoints(table, key, fail)
    layers = _layers(table, len(points) + 1, width, key, fail)
    return Route(ends[0], ends[1], layers, width, points, key)


def _waypoints(table: dict, key: str, fail) -> list[tuple[float, float]]:
    points = table.get("waypoints", [])
    if not isinstance(points, list) or not all(_point(point) for point in points):
        raise fail(f"{key}.waypoints", "must be a list of [x, y] in um")
    for point in points:
        _reach(point, f"{key}.waypoints", fail)
    return [(float(x), float(y)) for x, y in points]


def _layers(table: dict, legs: int, width: float, key: str, fail) -> list[str]:
    layers = table.get("layer")
    if isinstance(layers, str):
        layers = [layers] * legs
    if not isinstance(layers, list) or not layers:
        raise fail(f"{key}.layer", "missing" if layers is None else "must be a metal, or a list of one metal for each leg")
    if len(layers) != legs:
        raise fail(f"{key}.layer", f"{len(layers)} metals for {legs} legs")
    for layer in layers:
        _metal(layer, width, f"{key}.layer", fail)
    return layers


def _metal(layer, width: float, key: str, fail) -> str:
    if layer not in ROUTE_METALS:
        raise fail(key, f"{layer!r} is not one of {', '.join(ROUTE_METALS)}")
    if width < METAL_WIDTH[layer] - 1e-9:
        raise fail(key, f"a width of {width:g} um is under {layer}'s least {METAL_WIDTH[layer]} um")
    return layer


def _trunk(table: dict, key: str, fail) -> Trunk:
    _known(table, TRUNK_KEYS, key, fail)
    net = _name(table, "net", f"{key}.net", "a net name", fail)
    key = f"trunk.{net}"
    width = _number(table, "width", f"{key}.width", fail, None)
    layers = [_metal(_text(table, name, f"{key}.{name}", fail), width, f"{key}.{name}", fail) for name in ("layer", "drop")]
    if layers[0] == layers[1]:
        raise fail(f"{key}.drop", "the drops need a metal of their own, not the trunk's")
    y = table.get("y")
    if isinstance(y, bool) or not isinstance(y, (int, float)):
        raise fail(f"{key}.y", "must be a position in um")
    _reach([y], f"{key}.y", fail)
    entries = table.get("pins")
    if not isinstance(entries, list) or len(entries) < 2:
        raise fail(f"{key}.pins", "must list two pins at least")
    pins = []
    for entry in entries:
        pin, _, place = entry.partition("@") if isinstance(entry, str) else ("", "", "")
        if pin.count(".") != 1:
            raise fail(f"{key}.pins", f"{entry!r} is not INSTANCE.PIN or INSTANCE.PIN@X")
        x = None
        if place:
            try:
                x = float(place)
            except ValueError:
                raise fail(f"{key}.pins", f"{entry!r} gives no x in um after @") from None
            _reach([x], f"{key}.pins", fail)
        if any(pin == other for other, _ in pins):
            raise fail(f"{key}.pins", f"{pin} is listed twice")
        pins.append((pin, x))
    return Trunk(net, layers[0], layers[1], float(y), width, pins, key)


def _edge_pin(table: dict, key: str, ports: list[str], fail) -> EdgePin:
    _known(table, PIN_KEYS, key, fail)
    port = _text(table, "port", f"{key}.port", fail)
    if port not in ports:
        raise fail(f"{key}.port", f"{port} is not a port")
    key = f"pin.{port}"
    start = _text(table, "from", f"{key}.from", fail)
    if start.count(".") != 1:
        raise fail(f"{key}.from", f"'{start}' is not INSTANCE.PIN")
    width = _number(table, "width", f"{key}.width", fail, None)
    points = _waypoints(table, key, fail)
    layers = _layers(table, len(points) + 1, width, key, fail)
    side = _text(table, "side", f"{key}.side", fail)
    if side not in SIDES:
        raise fail(f"{key}.side", f"'{side}' is not one of {', '.join(SIDES)}")
    return EdgePin(port, start, layers, side, width, key, points)


def _once(values: list, key: str, reason: str, fail) -> None:
    for value in values:
        if values.count(value) > 1:
            raise fail(key, reason.format(value))


def _known(table: dict, keys: set, where: str, fail) -> None:
    for name in table:
        if name not in keys:
            raise fail(f"{where}.{name}" if where else name, "unknown key")


def _tables(data: dict, name: str, fail) -> list:
    tables = data.get(name, [])
    if not isinstance(tables, list) or not all(isinstance(t, dict) for t in tables):
        raise fail(name, f"must be an array of tables ([[{name}]])")
    return tables


def _text(table: dict, name: str, key: str, fail) -> str:
    value = table.get(name)
    if not isinstance(value, str) or not value:
        raise fail(key, "missing" if value is None else "must be a non-empty string")
    return value


def _name(table: dict, name: str, key: str, what: str, fail) -> str:
    value = _text(table, name, key, fail)
    if not NAME.match(value):
        raise fail(key, f"'{value}' is not {what}")
    return value


def _number(table: dict, name: str, key: str, fail, default) -> float:
    value = table.get(name, default)
    if value is None:
        raise fail(key, "missing")
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not value > 0:
        raise fail(key, f"{value!r} must be a positive number in um")
    _reach([value], key, fail)
    return float(value)


def _point(value) -> bool:
    return (
        isinstance(value, list)
        and len(value) == 2
        and all(isinstance(v, (int, float)) and not isinstance(v, bool) for v in value)
    )


def _reach(values, key: str, fail) -> None:
    for value in values:
        if not math.isfinite(value):
            raise fail(key, f"{value!r} is not a finite number")
        if abs(value) > REACH_UM:
            raise fail(key, f"{value!r} is beyond the layout's reach of {REACH_UM:g} um")
