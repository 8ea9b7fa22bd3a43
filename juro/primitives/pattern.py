import re
from fractions import Fraction

from juro.cell import ParameterError

ROW = re.compile(r"^[A-Z]+$")


def parse_pattern(pattern: str, ratio: str) -> list[str]:
    """Rows of a common-centroid pattern, checked against the stated ratio."""
    if not isinstance(pattern, str) or not pattern.split():
        raise ParameterError("pattern", "must be rows of letters such as 'ABBA' or 'ABAB BABA'")
    rows = pattern.split()
    for row in rows:
        if not ROW.match(row):
            raise ParameterError("pattern", f"row '{row}' holds other than capital letters")
    if len({len(row) for row in rows}) > 1:
        raise ParameterError("pattern", "rows differ in length")

    letters = sorted(set("".join(rows)))
    expected = [chr(ord("A") + index) for index in range(len(letters))]
    if letters != expected:
        raise ParameterError("pattern", f"letters must run from A without a gap, not {''.join(letters)}")
    if len(letters) < 2:
        raise ParameterError("pattern", "a mirror needs two letters at least")

    counts = [sum(row.count(letter) for row in rows) for letter in letters]
    if not isinstance(ratio, str) or not re.fullmatch(r"\d+(:\d+)+", ratio):
        raise ParameterError("ratio", f"{ratio!r} is not written as 1:4 or 1:1:1")
    stated = [int(part) for part in ratio.split(":")]
    if len(stated) != len(letters) or 0 in stated:
        raise ParameterError("ratio", f"{ratio} does not give one non-zero share for each of {''.join(letters)}")
    if any(Fraction(count, counts[0]) != Fraction(share, stated[0]) for count, share in zip(counts, stated)):
        found = ":".join(str(count) for count in counts)
        raise ParameterError("ratio", f"{ratio} differs from the pattern's unit counts {found}")

    centroids = {}
    for letter in letters:
        places = [(x, y) for y, row in enumerate(rows) for x, char in enumerate(row) if char == letter]
        centroids[letter] = (
            Fraction(sum(x for x, _ in places), len(places)),
            Fraction(sum(y for _, y in places), len(places)),
        )
    first = centroids["A"]
    for letter, centroid in centroids.items():
        if centroid != first:
            raise ParameterError(
                "pattern",
                f"the centroid of {letter} ({float(centroid[0]):g}, {float(centroid[1]):g}) "
                f"is not that of A ({float(first[0]):g}, {float(first[1]):g})",
            )
    return rows
