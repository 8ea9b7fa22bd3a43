import argparse
import math
import os
import re
import sys
from pathlib import Path

from juro.post.netlist import NetlistError, flatten, read_netlist, read_text

NPN = "npn13g2"
LV = ("sg13_lv_nmos", "sg13_lv_pmos")
LOG_LINE = re.compile(r"^\s*(ic_core_ma|supply_ma__\w+)\s*=\s*(.*?)\s*$", re.I)


class DcError(ValueError):
    pass


# RAW FILE

def read_raw(path: Path) -> dict[str, float]:
    """Vectors of an ngspice ASCII raw file by lowercase name, such as v(xdut.n1) and i(vcc)."""
    text = read_text(path)
    try:
        lines = text.splitlines()
        start, values = lines.index("Variables:"), lines.index("Values:")
        header = dict(line.split(":", 1) for line in lines[:start] if ":" in line)
        count = int(header["No. Variables"])
        points = int(header["No. Points"])
        names = [line.split()[1].lower() for line in lines[start + 1:values]]
        numbers = " ".join(lines[values + 1:]).split()
        flags = header.get("Flags", "").split()
    except (ValueError, KeyError, IndexError):
        raise DcError(f"{path.name} is not an ngspice ASCII raw file") from None

    if "real" not in flags:
        raise DcError(f"{path.name} holds no real operating point (flags {' '.join(flags)})")
    if points != 1:
        raise DcError(f"{path.name} holds {points} points; an operating point has one")
    if len(names) != count or len(numbers) != count + 1:
        raise DcError(f"{path.name} is not an ngspice ASCII raw file: {count} variables do not match its values")
    try:
        return dict(zip(names, (float(number) for number in numbers[1:])))
    except ValueError:
        raise DcError(f"{path.name} is not an ngspice ASCII raw file: unreadable value") from None


def voltage(values: dict, node: str, device: str) -> float:
    if node == "0":
        return 0.0
    try:
        return values[f"v({node})"]
    except KeyError:
        raise DcError(f"{device}: node {node} has no voltage in the raw file") from None


# FIGURES

def vcb_max(devices: list, values: dict) -> tuple[str, float]:
    npns = _npns(devices)
    return _worst((name, voltage(values, c, name) - voltage(values, b, name)) for name, (c, b, _, _) in npns)


def vce_max(devices: list, values: dict, exempt: list[re.Pattern]) -> tuple[str, float]:
    npns = _npns(devices)
    counted = [(name, nodes) for name, nodes in npns if not any(pattern.fullmatch(name) for pattern in exempt)]
    if not counted:
        raise DcError("every npn13G2 device is exempt")
    return _worst((name, voltage(values, c, name) - voltage(values, e, name)) for name, (c, _, e, _) in counted)


def lv_max(devices: list, values: dict) -> tuple[str, float] | None:
    stresses = []
    for name, model, nodes in devices:
        if model in LV:
            levels = [voltage(values, node, name) for node in nodes]
            stresses.append((name, max(levels) - min(levels)))
    return _worst(stresses) if stresses else None


def overhead_pct(text: str) -> tuple[float, dict[str, float]]:
    """Supply currents against the core collector current, from the printed log."""
    core = None
    supplies = {}
    for line in text.splitlines():
        match = LOG_LINE.match(line)
        if not match:
            continue
        name, number = match.group(1).lower(), match.group(2)
        try:
            value = float(number)
        except ValueError:
            raise DcError(f"unreadable number in '{line.strip()}'") from None
        if not math.isfinite(value):
            raise DcError(f"'{line.strip()}' is not a finite number")

        if name == "ic_core_ma":
            if core is not None:
                raise DcError("the log prints ic_core_ma more than once")
            core = value
        elif name in supplies:
            raise DcError(f"the log prints {name} more than once")
        else:
            supplies[name] = value

    if core is None:
        raise DcError("the log prints no ic_core_ma line")
    if not supplies:
        raise DcError("the log prints no supply_ma__ line")
    if core == 0:
        raise DcError("the core collector current ic_core_ma is zero")
    return 100 * sum(abs(value) for value in supplies.values()) / abs(core), supplies


def _npns(devices: list) -> list[tuple[str, list[str]]]:
    npns = [(name, nodes) for name, model, nodes in devices if model == NPN]
    if not npns:
        raise DcError("the netlist holds no npn13G2 device")
    return npns


def _worst(stresses) -> tuple[str, float]:
    return max(stresses, key=lambda pair: pair[1])


# COMMAND

class _Parser(argparse.ArgumentParser):
    def error(self, message):
        raise DcError(message)


def main(argv=None) -> int:
    parser = _Parser(prog="juro.post.dc")
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--exempt", action="append", default=[], help="regular expression for flattened npn13G2 names")
    try:
        options = parser.parse_args(sys.argv[1:] if argv is None else argv)
        folder = Path(options.dir)
        try:
            exempt = [re.compile(pattern, re.I) for pattern in options.exempt]
        except re.error as error:
            raise DcError(f"--exempt: {error}") from None

        devices = flatten(read_netlist(folder / "run.sp"), (NPN, *LV))
        values = read_raw(folder / "dc_op.raw")
        vcb = vcb_max(devices, values)
        vce = vce_max(devices, values, exempt)
        lv = lv_max(devices, values)
        overhead, supplies = overhead_pct(read_text(folder / "run.log"))
    except (OSError, NetlistError, DcError) as error:
        print(f"juro.post.dc: {error}", file=sys.stderr)
        return 1

    # report
    names = [name for name, model, _ in devices if model == NPN]
    for pattern in exempt:
        matched = [name for name in names if pattern.fullmatch(name)]
        print(f"* --exempt {pattern.pattern} leaves out {', '.join(matched) or 'no npn13G2 device'}")
    for figure, worst in (("vcb_max_v", vcb), ("vce_max_v", vce), ("lv_max_v", lv)):
        if worst is None:
            print("* no sg13_lv device")
            continue
        print(f"* {figure} at {worst[0]}: {worst[1]:.4g} V")
        print(f"{figure} = {worst[1]:.12g}")
    print(f"* overhead_pct from {', '.join(sorted(supplies))} against ic_core_ma")
    print(f"overhead_pct = {overhead:.12g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
