from pathlib import Path

import pytest

from juro.cli import build

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"


@pytest.fixture(scope="session")
def built(tmp_path_factory):
    """The npn cells built from their descriptions into a folder of the test session."""
    out = tmp_path_factory.mktemp("build")
    for cell in ("juro_npn_x4", "juro_npn_x10"):
        build(ROOT / "placements" / f"{cell}.toml", out)
    return out


def printed_figures(text: str) -> dict[str, float]:
    """Figures that a post script printed as 'name = value', its '*' comment lines left out."""
    figures = {}
    for line in text.splitlines():
        if not line.startswith("*"):
            name, value = line.split(" = ")
            figures[name] = float(value)
    return figures
