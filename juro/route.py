import math

import klayout.db as db

from juro.cell import Cell, Pin
from juro.kit import (GRID, METAL_AREA, METAL_SPACE, METAL_WIDE_SPACE, METAL_WIDTH, METALS, VIA_RULES, VIAS,
                      pcell_metal, snap)

PAD_MIN = 0.4  # a via landing pad meets every metal's minimum area at this size
PCELL_TERMINALS = ("C", "B", "E")  # the pin labels of npn13G2, in the model's terminal order


class RouteError(ValueError):
    def __init__(self, key: str, reason: str):
        super().__init__(f"{key}: {reason}")
        self.key = key
        self.reason = reason


class Wiring:
    """The metal that routes add to one cell, each piece with its net and the key that drew it."""

    def __init__(self, top: Cell):
        self.top = top
        self.pieces: list[tuple[str, db.DBox, str, str]] = []

    def add(self, layer: str, box: db.DBox, net: str, key: str) -> None:
        box = _snapped(box)
        self.top.add(layer, box, net)
        self.pieces.append((layer, box, net, key))

    def wire(self, layer: str, start: db.DPoint, end: db.DPoint, width: float, net: str, key: str,
             extend: tuple[bool, bool] = (False, False)) -> None:
        """A straight or L-shaped wire, horizontal first, squared off at its corner.

        Its two ends stop at the points unless extend says otherwise: an end on a pin lies on the
        via pad there, and reaching past it would only bring the metal nearer the device's others.
        """
        half = width / 2
        corner = db.DPoint(end.x, start.y)
        legs = [(start, corner, extend[0], start != end and corner != end), (corner, end, corner != start, extend[1])]
        for p, q, grow_p, grow_q in legs:
            if p == q:
                continue
            low, high = (p, q) if (p.x, p.y) < (q.x, q.y) else (q, p)
            grow_low, grow_high = (grow_p, grow_q) if low is p else (grow_q, grow_p)
            if p.y == q.y:
                box = db.DBox(low.x - half * grow_low, p.y - half, high.x + half * grow_high, p.y + half)
            else:
                box = db.DBox(p.x - half, low.y - half * grow_low, p.x + half, high.y + half * grow_high)
            self.add(layer, box, net, key)

    def via_stack(self, start: str, end: str, centre: db.DPoint, size: float, net: str, key: str,
                  pin: db.DBox | None = None) -> None:
        """Vias and landing pads from one metal to another at centre.

        On a pin narrower than the pad, the pad keeps to the pin's width across it, widened only to
        the least that the vias need, so that it does not reach towards the device's other metal.
        Each metal's pad is at least as large as the vias on either side of it and its own width
        rule need (TopMetal1's is 1.64 um).
        """
        first, last = sorted((METALS.index(start), METALS.index(end)))
        if first == last:
            return
        pads = {}
        for level in range(first, last + 1):
            metal = METALS[level]
            least = METAL_WIDTH[metal]
            if level < last:
                via, _, _, below, _ = VIA_RULES[metal]
                least = max(least, via + 2 * below)
            if level > first:
                via, _, _, _, above = VIA_RULES[METALS[level - 1]]
                least = max(least, via + 2 * above)
            across_x = across_y = max(size, least)
            if pin is not None:
                if pin.width() < across_x:
                    across_x = max(pin.width(), least)
                if pin.height() < across_y:
                    across_y = max(pin.height(), least)
            # a pad kept thin across a pin grows along it to the metal's least area
            area = METAL_AREA[metal] + 0.01
            if across_x * across_y < area:
                if across_x <= across_y:
                    across_y = math.ceil(area / across_x / (2 * GRID)) * 2 * GRID
                else:
                    across_x = math.ceil(area / across_y / (2 * GRID)) * 2 * GRID
            pads[metal] = _snapped(db.DBox(centre, centre).enlarged(across_x / 2, across_y / 2))
            self.add(metal, pads[metal], net, key)
        for level in range(first, last):
            metal = METALS[level]
            via, space, crowded, below, above = VIA_RULES[metal]
            room = pads[metal] & pads[METALS[level + 1]]
            inner_x = room.width() - 2 * max(below, above)
            inner_y = room.height() - 2 * max(below, above)
            columns, rows = _via_count(inner_x, via, space), _via_count(inner_y, via, space)
            if columns >= 3 and rows >= 3:
                space = crowded
                columns, rows = _via_count(inner_x, via, space), _via_count(inner_y, via, space)
            for i in range(columns):
                for j in range(rows):
                    x = snap(centre.x - _span(columns, via, space) / 2 + i * (via + space))
                    y = snap(centre.y - _span(rows, via, space) / 2 + j * (via + space))
                    self.top.add(VIAS[metal], db.DBox(x, y, x + via, y + via), net)


# ROUTES

def draw_route(wiring: Wiring, route, start: Pin, end: Pin, net: str) -> None:
    """Legs between the ends and the waypoints, each on its own metal, with a via stack where two meet."""
    points = [start.box.center()] + [db.DPoint(x, y) for x, y in route.waypoints] + [end.box.center()]
    last = len(points) - 2
    size = max(route.width, PAD_MIN)
    for index, (a, b) in enumerate(zip(points, points[1:])):
        wiring.wire(route.layers[index], a, b, route.width, net, route.key, (index > 0, index < last))
        if index > 0 and route.layers[index] != route.layers[index - 1]:
            wiring.via_stack(route.layers[index - 1], route.layers[index], a, size, net, route.key)
    wiring.via_stack(start.layer, route.layers[0], points[0], size, net, route.key, start.box)
    wiring.via_stack(end.layer, route.layers[-1], points[-1], size, net, route.key, end.box)


def draw_trunk(wiring: Wiring, trunk, ends: list[tuple[Pin, float | None]]) -> None:
    """A horizontal trunk at trunk.y with a vertical drop from each pin."""
    size = max(trunk.width, PAD_MIN)
    xs = []
    for pin, x in ends:
        centre = pin.box.center()
        x = centre.x if x is None else x
        if not pin.box.left - 1e-6 <= x <= pin.box.right + 1e-6:
            raise RouteError(trunk.key, f"x = {x:g} um lies outside the pin {pin.net} ({pin.box.left:g} to {pin.box.right:g} um)")
        start = db.DPoint(x, centre.y)
        stop = db.DPoint(x, trunk.y)
        wiring.wire(trunk.drop, start, stop, trunk.width, trunk.net, trunk.key)
        wiring.via_stack(pin.layer, trunk.drop, start, size, trunk.net, trunk.key, pin.box)
        wiring.via_stack(trunk.drop, trunk.layer, stop, size, trunk.net, trunk.key)
        xs.append(x)
    left, right = min(xs), max(xs)
    wiring.wire(trunk.layer, db.DPoint(left, trunk.y), db.DPoint(right, trunk.y), trunk.width, trunk.net, trunk.key)


def draw_edge_pin(wiring: Wiring, pin_entry, start: Pin, outline: db.DBox) -> Pin:
    """A wire from an instance's pin out to one side of the cell, where the port's label sits.

    It runs through the waypoints, if any, like a route, and straight to the side from the last one.
    """
    points = [start.box.center()] + [db.DPoint(x, y) for x, y in pin_entry.waypoints]
    last = points[-1]
    half = pin_entry.width / 2
    if pin_entry.side in ("left", "right"):
        x = outline.left if pin_entry.side == "left" else outline.right
        points.append(db.DPoint(x, last.y))
        tip = db.DBox(x - half, last.y - half, x + half, last.y + half)
    else:
        y = outline.bottom if pin_entry.side == "bottom" else outline.top
        points.append(db.DPoint(last.x, y))
        tip = db.DBox(last.x - half, y - half, last.x + half, y + half)
    layers, size, key = pin_entry.layers, max(pin_entry.width, PAD_MIN), pin_entry.key
    for index, (a, b) in enumerate(zip(points, points[1:])):
        wiring.wire(layers[index], a, b, pin_entry.width, pin_entry.port, key, (index > 0, index < len(points) - 2))
        if index > 0 and layers[index] != layers[index - 1]:
            wiring.via_stack(layers[index - 1], layers[index], a, size, pin_entry.port, key)
    wiring.via_stack(start.layer, layers[0], points[0], size, pin_entry.port, key, start.box)
    return Pin(pin_entry.port, layers[-1], _snapped(tip), edge=True)


# SHORTS AND SPACING

def check_wiring(wiring: Wiring) -> None:
    """Refuse a wire that touches, or comes closer than the metal's spacing to, metal of another net.

    Each piece is held against the placed cells and against the pieces drawn before it, so the
    route or trunk that comes second is the one named.
    """
    shapes = {layer: [] for layer in METAL_SPACE}
    for layer, box, net in _placed_metal(wiring.top, db.DCplxTrans(), lambda net: net):
        shapes[layer].append((box, net))

    for layer, box, net, key in wiring.pieces:
        if layer not in METAL_SPACE:
            continue
        widest = METAL_SPACE[layer] if layer not in METAL_WIDE_SPACE else METAL_WIDE_SPACE[layer][0]
        reach = box.enlarged(widest - 1e-6, widest - 1e-6)
        for other, other_net in shapes[layer]:
            if other_net == net or not reach.overlaps(other):
                continue
            space = _space(layer, box, other)
            if box.enlarged(space - 1e-6, space - 1e-6).overlaps(other):
                raise RouteError(key, f"its {layer} at ({box.center().x:.3f}, {box.center().y:.3f}) comes within "
                                      f"{space} um of net {other_net}")
        shapes[layer].append((box, net))


def _space(layer: str, box: db.DBox, other: db.DBox) -> float:
    if layer not in METAL_WIDE_SPACE:
        return METAL_SPACE[layer]
    space, width, run = METAL_WIDE_SPACE[layer]
    wide = max(min(box.width(), box.height()), min(other.width(), other.height())) > width
    side_by_side = max(min(box.right, other.right) - max(box.left, other.left),
                       min(box.top, other.top) - max(box.bottom, other.bottom)) > run
    return space if wide and side_by_side else METAL_SPACE[layer]


def _placed_metal(cell: Cell, trans: db.DCplxTrans, name_of, prefix: str = "") -> list:
    """Metal of every placement below cell, each piece with its net in the top cell's terms."""
    found = []
    for placement in cell.placements:
        child = placement.cell
        here = trans * placement.trans
        outer = {port: name_of(placement.nets[port]) for port in child.ports}
        inner = f"{prefix}{placement.name}/"

        def child_net(net: str, outer=outer, inner=inner) -> str:
            return outer.get(net) or inner + net

        local = [(shape.layer, shape.box, shape.net or "?") for shape in child.shapes if shape.layer in METAL_SPACE]
        for device in child.devices:
            for layer, box, label in pcell_metal(device.pcell, device.pcell_params):
                if layer not in METAL_SPACE:
                    continue
                box = box.transformed(device.trans)
                net = device.nets[PCELL_TERMINALS.index(label)] if label in PCELL_TERMINALS else ""
                if not net:
                    net = next((s.net for s in child.shapes if s.layer == layer and s.net and s.box.overlaps(box)), "")
                local.append((layer, box, net or f"{device.name}?"))
        found += [(layer, box.transformed(here), child_net(net)) for layer, box, net in local]
        found += _placed_metal(child, here, child_net, inner)
    return found


def _via_count(length: float, via: float, space: float) -> int:
    return max(1, int((length - via + 1e-9) // (via + space)) + 1)


def _span(count: int, via: float, space: float) -> float:
    return count * via + (count - 1) * space


def _snapped(box: db.DBox) -> db.DBox:
    return db.DBox(snap(box.left), snap(box.bottom), snap(box.right), snap(box.top))
