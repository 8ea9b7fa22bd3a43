import math
import sys
from pathlib import Path

import numpy as np

GRID_HZ = (1e9, 160e9, 300e9)
GRID_TOLERANCE_HZ = 1.0
S_NAMES = ("s_1_1", "s_1_2", "s_2_1", "s_2_2")


class RfError(ValueError):
    pass


# CHECKS

def check_network(frequency: np.ndarray, s: np.ndarray) -> None:
    """Frequencies rising and finite, one finite 2 x 2 S matrix for each."""
    frequency = np.asarray(frequency)
    s = np.asarray(s)
    if frequency.ndim != 1 or frequency.size == 0:
        raise RfError("the frequency grid is empty or not one-dimensional")
    if s.shape != (frequency.size, 2, 2):
        raise RfError(f"S has shape {s.shape}, not ({frequency.size}, 2, 2)")
    if not np.all(np.isfinite(frequency)) or not np.all(np.isfinite(s)):
        raise RfError("the network holds a value that is not a finite number")
    if np.any(np.diff(frequency) <= 0):
        raise RfError("the frequencies do not rise from point to point")


def check_grid(frequency: np.ndarray) -> None:
    """The grid must land on 1, 160 and 300 GHz."""
    for target in GRID_HZ:
        if not np.any(np.abs(np.asarray(frequency) - target) <= GRID_TOLERANCE_HZ):
            raise RfError(f"the grid holds no point at {target / 1e9:g} GHz")


def _at(frequency: np.ndarray, target: float) -> int:
    check_grid(frequency)
    return int(np.argmin(np.abs(frequency - target)))


def _s(s: np.ndarray) -> np.ndarray:
    s = np.asarray(s, dtype=complex)
    if s.ndim != 3 or s.shape[1:] != (2, 2) or s.shape[0] == 0:
        raise RfError(f"S has shape {s.shape}, not (points, 2, 2)")
    if not np.all(np.isfinite(s)):
        raise RfError("S holds a value that is not a finite number")
    return s


def _ratio(numerator: np.ndarray, denominator: np.ndarray, name: str) -> np.ndarray:
    """numerator / denominator, infinite with the numerator's sign where the denominator is zero."""
    if np.any((denominator == 0) & (numerator == 0)):
        raise RfError(f"{name} is 0 / 0 at some frequency")
    with np.errstate(divide="ignore", invalid="ignore"):
        return np.where(denominator != 0, numerator / denominator, np.copysign(np.inf, numerator))


# FIGURES

def rollet_k(s: np.ndarray) -> np.ndarray:
    s = _s(s)
    s11, s12, s21, s22 = s[:, 0, 0], s[:, 0, 1], s[:, 1, 0], s[:, 1, 1]
    delta = s11 * s22 - s12 * s21
    numerator = 1 - abs(s11) ** 2 - abs(s22) ** 2 + abs(delta) ** 2
    return _ratio(numerator, 2 * abs(s12 * s21), "K")


def mu(s: np.ndarray) -> np.ndarray:
    """Edwards-Sinsky mu, the smaller of the source-side and load-side factors (mu1, mu2)."""
    s = _s(s)
    s11, s12, s21, s22 = s[:, 0, 0], s[:, 0, 1], s[:, 1, 0], s[:, 1, 1]
    delta = s11 * s22 - s12 * s21
    mu1 = _ratio(1 - abs(s11) ** 2, abs(s22 - delta * np.conj(s11)) + abs(s12 * s21), "mu1")
    mu2 = _ratio(1 - abs(s22) ** 2, abs(s11 - delta * np.conj(s22)) + abs(s12 * s21), "mu2")
    return np.minimum(mu1, mu2)


def gmax(s: np.ndarray) -> np.ndarray:
    """MAG where K > 1, MSG elsewhere, as a power ratio."""
    s = _s(s)
    s11, s12, s21, s22 = s[:, 0, 0], s[:, 0, 1], s[:, 1, 0], s[:, 1, 1]
    k = rollet_k(s)

    # MAG = |S21/S12| (K - sqrt(K^2 - 1)) rewritten so that it stays finite as S12 goes to zero
    delta = s11 * s22 - s12 * s21
    numerator = 1 - abs(s11) ** 2 - abs(s22) ** 2 + abs(delta) ** 2
    loop = abs(s12 * s21)
    with np.errstate(divide="ignore", invalid="ignore"):
        mag = 2 * abs(s21) ** 2 / (numerator + np.sqrt(np.clip(numerator**2 - 4 * loop**2, 0, None)))
        msg = abs(s21) / abs(s12)
    return np.where(k > 1, mag, msg)


def isolation_db(s: np.ndarray) -> np.ndarray:
    s = _s(s)
    with np.errstate(divide="ignore"):
        return -20 * np.log10(abs(s[:, 0, 1]))


def figures(frequency: np.ndarray, s: np.ndarray) -> dict[str, float]:
    """Worst K and mu over the grid with their frequencies, Gmax and isolation at 160 GHz."""
    check_network(frequency, s)
    check_grid(frequency)
    frequency = np.asarray(frequency, dtype=float)
    k = rollet_k(s)
    m = mu(s)
    point = _at(frequency, 160e9)
    found = {
        "k_min": float(k.min()),
        "k_min_ghz": float(frequency[np.argmin(k)] / 1e9),
        "mu_min": float(m.min()),
        "mu_min_ghz": float(frequency[np.argmin(m)] / 1e9),
        "gmax_160_db": float(10 * np.log10(gmax(s)[point])),
        "isolation_160_db": float(isolation_db(s)[point]),
    }
    if any(math.isnan(value) for value in found.values()):
        raise RfError("a figure came out as NaN")
    return found


# NGSPICE RAW FILE

def read_sp(path: Path) -> tuple[np.ndarray, np.ndarray]:
    """Frequencies and S matrices of the one SP Analysis plot in an ASCII raw file."""
    try:
        text = Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise RfError(f"{path}: cannot be read ({error})") from None

    plots = [_plot(part, path) for part in text.split("Title:")[1:]]
    plots = [plot for plot in plots if plot is not None]
    if len(plots) != 1:
        raise RfError(f"{path}: holds {len(plots)} SP Analysis plots, not one")
    return plots[0]


def _plot(text: str, path: Path) -> tuple[np.ndarray, np.ndarray] | None:
    header, marker, body = text.partition("\nValues:\n")
    if not marker:
        if "\nBinary:\n" in text:
            raise RfError(f"{path}: a binary raw file; write it with filetype=ascii")
        raise RfError(f"{path}: a plot without its Values section")

    fields = {}
    lines = header.splitlines()
    for number, line in enumerate(lines):
        key, colon, value = line.partition(":")
        if colon and not line.startswith(("\t", " ")):
            fields[key.strip().lower()] = (value.strip(), number)
    if fields.get("plotname", ("",))[0] != "SP Analysis":
        return None
    if "complex" not in fields.get("flags", ("",))[0]:
        raise RfError(f"{path}: the SP plot is not complex")

    try:
        count = int(fields["no. variables"][0])
        points = int(fields["no. points"][0])
        start = fields["variables"][1] + 1
    except (KeyError, ValueError):
        raise RfError(f"{path}: the SP plot's header is incomplete") from None

    names = []
    for line in lines[start:start + count]:
        parts = line.split()
        if len(parts) < 2 or parts[0] != str(len(names)):
            raise RfError(f"{path}: garbled variable line '{line.strip()}'")
        names.append(parts[1].lower())
    if len(names) != count or not names or names[0] != "frequency":
        raise RfError(f"{path}: the variable list does not start with frequency")
    missing = [name for name in S_NAMES if name not in names]
    if missing:
        raise RfError(f"{path}: no {', '.join(missing)} in the SP plot")

    tokens = body.split()
    if len(tokens) != points * (count + 1):
        raise RfError(f"{path}: {len(tokens)} values where {points} points of {count} variables need {points * (count + 1)}")
    values = np.empty((points, count), dtype=complex)
    for point in range(points):
        row = tokens[point * (count + 1):(point + 1) * (count + 1)]
        if row[0] != str(point):
            raise RfError(f"{path}: point {point} is numbered '{row[0]}'")
        for index, token in enumerate(row[1:]):
            real, comma, imaginary = token.partition(",")
            if not comma:
                raise RfError(f"{path}: '{token}' at point {point} is not a complex pair")
            try:
                values[point, index] = complex(float(real), float(imaginary))
            except ValueError:
                raise RfError(f"{path}: unreadable value '{token}' at point {point}") from None

    frequency = values[:, 0].real
    s = np.stack([values[:, names.index(name)] for name in S_NAMES], axis=1).reshape(points, 2, 2)
    check_network(frequency, s)
    return frequency, s


def main(argv=None) -> int:
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print("usage: python3 -m juro.rf RAWFILE", file=sys.stderr)
        return 2
    try:
        found = figures(*read_sp(Path(argv[0])))
    except RfError as error:
        print(f"juro.rf: {error}", file=sys.stderr)
        return 1
    print(f"* K lowest at {found['k_min_ghz']:g} GHz, mu lowest at {found['mu_min_ghz']:g} GHz")
    for name in ("k_min", "mu_min", "gmax_160_db", "isolation_160_db"):
        print(f"{name} = {found[name]:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
