import math

import pytest

from juro.cli import build
from juro.spice import figures, run
from conftest import ROOT

# npn13G2 model values from the kit's sg13g2_hbt_mod.lib (typical corner)
IS_PER_4 = 4.81e-17
NF = 1.018
RE_AT_4 = 7.13
PE, ME, VER = 0.92, 0.12, 5.3
XIS, EA = 2.30, 1.056
RTH_AT_4 = 3.26e3
VBE, VCE = 0.75, 1.0
VT = 1.380649e-23 * 300.15 / 1.602176634e-19


def hand_collector_current(emitters: int) -> float:
    """Ic from the saturation current, with the emitter resistance and the reverse Early term of VBIC."""
    saturation = IS_PER_4 * emitters / 4
    resistance = RE_AT_4 * 4 / emitters
    charge = PE * (1 - (1 - VBE / PE) ** (1 - ME)) / (1 - ME)
    current = saturation * math.exp(VBE / (NF * VT))
    for _ in range(50):
        current = saturation * math.exp((VBE - current * resistance) / (NF * VT)) / (1 + charge / VER)
    return current


def hand_scale_error_pct(emitters: int) -> float:
    """Self-heating is the only term that does not scale with the emitter count."""
    one = hand_collector_current(1)
    rise_one = one * VCE * RTH_AT_4 * 4 ** 0.9
    rise_array = emitters * one * VCE * RTH_AT_4 * (4 / emitters) ** 0.9
    slope = (XIS + (EA - VBE) / VT) / (NF * 300.15)
    return 100 * slope * (rise_array - rise_one)


@pytest.fixture(scope="module")
def printed(tmp_path_factory):
    for cell in ("juro_npn_x4", "juro_npn_x10"):
        build(ROOT / "placements" / f"{cell}.toml", ROOT / "build")
    return figures(run(ROOT / "benches" / "values.sp", tmp_path_factory.mktemp("values")))


def test_x10_current_matches_saturation_current(printed):
    hand = hand_collector_current(10) * 1e6
    assert printed["ic_x10_ua"][0] == pytest.approx(hand, rel=0.05)


def test_scale_error_matches_self_heating_estimate(printed):
    x4, x10 = printed["npn_scale_error_pct"]
    assert x4 == pytest.approx(hand_scale_error_pct(4), rel=0.35)
    assert x10 == pytest.approx(hand_scale_error_pct(10), rel=0.35)
    assert printed["ic_x10_ua"][0] / printed["ic_one_ua"][0] == pytest.approx(10, rel=0.01)
