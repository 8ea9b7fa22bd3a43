import re
from pathlib import Path

GROUND = ("0", "gnd")


class NetlistError(ValueError):
    pass


def read_netlist(path: Path, title: bool = True) -> list[list[str]]:
    """Statements of a deck (or, without its title line, a netlist) and its relative includes, as lowercase tokens."""
    return _statements(path, path.parent.resolve(), title, seen=())


def _statements(path: Path, folder: Path, title: bool, seen: tuple) -> list[list[str]]:
    lines = read_text(path).splitlines()[1 if title else 0:]

    # join continuations
    rows = []
    for line in lines:
        text = line.strip()
        if not text or text.startswith("*"):
            continue
        if text.startswith("+") and rows:
            rows[-1] += " " + text[1:]
        else:
            rows.append(text)

    statements = []
    control = False
    for row in rows:
        keyword = row.split()[0].lower()
        if keyword == ".control":
            control = True
        elif keyword == ".endc":
            control = False
        elif control:
            continue
        elif keyword == ".end":
            break
        elif keyword in (".include", ".inc"):
            statements += _include(row, path, folder, seen)
        else:
            tokens = re.sub(r"\s*=\s*", "=", row).lower().split()
            statements.append([token for token in tokens if token != "params:"])
    return statements


def _include(row: str, path: Path, folder: Path, seen: tuple) -> list[list[str]]:
    parts = row.split(None, 1)
    if len(parts) < 2:
        raise NetlistError(f"{path.name}: an .include names no file")
    name = parts[1].strip().strip("'\"")

    # Skip absolute includes: they are the kit's model libraries and hold none of the cell's devices.
    if Path(name).is_absolute():
        return []

    target = (path.parent / name).resolve()
    if folder not in target.parents:
        raise NetlistError(f"{path.name}: include {name} lies outside {folder}")
    if not target.is_file():
        raise NetlistError(f"{path.name}: include {name} cannot be found")
    if target in seen:
        raise NetlistError(f"{path.name}: include {name} includes itself")
    return _statements(target, folder, title=False, seen=seen + (target,))


def flatten(statements: list[list[str]], models: tuple, cell: str | None = None, net=None) -> list[tuple[str, str, list[str]]]:
    """(flattened instance name, model, flattened terminal nodes) of every device of the given models.

    The walk starts at the top level, or inside the subcircuit cell, whose own nets then keep their
    names. net maps a node as written to the net it belongs to, before ports and prefixes apply.
    """
    subckts = {}
    top = []
    current = None
    for tokens in statements:
        if tokens[0] == ".subckt":
            if len(tokens) < 2:
                raise NetlistError("a .subckt line names no subcircuit")
            if current is not None:
                raise NetlistError(f"nested .subckt {tokens[1]} is not supported")
            current = subckts[tokens[1]] = ([token for token in tokens[2:] if "=" not in token], [])
        elif tokens[0] == ".ends":
            current = None
        else:
            (current[1] if current is not None else top).append(tokens)

    body, stack = top, ()
    if cell is not None:
        if cell not in subckts:
            raise NetlistError(f"the netlist holds no subcircuit {cell}")
        body, stack = subckts[cell][1], (cell,)

    devices = []
    _descend(body, "", {}, subckts, set(models), net or (lambda node: node), devices, stack)
    return devices


def _descend(body: list, prefix: str, ports: dict, subckts: dict, models: set, rename, devices: list, stack: tuple) -> None:
    # ngspice grounds every node called gnd, subcircuit ports included, so a GND port never
    # takes the parent's net.
    def net(node: str) -> str:
        node = rename(node)
        return "0" if node in GROUND else ports.get(node, prefix + node)

    for tokens in body:
        if not tokens[0].startswith("x"):
            continue
        words = [token for token in tokens[1:] if "=" not in token]
        if not words:
            continue
        name, model, nodes = prefix + tokens[0], words[-1], [net(node) for node in words[:-1]]

        if model in subckts:
            if model in stack:
                raise NetlistError(f"{name}: {model} instantiates itself")
            names, inner = subckts[model]
            if len(nodes) != len(names):
                raise NetlistError(f"{name} connects {len(nodes)} nodes to the {len(names)} ports of {model}")
            _descend(inner, name + ".", dict(zip(names, nodes)), subckts, models, rename, devices, stack + (model,))
        elif model in models:
            if len(nodes) != 4:
                raise NetlistError(f"{name} has {len(nodes)} terminals; {model} has 4")
            devices.append((name, model, nodes))


def read_text(path: Path) -> str:
    try:
        return path.read_text()
    except FileNotFoundError:
        raise NetlistError(f"{path} is missing") from None
    except IsADirectoryError:
        raise NetlistError(f"{path} is a folder, not a netlist") from None
    except UnicodeDecodeError:
        raise NetlistError(f"{path} is not a text file") from None
