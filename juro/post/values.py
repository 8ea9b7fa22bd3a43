import os
import re
import sys
from pathlib import Path

from juro.compiler import compile_file

LINE = re.compile(r"^(ua|ohm|farad)__(\w+?)(?:__(\w+))?\s*=\s*(\S+)\s*$")
REFERENCE = "npn13G2_nx1"
ARRAYS = ("juro_npn_*", "juro_mirror_*", "juro_rppd_*", "juro_cmim_*")


class ValuesError(ValueError):
    pass


def read_measurements(text: str) -> dict:
    """QUANTITY__CELL[__TERMINAL] = number lines, by cell."""
    found = {}
    for line in text.splitlines():
        match = LINE.match(line.strip())
        if not match:
            continue
        quantity, cell, terminal, number = match.groups()
        try:
            value = float(number)
        except ValueError:
            raise ValuesError(f"unreadable number in '{line.strip()}'") from None
        if value != value:
            raise ValuesError(f"'{line.strip()}' is not a number")
        found.setdefault(cell, {})[(quantity, terminal or "")] = value
    if not found:
        raise ValuesError("no measurement was printed")
    return found


def stated(cell: str, root: Path) -> dict:
    """The values that the array primitives of a cell's description state."""
    path = root / "placements" / f"{cell}.toml"
    if not path.exists():
        raise ValuesError(f"{cell} was measured but has no description")
    top = compile_file(path)
    values = {}
    for placement in top.placements:
        values.update(placement.cell.values)
    return values


def figures(measured: dict, root: Path) -> list[tuple[str, str, float]]:
    """(figure, cell, value) for every measured array cell."""
    result = []
    for cell, values in sorted(measured.items()):
        if cell == REFERENCE:
            continue
        statement = stated(cell, root)
        if ("ohm", "") in values and "resistance_ohm" in statement:
            result.append(("r_error_pct", cell, _error(values[("ohm", "")], statement["resistance_ohm"])))
        elif ("farad", "") in values and "capacitance_f" in statement:
            result.append(("c_error_pct", cell, _error(values[("farad", "")], statement["capacitance_f"])))
        elif "ratio" in statement:
            result.append(("mirror_error_pct", cell, _mirror_error(values, statement["ratio"], cell)))
        elif ("ua", "C") in values and "emitters" in statement:
            one = measured.get(REFERENCE, {}).get(("ua", "C"))
            if not one:
                raise ValuesError(f"{cell}: the one-emitter reference current is missing")
            result.append(("npn_scale_error_pct", cell, _error(values[("ua", "C")], statement["emitters"] * one)))
        else:
            raise ValuesError(f"{cell}: what was measured does not fit what its description states")
    return result


def unmeasured(measured: dict, root: Path) -> list[str]:
    cells = {path.stem for pattern in ARRAYS for path in (root / "placements").glob(f"{pattern}.toml")}
    return sorted(cells - set(measured))


def _error(value: float, expected: float) -> float:
    return 100 * abs(value / expected - 1)


def _mirror_error(values: dict, ratio: str, cell: str) -> float:
    """Largest error of any output against the reference letter A times its share of the ratio."""
    shares = [int(part) for part in ratio.split(":")]
    currents = {terminal[-1]: value for (quantity, terminal), value in values.items() if quantity == "ua"}
    letters = [chr(ord("A") + index) for index in range(len(shares))]
    missing = [letter for letter in letters if letter not in currents]
    if missing:
        raise ValuesError(f"{cell}: no current for {', '.join(missing)}")
    reference = currents["A"] / shares[0]
    if reference == 0:
        raise ValuesError(f"{cell}: the reference current is zero")
    return max(100 * abs(currents[letter] / (reference * share) - 1) for letter, share in zip(letters[1:], shares[1:]))


def main(argv=None) -> int:
    argv = sys.argv[1:] if argv is None else argv
    log = Path(argv[0]) if argv else Path(os.environ.get("SIGNOFF_DIR", ".")) / "run.log"
    try:
        measured = read_measurements(log.read_text())
        missing = unmeasured(measured, Path.cwd())
        if missing:
            raise ValuesError(f"the bench measured no {', '.join(missing)}")
        for name, cell, value in figures(measured, Path.cwd()):
            print(f"* {cell}")
            print(f"{name} = {value:.6g}")
    except (OSError, ValuesError) as error:
        print(f"juro.post.values: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
