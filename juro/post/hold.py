import math
import os
import re
import sys
from pathlib import Path

from juro.post.trim import TrimError, read_code, read_table, search_max

TEMPERATURES = (-40, -15, 27, 85, 125)
LINE = re.compile(r"^\s*ic_ma__t_(m?\d+)\s*=\s*(\S+)\s*$")
TARGET = re.compile(r"^\s*target_ma\s*=\s*(\S+)\s*$")
PEAK = re.compile(r"^\s*ic_peak_ma\s*=\s*(\S+)\s*$")


class HoldError(ValueError):
    pass


def read_currents(text: str) -> dict[int, float]:
    """Collector current in mA by temperature, from ic_ma__t_m40 = ... lines."""
    currents = {}
    for line in text.splitlines():
        match = LINE.match(line)
        if not match:
            continue
        temperature = int(match.group(1).replace("m", "-"))
        try:
            value = float(match.group(2))
        except ValueError:
            raise HoldError(f"unreadable current in '{line.strip()}'") from None
        if not math.isfinite(value) or not value > 0:
            raise HoldError(f"'{line.strip()}' is no positive current")
        if temperature in currents:
            raise HoldError(f"the current at {temperature} degC is printed twice")
        currents[temperature] = value
    missing = [t for t in TEMPERATURES if t not in currents]
    if missing:
        raise HoldError(f"no current at {', '.join(str(t) for t in missing)} degC")
    return currents


def read_single(text: str, pattern: re.Pattern, name: str, positive: bool = False) -> float:
    found = [match.group(1) for match in map(pattern.match, text.splitlines()) if match]
    if len(found) != 1:
        raise HoldError(f"the log prints {name} {len(found)} times, not once")
    try:
        value = float(found[0])
    except ValueError:
        raise HoldError(f"unreadable {name} '{found[0]}'") from None
    if not math.isfinite(value) or value < 0:
        raise HoldError(f"{name} {found[0]} is not a finite number of zero or more")
    if positive and value == 0:
        raise HoldError(f"{name} {found[0]} is no positive current")
    return value


def error_pct(currents: dict[int, float], target: float) -> tuple[float, int]:
    """Largest distance from the target, and the temperature where it falls."""
    if not target > 0:
        raise HoldError(f"the target {target} mA is no positive current")
    worst = max(TEMPERATURES, key=lambda t: abs(currents[t] / target - 1))
    return 100 * abs(currents[worst] / target - 1), worst


def drift_pct(currents: dict[int, float]) -> tuple[float, int]:
    """Largest change against the 27 degC current, and the temperature where it falls."""
    reference = currents[27]
    worst = max(TEMPERATURES, key=lambda t: abs(currents[t] / reference - 1))
    return 100 * abs(currents[worst] / reference - 1), worst


def range_margin_steps(table: list[float], target: float) -> tuple[float, str]:
    """Distance of the target inside the DAC's range, in the end step's size, and the nearer end."""
    bottom_step = table[1] - table[0]
    top_step = table[-1] - table[-2]
    # Refuse a flat or falling end step, because the margin has no step size to count in then.
    if not bottom_step > 0:
        raise HoldError("the current does not rise from code 0 to 1")
    if not top_step > 0:
        raise HoldError(f"the current does not rise from code {len(table) - 2} to {len(table) - 1}")
    bottom = (target - table[0]) / bottom_step
    top = (table[-1] - target) / top_step
    return (bottom, "bottom") if bottom <= top else (top, "top")


def main(argv=None) -> int:
    argv = sys.argv[1:] if argv is None else argv
    log = Path(argv[0]) if argv else Path(os.environ.get("SIGNOFF_DIR", ".")) / "run.log"
    try:
        text = log.read_text()
        currents = read_currents(text)
        target = read_single(text, TARGET, "target_ma")
        code = read_code(text)
        table, _ = read_table(text)
        peak = read_single(text, PEAK, "ic_peak_ma", positive=True)
        error, where = error_pct(currents, target)
        drift, drift_where = drift_pct(currents)
        margin, end = range_margin_steps(table, target)
        search, search_code = search_max(table, code)
    except (OSError, HoldError, TrimError) as error:
        print(f"juro.post.hold: {error}", file=sys.stderr)
        return 1

    print(f"* trimmed to code {code}; largest error at {where} degC, largest drift at {drift_where} degC")
    print(f"* target nearer the {end} of the range; largest search current at code {search_code}")
    print(f"ic_error_pct = {error:.6g}")
    print(f"drift_pct = {drift:.6g}")
    print(f"range_margin_steps = {margin:.6g}")
    print(f"ic_search_max_ma = {search:.6g}")
    print(f"ic_peak_ma = {peak:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
