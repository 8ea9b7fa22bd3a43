import klayout.db as db

from juro import description as desc
from juro.cell import Cell, Label, ParameterError, Pin, Placement, device_outline
from juro.kit import ROUTE_METALS, METALS
from juro.primitives import PRIMITIVES
from juro.primitives.guard_ring import guard_ring
from juro.route import RouteError, Wiring, check_wiring, draw_edge_pin, draw_route, draw_trunk

ROTATIONS = {"R0": (0, False), "R90": (90, False), "R180": (180, False), "R270": (270, False),
             "MX": (0, True), "MY": (180, True)}


def compile_file(path, stack: tuple = ()) -> Cell:
    description = desc.read(path)
    return compile_description(description, stack)


def compile_description(description: desc.Description, stack: tuple = ()) -> Cell:
    fail = description.error
    top = Cell(description.cell, list(description.ports))
    top.reserved = list(description.reserved)

    # INSTANCES
    placed = {}
    for instance in description.instances:
        child = _generate(description, instance, stack)
        for pin in instance.pins:
            if pin not in child.ports:
                raise fail(f"{instance.key}.pins.{pin}", f"{child.name} has no pin {pin}")
        for port in child.ports:
            if port not in instance.pins:
                raise fail(f"{instance.key}.pins", f"pin {port} is on no net")
        angle, mirror = ROTATIONS[instance.orientation]
        trans = db.DCplxTrans(1.0, angle, mirror, instance.at[0], instance.at[1])
        placement = Placement(instance.name, child, trans, dict(instance.pins))
        top.placements.append(placement)
        placed[instance.name] = placement
    _refuse_overlaps(description, top.placements)

    # SUBSTRATE AND RING
    substrate = _substrate_nets(top)
    if description.ring:
        ring_net = description.ring.net
        for net in substrate:
            if net != ring_net:
                raise fail("ring.net", f"a device's substrate is on {net}, not on the ring's net {ring_net}")
        inner = db.DBox()
        for placement in top.placements:
            inner += placement.cell.extent().transformed(placement.trans)
        clearance = description.ring.clearance
        try:
            ring = guard_ring(inner.enlarged(clearance, clearance), description.ring.width)
        except ParameterError as error:
            raise fail(f"ring.{error.key}", error.reason) from None
        top.placements.append(Placement("ring", ring, db.DCplxTrans(), {"SUB": ring_net}))
    elif len(substrate) > 1:
        raise fail("instance", f"devices sit on two substrate nets ({', '.join(sorted(substrate))})")

    # NETS
    count = {}
    for placement in top.placements:
        for net in placement.nets.values():
            count[net] = count.get(net, 0) + 1
    for port in top.ports:
        count[port] = count.get(port, 0) + 1
    for port in description.reserved:
        if count[port] > 1:
            raise fail("reserved", f"port {port} is reserved but connects to an instance")
        count[port] = 2
    for net, number in sorted(count.items()):
        if number == 1:
            where = "ports" if net in top.ports else "instance"
            raise fail(where, f"net {net} has one pin")

    # ROUTES
    wiring = Wiring(top)
    try:
        for route in description.routes:
            towards = (route.waypoints[0], route.waypoints[-1]) if route.waypoints else (None, None)
            ends = [_route_end(description, placed, route.key, end, toward)
                    for end, toward in zip((route.start, route.end), towards) if end != "ring"]
            if len(ends) == 1:
                if not description.ring:
                    raise fail(route.key, "the cell has no ring to route to")
                ends.append((description.ring.net, _ring_end(top, ends[0][1])))
            elif not ends:
                raise fail(route.key, "a route must start at an instance's pin")
            if ends[0][0] != ends[1][0]:
                raise fail(route.key, f"joins net {ends[0][0]} to net {ends[1][0]}")
            _reachable(description, route.key, [pin for _, pin in ends])
            draw_route(wiring, route, ends[0][1], ends[1][1], ends[0][0])

        for trunk in description.trunks:
            ends = []
            for name, x in trunk.pins:
                net, pin = _route_end(description, placed, trunk.key, name, None if x is None else (x, trunk.y))
                if net != trunk.net:
                    raise fail(trunk.key, f"{name} is on net {net}, not {trunk.net}")
                ends.append((pin, x))
            _reachable(description, trunk.key, [pin for pin, _ in ends])
            draw_trunk(wiring, trunk, ends)

        outline = db.DBox()
        for placement in top.placements:
            outline += placement.cell.extent().transformed(placement.trans)
        edges = []
        for entry in description.pins:
            net, pin = _route_end(description, placed, entry.key, entry.start)
            if net != entry.port:
                raise fail(entry.key, f"{entry.start} is on net {net}, not {entry.port}")
            _reachable(description, entry.key, [pin])
            edges.append(draw_edge_pin(wiring, entry, pin, outline))

        check_wiring(wiring)
    except RouteError as error:
        raise fail(error.key, error.reason) from None
    _refuse_unwired(description)

    # PORTS, labelled where they are brought to the edge, else on their lowest and largest pin
    for placement in top.placements:
        for pin in placement.cell.pins:
            net = placement.nets[pin.net]
            top.pins.append(Pin(net, pin.layer, pin.box.transformed(placement.trans)))
    top.pins += edges
    for port in top.ports:
        pins = [pin for pin in top.pins if pin.net == port]
        if port in description.reserved:
            continue
        if not pins:
            raise fail("ports", f"port {port} reaches no metal")
        pins.sort(key=lambda pin: (not pin.edge, METALS.index(pin.layer), -pin.box.area()))
        top.labels.append(Label(port, pins[0].layer, pins[0].box.center()))
    top.pins = [pin for pin in top.pins if pin.net in top.ports]
    _to_origin(top)
    return top


def _refuse_unwired(description: desc.Description) -> None:
    """An rppd array's dummy segments must be wired: LVS drops shorted dummies, so a floating one goes unseen.

    A tap must be wired too, because its metal holds the substrate at ground only through a wire.
    """
    wired = {end for route in description.routes for end in (route.start, route.end)}
    wired |= {name for trunk in description.trunks for name, _ in trunk.pins}
    wired |= {entry.start for entry in description.pins}
    for instance in description.instances:
        if instance.primitive == "tap" and f"{instance.name}.SUB" not in wired:
            raise description.error(f"{instance.key}.pins.SUB", "the tap is wired to nothing")
        if instance.primitive != "rppd_array":
            continue
        for pin in ("DL", "DR"):
            if f"{instance.name}.{pin}" not in wired:
                raise description.error(f"{instance.key}.pins.{pin}", "the dummy segment is wired to nothing")


def _to_origin(top: Cell) -> None:
    """Move the cell so that its boundary starts at (0, 0), as the LEF needs."""
    extent = top.extent()
    shift = db.DCplxTrans(-extent.left, -extent.bottom)
    for placement in top.placements:
        placement.trans = shift * placement.trans
    for item in top.shapes + top.pins:
        item.box = item.box.transformed(shift)
    for label in top.labels:
        label.position = shift * label.position
    top.boundary = extent.transformed(shift)


def _generate(description: desc.Description, instance: desc.Instance, stack: tuple) -> Cell:
    fail = description.error
    if instance.cell:
        path = description.path.with_name(f"{instance.cell}.toml")
        if instance.cell in stack or instance.cell == description.cell:
            raise fail(f"{instance.key}.cell", f"{instance.cell} places itself")
        if not path.exists():
            raise fail(f"{instance.key}.cell", f"no description {path.name} beside this one")
        return compile_file(path, stack + (description.cell,))
    function = PRIMITIVES.get(instance.primitive)
    if function is None:
        raise fail(f"{instance.key}.primitive", f"unknown primitive '{instance.primitive}'")
    try:
        return function(**instance.params)
    except ParameterError as error:
        raise fail(f"{instance.key}.params.{error.key}", error.reason) from None
    except TypeError as error:
        raise fail(f"{instance.key}.params", str(error).split("() ", 1)[-1]) from None


def _refuse_overlaps(description: desc.Description, placements: list[Placement]) -> None:
    regions = []
    for placement in placements:
        region = db.Region()
        for box in _device_boxes(placement.cell, placement.trans):
            region.insert(box.to_itype(0.001))
        regions.append(region.merged())
    for index, (placement, region) in enumerate(zip(placements, regions)):
        for other, other_region in zip(placements[:index], regions[:index]):
            if not (region & other_region).is_empty():
                raise description.error(
                    f"instance.{placement.name}", f"its devices overlap those of instance {other.name}"
                )


def _device_boxes(cell: Cell, trans: db.DCplxTrans) -> list[db.DBox]:
    boxes = [device_outline(device).transformed(trans) for device in cell.devices]
    boxes += [shape.box.transformed(trans) for shape in cell.shapes if shape.layer == "Activ"]
    for placement in cell.placements:
        boxes += _device_boxes(placement.cell, trans * placement.trans)
    return boxes


def _substrate_nets(top: Cell) -> set[str]:
    """Nets reached through the substrate: ports on no metal, and SUB, which a tap has on metal too."""
    nets = set()
    for placement in top.placements:
        reached = {pin.net for pin in placement.cell.pins}
        for port in placement.cell.ports:
            if port not in reached or port == "SUB":
                nets.add(placement.nets[port])
    return nets


def _route_end(description, placed, key: str, end: str, toward: tuple[float, float] | None = None) -> tuple[str, Pin]:
    name, pin_name = end.split(".")
    placement = placed.get(name)
    if placement is None:
        raise description.error(key, f"no instance {name} for the pin {end}")
    net = placement.nets.get(pin_name)
    pins = [pin for pin in placement.cell.pins if pin.net == pin_name]
    if not pins:
        raise description.error(key, f"{name} has no pin {pin_name} on metal")

    # a placed cell's port is reached where that cell brings it to its edge
    edges = [pin for pin in pins if pin.edge]
    placed_cell = any(instance.name == name and instance.cell for instance in description.instances)
    if edges or len(pins) == 1 or not placed_cell:
        pin = (edges or pins)[0]
        return net, Pin(pin.net, pin.layer, pin.box.transformed(placement.trans))

    # else at the piece nearest the wire's next point, on that piece's centre line
    if toward is None:
        raise description.error(key, f"{end} lies on {len(pins)} pieces of metal and none at the edge; "
                                      "a waypoint, or a trunk's x, must say which one is reached")
    target = db.DPoint(*toward)
    reached = []
    for pin in pins:
        point = _on_centre_line(pin.box.transformed(placement.trans), target)
        reached.append((point.distance(target), METALS.index(pin.layer), point, pin))
    _, _, point, pin = min(reached, key=lambda item: item[:2])
    return net, Pin(pin.net, pin.layer, db.DBox(point, point))


def _reachable(description, key: str, pins: list[Pin]) -> None:
    for pin in pins:
        if pin.layer not in ROUTE_METALS:
            raise description.error(key, f"the compiler draws no via stack to a pin on {pin.layer}")


def _ring_end(top: Cell, other: Pin) -> Pin:
    """The point on the ring's centre line nearest the other end of the route."""
    target = other.box.center()
    ring = next(placement for placement in top.placements if placement.name == "ring")
    best = None
    for pin in ring.cell.pins:
        point = _on_centre_line(pin.box.transformed(ring.trans), target)
        if best is None or point.distance(target) < best.distance(target):
            best = point
    return Pin("", "Metal1", db.DBox(best, best))


def _on_centre_line(box: db.DBox, target: db.DPoint) -> db.DPoint:
    """The point of a box's long centre line nearest the target."""
    if box.width() < box.height():
        return db.DPoint(box.center().x, min(max(target.y, box.bottom), box.top))
    return db.DPoint(min(max(target.x, box.left), box.right), box.center().y)
