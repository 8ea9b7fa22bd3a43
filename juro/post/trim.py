import math
import os
import re
import sys
from pathlib import Path

CODES = 64
CENTRE = 32
CODE_LINE = re.compile(r"^\s*ic_ma__code_(\d+)\s*=\s*(\S+)\s*$")
TOP_LINE = re.compile(r"^\s*ic_top_ma__t_(m?\d+)\s*=\s*(\S+)\s*$")


class TrimError(ValueError):
    pass


def _current(line: str, number: str) -> float:
    try:
        value = float(number)
    except ValueError:
        raise TrimError(f"unreadable current in '{line.strip()}'") from None
    if not math.isfinite(value) or not value > 0:
        raise TrimError(f"'{line.strip()}' is no positive current")
    return value


def read_table(text: str) -> tuple[list[float], dict[int, float]]:
    """Collector current in mA at every code, and of the top code by temperature."""
    codes = {}
    tops = {}
    for line in text.splitlines():
        match = CODE_LINE.match(line)
        if match:
            code = int(match.group(1))
            if code >= CODES:
                raise TrimError(f"code {code} is beyond the DAC's {CODES} codes")
            if code in codes:
                raise TrimError(f"the current at code {code} is printed twice")
            codes[code] = _current(line, match.group(2))
            continue
        match = TOP_LINE.match(line)
        if match:
            temperature = int(match.group(1).replace("m", "-"))
            if temperature in tops:
                raise TrimError(f"the top code's current at {temperature} degC is printed twice")
            tops[temperature] = _current(line, match.group(2))
    missing = [code for code in range(CODES) if code not in codes]
    if missing:
        shown = ", ".join(str(code) for code in missing[:5]) + (" ..." if len(missing) > 5 else "")
        raise TrimError(f"no current at code {shown}")
    return [codes[code] for code in range(CODES)], tops


def figures(currents: list[float], tops: dict[int, float]) -> dict[str, float]:
    """Range below and above the centre code, the largest step and whether every step rises."""
    centre = currents[CENTRE]
    steps = [abs(high - low) / low for low, high in zip(currents, currents[1:])]
    worst = max(range(len(steps)), key=lambda code: steps[code])
    return {
        "range_down_pct": 100 * (1 - currents[0] / centre),
        "range_up_pct": 100 * (currents[-1] / centre - 1),
        "step_max_pct": 100 * steps[worst],
        "step_max_code": worst,
        "monotonic": int(all(high > low for low, high in zip(currents, currents[1:]))),
        "ic_max_ma": max(currents + list(tops.values())),
    }


def main(argv=None) -> int:
    argv = sys.argv[1:] if argv is None else argv
    log = Path(argv[0]) if argv else Path(os.environ.get("SIGNOFF_DIR", ".")) / "run.log"
    try:
        found = figures(*read_table(log.read_text()))
    except (OSError, TrimError) as error:
        print(f"juro.post.trim: {error}", file=sys.stderr)
        return 1
    print(f"* largest step from code {found['step_max_code']} to {found['step_max_code'] + 1}")
    for name in ("range_down_pct", "range_up_pct", "step_max_pct", "monotonic", "ic_max_ma"):
        print(f"{name} = {found[name]:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
