import argparse
import sys
from pathlib import Path

from juro.compiler import compile_file
from juro.description import DescriptionError
from juro.kit import KitError
from juro.layout import build_layout
from juro.lef import lef
from juro.netlist import netlist

VIEWS = {"spice": ".spice", "gds": ".gds", "lef": ".lef"}


def build(path: Path, out: Path) -> None:
    targets = {view: out / view / f"{path.stem}{suffix}" for view, suffix in VIEWS.items()}
    for target in targets.values():
        target.unlink(missing_ok=True)

    top = compile_file(path)
    if top.name != path.stem:
        raise DescriptionError(path, "cell", f"'{top.name}' differs from the file's name")
    layout = build_layout(top)
    texts = {
        "spice": netlist(top, path.as_posix()),
        "lef": lef(layout, top.name, [port for port in top.ports if port not in top.reserved], path.as_posix()),
    }
    try:
        for view, target in targets.items():
            target.parent.mkdir(parents=True, exist_ok=True)
            if view == "gds":
                layout.write(str(target))
            else:
                target.write_text(texts[view])
    except Exception:
        for target in targets.values():
            target.unlink(missing_ok=True)
        raise


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="juro")
    commands = parser.add_subparsers(dest="command", required=True)
    command = commands.add_parser("build", help="write the SPICE, GDS and LEF views of each description")
    command.add_argument("descriptions", nargs="+", type=Path)
    command.add_argument("--out", type=Path, default=Path("build"))
    args = parser.parse_args(argv)

    failed = 0
    for path in args.descriptions:
        try:
            build(path, args.out)
            print(f"built {path.stem}")
        except (DescriptionError, KitError, ValueError) as error:
            print(f"error: {error}", file=sys.stderr)
            failed += 1
    return 1 if failed else 0
