from juro.cell import Cell


def netlist(top: Cell, source: str) -> str:
    lines = [f"* {top.name}: written by juro from {source}; edit the description, not this file", ""]
    written = set()
    _subckt(top, lines, written)
    return "\n".join(lines) + "\n"


def _subckt(cell: Cell, lines: list[str], written: set) -> None:
    if cell.name in written:
        return
    written.add(cell.name)
    for placement in cell.placements:
        if _holds_devices(placement.cell):
            _subckt(placement.cell, lines, written)

    lines.append(f".subckt {cell.name} {' '.join(cell.ports)}")
    for device in cell.devices:
        params = " ".join(f"{name}={value}" for name, value in device.params.items())
        lines.append(f"X{device.name} {' '.join(device.nets)} {device.model} {params}")
    for placement in cell.placements:
        if _holds_devices(placement.cell):
            nets = " ".join(placement.nets[port] for port in placement.cell.ports)
            lines.append(f"X{placement.name} {nets} {placement.cell.name}")
    lines.append(".ends")
    lines.append("")


def _holds_devices(cell: Cell) -> bool:
    return bool(cell.devices) or any(_holds_devices(p.cell) for p in cell.placements)
