import re

import pytest

from juro.cli import build
from juro.post.dc import overhead_pct, read_raw
from juro.post.mirror import main as mirror_bench
from juro.primitives.rppd_array import segment_ohm
from juro.spice import run
from conftest import CASES, ROOT

# resistors of juro_bias as its description draws them, at the typical corner
R_PTAT = 4 * segment_ohm(2.0, 4.935)
R_CTAT = 4 * segment_ohm(1.0, 38.5)
R_1K = segment_ohm(4.0, 15.135)

# trim DAC legs: the base leg and one leg for each fine bit. The range bit TRIM[6] sets the voltage
# across the legs, not their conductance.
BASE = 4 / segment_ohm(0.5, 42.86)
BITS = [parallel / (series * segment_ohm(0.5, 37.5)) for series, parallel in ((8, 1), (4, 1), (2, 1), (1, 1), (1, 2), (1, 4))]


def dac_output(values: dict, code: int) -> float:
    """Current of the legs that the code switches on, from the drop across each leg."""
    head = values["v(xdut.xdac.deo)"]
    legs = [("dlb", BASE)] + [(f"dl{bit}", leg) for bit, leg in enumerate(BITS) if code >> bit & 1]
    return sum((head - values[f"v(xdut.xdac.{node})"]) * siemens for node, siemens in legs)


@pytest.fixture(scope="module")
def dc(tmp_path_factory):
    build(ROOT / "placements" / "juro_bias.toml", ROOT / "build")
    folder = tmp_path_factory.mktemp("dc")
    return run(ROOT / "benches" / "bias" / "dc.sp", folder), read_raw(folder / "dc_op.raw")


def branches(values: dict, code: int) -> dict[str, float]:
    """Supply current of each branch, from node voltages across the cell's resistors."""
    ptat = values["v(xdut.xref.qbe)"] / R_PTAT
    ctat = values["v(xdut.xref.sct)"] / R_CTAT
    dac = dac_output(values, code)
    reference = (values["v(xdut.no)"] - values["v(xdut.xloop.na)"]) / R_1K
    return {
        "ptat core, DAC input, cascode bias, start-up kill, CTAT stack, error device": 8 * ptat,
        "VBB regulator source": 14 * ptat,
        "ctat branch and its half copy": 1.5 * ctat,
        "DAC output": dac,
        "reference into node A": reference,
    }


def code(printed: str) -> int:
    return int(re.search(r"^trim_code = (\d+)$", printed, re.M).group(1))


def test_overhead_matches_the_sum_of_its_branches(dc):
    printed, values = dc
    figure, currents = overhead_pct(printed)
    core = values["i(vic2)"]
    hand = 100 * sum(branches(values, code(printed)).values()) / core
    assert figure == pytest.approx(hand, rel=0.03)
    assert currents["supply_ma__vdd12"] == pytest.approx(0, abs=1e-6)


def test_node_a_gets_the_dac_output_through_the_mirror(dc, tmp_path, monkeypatch, capsys):
    # The mirror into node A is 1:4, and its output runs a few percent high at typ because it sees
    # a larger VDS than its diode-connected input. The mirror bench measures that error from the
    # units' drain currents, a second simulation; the branches read it from the drops across the
    # legs and the 1 kOhm.
    printed, values = dc
    found = branches(values, code(printed))
    from_branches = 100 * (found["reference into node A"] / (4 * found["DAC output"]) - 1)

    monkeypatch.setenv("SIGNOFF_HEADER", str(CASES / "header_typ.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(ROOT / "build" / "spice" / "juro_bias.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert mirror_bench() == 0
    bench = float(re.search(r"^ratio_error_pct = (\S+)$", capsys.readouterr().out, re.M).group(1))
    assert from_branches == pytest.approx(bench, abs=1.0)
