import math

import pytest

from juro.cli import build
from juro.post.values import figures, read_measurements
from juro.spice import run
from conftest import ROOT

# npn13G2 model values from the kit's sg13g2_hbt_mod.lib (typical corner)
IS_PER_4 = 4.81e-17
IBEI_PER_4, NEI = 1.9e-19, 1.066
IBEN_PER_4, NEN = 4.0e-16, 2.0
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


def hand_mirror_error_pct(reference_ua: float, units: int) -> float:
    """Base current of every unit taken from the reference: out / (N in) = 1 / (1 + (N + 1) / beta)."""
    saturation = IS_PER_4 / 4
    charge_of = lambda v: PE * (1 - (1 - v / PE) ** (1 - ME)) / (1 - ME)
    collector = reference_ua * 1e-6
    for _ in range(5):
        vbe = 0.7
        for _ in range(50):
            vbe = NF * VT * math.log(collector * (1 + charge_of(vbe) / VER) / saturation)
        base = IBEI_PER_4 / 4 * math.exp(vbe / (NEI * VT)) + IBEN_PER_4 / 4 * math.exp(vbe / (NEN * VT))
        collector = reference_ua * 1e-6 - units * base
    beta = collector / base
    return 100 * (1 - 1 / (1 + units / beta))


# rppd and MIM figures of the process specification
RSH, DW, RC = 260.0, 0.006, 35.0
CAREA, CPERIMETER = 1.5e-15, 40e-18


@pytest.fixture(scope="module")
def measured(tmp_path_factory):
    for path in (ROOT / "placements").glob("juro_*.toml"):
        build(path, ROOT / "build")
    return read_measurements(run(ROOT / "benches" / "values.sp", tmp_path_factory.mktemp("values")))


@pytest.fixture(scope="module")
def figure(measured):
    return {cell: value for _, cell, value in figures(measured, ROOT)}


def test_x10_current_matches_saturation_current(measured):
    hand = hand_collector_current(10) * 1e6
    assert measured["juro_npn_x10"][("ua", "C")] == pytest.approx(hand, rel=0.05)


def test_scale_error_matches_self_heating_estimate(measured, figure):
    assert figure["juro_npn_x4"] == pytest.approx(hand_scale_error_pct(4), rel=0.35)
    assert figure["juro_npn_x10"] == pytest.approx(hand_scale_error_pct(10), rel=0.35)
    one = measured["npn13G2_nx1"][("ua", "C")]
    assert measured["juro_npn_x10"][("ua", "C")] / one == pytest.approx(10, rel=0.01)


def test_npn_mirror_error_is_the_base_current_share(measured, figure):
    assert figure["juro_mirror_npn_1x4"] == pytest.approx(hand_mirror_error_pct(20, 5), rel=0.2)
    assert measured["juro_mirror_npn_1x4"][("ua", "CB")] == pytest.approx(80, rel=0.01)


def test_pmos_mirror_copies_the_reference(measured, figure):
    assert figure["juro_mirror_hvp_1x1x1"] < 0.05
    assert measured["juro_mirror_hvp_1x1x1"][("ua", "DB")] == pytest.approx(20, rel=1e-3)
    assert measured["juro_mirror_hvp_1x1x1"][("ua", "DC")] == pytest.approx(20, rel=1e-3)


def test_rppd_1k_matches_sheet_and_contact_resistance(measured, figure):
    hand = RSH * 7.445 / (2.0 + DW) + 2 * RC / 2.0
    assert hand == pytest.approx(1000, abs=0.5)
    assert measured["juro_rppd_1k"][("ohm", "")] == pytest.approx(hand, rel=0.01)
    assert figure["juro_rppd_1k"] == pytest.approx(100 * abs(measured["juro_rppd_1k"][("ohm", "")] / hand - 1), abs=1e-3)


def test_cmim_100f_matches_area_and_perimeter_capacitance(measured, figure):
    hand = CAREA * 8.11 ** 2 + CPERIMETER * 4 * 8.11
    assert hand == pytest.approx(100e-15, rel=1e-3)
    assert measured["juro_cmim_100f"][("farad", "")] == pytest.approx(hand, rel=0.01)
    assert measured["juro_cmim_200f"][("farad", "")] == pytest.approx(2 * hand, rel=0.01)
    assert figure["juro_cmim_100f"] < 0.1
