import argparse
from pathlib import Path
from typing import Callable

import klayout.db as db

CellCheck = Callable[[db.Layout, str], list[str]]


def check_file(path: Path, check_cell: CellCheck, cell_name: str | None = None) -> list[str]:
    """Problems that check_cell finds in one cell of a GDS, named after the file unless given."""
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        return [f"{path}: cannot read the GDS ({str(error).splitlines()[0]})"]
    return check_cell(layout, cell_name or path.stem)


def main(argv, prog: str, description: str, check_cell: CellCheck, passed: str) -> int:
    """Check one GDS per cell and print each problem, or the passed line with {cell} filled in."""
    parser = argparse.ArgumentParser(prog=prog, description=description)
    parser.add_argument("gds", nargs="+", type=Path, help="one GDS per cell, named after the cell")
    args = parser.parse_args(argv)

    failed = False
    for path in args.gds:
        problems = check_file(path, check_cell)
        for problem in problems:
            print(problem)
        if problems:
            failed = True
        else:
            print(passed.format(cell=path.stem))
    return 1 if failed else 0
