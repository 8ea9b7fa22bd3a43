import os
import re
import sys
from pathlib import Path

TEMPERATURES = (-40, -15, 27, 85, 125)
LINE = re.compile(r"^\s*ic_ma__t_(m?\d+)\s*=\s*(\S+)\s*$")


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
        if not value > 0:
            raise HoldError(f"'{line.strip()}' is no positive current")
        if temperature in currents:
            raise HoldError(f"the current at {temperature} degC is printed twice")
        currents[temperature] = value
    missing = [t for t in TEMPERATURES if t not in currents]
    if missing:
        raise HoldError(f"no current at {', '.join(str(t) for t in missing)} degC")
    return currents


def drift_pct(currents: dict[int, float]) -> tuple[float, int]:
    """Largest change against the 27 degC current, and the temperature where it falls."""
    reference = currents[27]
    worst = max(TEMPERATURES, key=lambda t: abs(currents[t] / reference - 1))
    return 100 * abs(currents[worst] / reference - 1), worst


def main(argv=None) -> int:
    argv = sys.argv[1:] if argv is None else argv
    log = Path(argv[0]) if argv else Path(os.environ.get("SIGNOFF_DIR", ".")) / "run.log"
    try:
        value, where = drift_pct(read_currents(log.read_text()))
    except (OSError, HoldError) as error:
        print(f"juro.post.hold: {error}", file=sys.stderr)
        return 1
    print(f"* largest drift at {where} degC")
    print(f"drift_pct = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
