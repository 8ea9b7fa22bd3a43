import math
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from juro.kit import KitError
from juro.post.netlist import NetlistError, flatten, read_netlist
from juro.spice import SimulationError, run

BENCHES = Path(__file__).resolve().parents[2] / "benches" / "bias"
CELL = "juro_bias"
PMOS = "sg13_hv_pmos"
PIECE = "__"  # Magic's rc extraction names a net's other pieces NET__*
PRINTED = re.compile(r"^unit_(\d+)\s*=\s*(\S+)$")


class MirrorError(ValueError):
    pass


@dataclass(frozen=True)
class Mirror:
    figure: str
    gate: str
    input: str
    inputs: int
    output: str
    outputs: int
    ratio: float


MIRRORS = (
    Mirror("ratio_error_pct", gate="pn", input="pn", inputs=10, output="no", outputs=40, ratio=4),
    Mirror("ptat_ratio_error_pct", gate="pg", input="pg", inputs=2, output="din", outputs=2, ratio=1),
    Mirror("ctat_ratio_error_pct", gate="xref_pc", input="xref_pc", inputs=2, output="din", outputs=1, ratio=0.5),
)


# UNITS

def net_name(node: str) -> str:
    """A net as both the schematic and the flat extraction name it (xref.pc and xref_pc__a_1n0 are xref_pc)."""
    return re.sub(r"[./]", "_", node.lower().split(PIECE)[0])


def classify(devices: list) -> dict[tuple[str, str], list[tuple[str, int]]]:
    """PMOS units by gate net and drain net, each as its flattened name and the sign that makes its ids a source-to-drain current."""
    groups = {}
    for name, _, nodes in devices:
        drain, gate, source, bulk = (net_name(node) for node in nodes)
        sign = 1

        # Magic writes either diffusion of a MOS first, so a unit whose written drain lies on its
        # well net is read the other way round.
        if drain == bulk != source:
            drain, sign = source, -1
        groups.setdefault((gate, drain), []).append((name, sign))
    return groups


def find_units(netlist: Path) -> list[tuple[Mirror, list, list]]:
    """Input and output units of every mirror of juro_bias in the netlist."""
    devices = flatten(read_netlist(netlist, title=False), (PMOS,), CELL, net_name)
    if not devices:
        raise MirrorError(f"{CELL} holds no {PMOS}")
    nets = {net_name(node) for _, _, nodes in devices for node in nodes}
    groups = classify(devices)

    found = []
    for mirror in MIRRORS:
        for net in (mirror.gate, mirror.input, mirror.output):
            if net not in nets:
                raise MirrorError(f"{mirror.figure}: no {PMOS} of {CELL} touches net {net}")
        inputs = groups.get((mirror.gate, mirror.input), [])
        outputs = groups.get((mirror.gate, mirror.output), [])
        for units, net, count in ((inputs, mirror.input, mirror.inputs), (outputs, mirror.output, mirror.outputs)):
            if len(units) != count:
                raise MirrorError(f"{mirror.figure}: {len(units)} {PMOS} units with gate {mirror.gate} drain into {net}, not {count}")
        found.append((mirror, inputs, outputs))
    return found


# DECK

def deck(header: Path, netlist: Path, names: list[str]) -> str:
    lines = [
        "JURO bias mirror: drain currents of the hv PMOS mirror units at the trimmed code, one mismatch sample per run",
        f".include {header}",
        f".include {netlist}",
        f".include {BENCHES / 'trim_search.inc'}",
        ".option rshunt=1e12",
        "",
        "vcc vcc 0 {vdd}",
        "vdd12 vdd12 0 1.2",
        "xdut vcc 0 vdd12 trim0 trim1 trim2 trim3 trim4 trim5 trim6 vbb base juro_bias",
        "",
        "* CORE PAIR, fed from its own supply",
        "vcore vcore 0 {vdd}",
        f".include {BENCHES / 'core_pair.inc'}",
        "",
        ".control",
        "* the trimmed code reached by a sweep from code 0, because a lone operating point after the",
        "* search's reset failed to converge in one sample of the extracted cell",
        "dc vcode 0 $code 1",
        "* print, unlike echo, keeps numdgt digits",
        "set numdgt=12",
    ]
    for index, name in enumerate(names):
        lines += [f"let unit_{index} = @n.xdut.{name}.nsg13_hv_pmos[ids]", f"print unit_{index}"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_currents(text: str, count: int) -> list[float]:
    """Drain currents unit_0 to unit_<count - 1> from the printed log."""
    currents = {}
    for line in text.splitlines():
        line = line.strip()
        if not line.startswith("unit_"):
            continue
        match = PRINTED.match(line)
        if not match:
            raise MirrorError(f"unparsed line '{line}'")
        index = int(match.group(1))
        try:
            value = float(match.group(2))
        except ValueError:
            raise MirrorError(f"unreadable current in '{line}'") from None
        if not math.isfinite(value):
            raise MirrorError(f"'{line}' is not a finite current")
        if index >= count:
            raise MirrorError(f"the log prints unit_{index}, but the deck reads {count} units")
        if index in currents:
            raise MirrorError(f"the log prints unit_{index} more than once")
        currents[index] = value

    missing = [f"unit_{index}" for index in range(count) if index not in currents]
    if missing:
        raise MirrorError(f"the log prints no current for {', '.join(missing)}")
    return [currents[index] for index in range(count)]


def error_pct(mirror: Mirror, inputs: list[float], outputs: list[float]) -> float:
    if sum(inputs) == 0:
        raise MirrorError(f"{mirror.figure}: no current flows in the input units")
    return 100 * (sum(outputs) / sum(inputs) / mirror.ratio - 1)


# COMMAND

def _setting(name: str) -> Path:
    value = os.environ.get(name, "")
    if not value:
        raise MirrorError(f"{name} is not set")
    return Path(value).resolve()


def main() -> int:
    try:
        header, netlist, folder = (_setting(name) for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"))
        if not header.is_file():
            raise MirrorError(f"the header {header} is missing")
        found = find_units(netlist)

        names = [name for _, inputs, outputs in found for name, _ in inputs + outputs]
        path = folder / "mirror.sp"
        folder.mkdir(parents=True, exist_ok=True)
        path.write_text(deck(header, netlist, names))
        currents = iter(read_currents(run(path, folder), len(names)))

        figures = []
        for mirror, inputs, outputs in found:
            measured = [[sign * next(currents) for _, sign in units] for units in (inputs, outputs)]
            figures.append((mirror, inputs, outputs, error_pct(mirror, *measured)))
    except (OSError, KitError, NetlistError, MirrorError, SimulationError) as error:
        print(f"juro.post.mirror: {error}", file=sys.stderr)
        return 1

    # report
    for mirror, inputs, outputs, value in figures:
        print(f"* {mirror.figure}: gate {mirror.gate}, drains {mirror.output} ({len(outputs)}) over {mirror.input} ({len(inputs)}), ideal ratio {mirror.ratio:g}")
        print(f"{mirror.figure} = {value:.12g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
