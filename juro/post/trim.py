import math
import os
import re
import sys
from pathlib import Path

BITS = 7
CODES = 1 << BITS
CENTRE = 64
TOP_TEMPERATURES = (-40, 125)
CODE_LINE = re.compile(r"^\s*ic_ma__code_(\d+)\s*=\s*(\S+)\s*$")
TOP_LINE = re.compile(r"^\s*ic_top_ma__t_(m?\d+)\s*=\s*(\S+)\s*$")
CHOSEN_LINE = re.compile(r"^\s*trim_code\s*=\s*(\S+)\s*$")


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


def read_code(text: str) -> int:
    """The code that the deck's search chose, printed once as trim_code."""
    found = [match.group(1) for match in map(CHOSEN_LINE.match, text.splitlines()) if match]
    if len(found) != 1:
        raise TrimError(f"the log prints trim_code {len(found)} times, not once")
    try:
        value = float(found[0])
    except ValueError:
        raise TrimError(f"unreadable trim_code '{found[0]}'") from None
    if not (math.isfinite(value) and value.is_integer() and 0 <= value < CODES):
        raise TrimError(f"trim_code {found[0]} is no integer from 0 to {CODES - 1}")
    return int(value)


def search_trials(code: int) -> list[int]:
    """Codes that a successive-approximation search tries, MSB first, on its way to code."""
    if not 0 <= code < CODES:
        raise TrimError(f"code {code} is beyond the DAC's {CODES} codes")
    kept = 0
    trials = []
    for bit in reversed(range(BITS)):
        trial = kept | (1 << bit)
        trials.append(trial)
        if trial <= code:
            kept = trial
    return trials


def search_max(currents: list[float], code: int) -> tuple[float, int]:
    """Largest current among the search's trial codes, and the trial where it falls."""
    worst = max(search_trials(code), key=lambda trial: currents[trial])
    return currents[worst], worst


def figures(currents: list[float], tops: dict[int, float], code: int) -> dict[str, float]:
    """Range about the centre code, the largest step, monotonicity and the largest currents."""
    missing = [t for t in TOP_TEMPERATURES if t not in tops]
    if missing:
        raise TrimError(f"no current of the top code at {', '.join(str(t) for t in missing)} degC")

    centre = currents[CENTRE]
    steps = [abs(high - low) / low for low, high in zip(currents, currents[1:])]
    worst = max(range(len(steps)), key=lambda step: steps[step])
    search, search_code = search_max(currents, code)
    return {
        "range_down_pct": 100 * (1 - currents[0] / centre),
        "range_up_pct": 100 * (currents[-1] / centre - 1),
        "step_max_pct": 100 * steps[worst],
        "step_max_code": worst,
        "monotonic": int(all(high > low for low, high in zip(currents, currents[1:]))),
        "ic_max_ma": max(currents + list(tops.values())),
        "ic_ceiling_ma": currents[-1],
        "ic_search_max_ma": search,
        "search_max_code": search_code,
    }


def main(argv=None) -> int:
    argv = sys.argv[1:] if argv is None else argv
    log = Path(argv[0]) if argv else Path(os.environ.get("SIGNOFF_DIR", ".")) / "run.log"
    try:
        text = log.read_text()
        code = read_code(text)
        found = figures(*read_table(text), code)
    except (OSError, TrimError) as error:
        print(f"juro.post.trim: {error}", file=sys.stderr)
        return 1

    step = found["step_max_code"]
    trials = ", ".join(str(trial) for trial in search_trials(code))
    print(f"* largest step from code {step} to {step + 1}")
    print(f"* search to code {code} tries {trials}, largest current at code {found['search_max_code']}")
    for name in (
        "range_down_pct",
        "range_up_pct",
        "step_max_pct",
        "monotonic",
        "ic_max_ma",
        "ic_ceiling_ma",
        "ic_search_max_ma",
    ):
        print(f"{name} = {found[name]:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
