import re
import shutil

import pytest

from juro.cli import build
from juro.post.mirror import MIRRORS, MirrorError, find_units, main, read_currents
from juro.spice import run as simulate
from conftest import CASES, ROOT, printed_figures

MIRROR = CASES / "mirror"
FLAT = (MIRROR / "flat.spice").read_text()
REF = ROOT / "tests" / "fixtures" / "juro_bias_ref.spice"

# juro_bias around the extracted juro_bias_ref, as the schematic places it
WRAPPER = """
.subckt juro_bias VCC GND VDD12 TRIM[0] TRIM[1] TRIM[2] TRIM[3] TRIM[4] TRIM[5] TRIM[6] VBB BASE
Xref VCC GND PG K DIN VCAS PN NO juro_bias_ref
.ends
"""


def names(units: list) -> list[str]:
    return [name for name, _ in units]


def counts(found: list) -> list[tuple[int, int]]:
    return [(len(inputs), len(outputs)) for _, inputs, outputs in found]


def log(currents: list[float]) -> str:
    """ngspice's print lines for the units in order, among lines of its own."""
    lines = ["Circuit: JURO bias mirror", "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000", "trim_code = 24"]
    lines += [f"unit_{index} = {value:.12e}" for index, value in enumerate(currents)]
    return "\n".join(lines) + "\n"


def bench(tmp_path, monkeypatch, capsys, netlist: str | None = FLAT, printed: str | None = None):
    """Exit code, figures and output of the bench on a netlist text, with ngspice's log replaced when printed is given."""
    (tmp_path / "header.spice").write_text("* header\n")
    if netlist is not None:
        (tmp_path / "cell.spice").write_text(netlist)
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cell.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    if printed is not None:
        monkeypatch.setattr("juro.post.mirror.run", lambda deck, folder: printed)

    code = main()
    captured = capsys.readouterr()
    return code, printed_figures(captured.out), captured


def fails(captured, reason: str) -> bool:
    return captured.out == "" and reason in captured.err and len(captured.err.splitlines()) == 1


# CLASSIFICATION

def test_flat_netlist_units_by_their_connections():
    found = find_units(MIRROR / "flat.spice")
    assert [mirror.figure for mirror, _, _ in found] == [mirror.figure for mirror in MIRRORS]
    assert counts(found) == [(10, 40), (2, 2), (2, 1)]

    (_, pna_in, pna_out), (_, ptat_in, ptat_out), (_, ctat_in, ctat_out) = found
    assert names(pna_in) == ["x0", "x5", "x10", "x15", "x20", "x40", "x45", "x50", "x55", "x60"]
    assert set(names(pna_out)) == {f"x{index}" for index in [*range(1, 25), *range(38, 63)] if index % 5}
    assert [name for name, sign in pna_out if sign < 0] == ["x12"]  # written source first
    assert names(ptat_in) == ["x25", "x29"] and names(ptat_out) == ["x26", "x30"]
    assert names(ctat_in) == ["x27", "x31"] and names(ctat_out) == ["x28"]


def test_hierarchical_netlist_units_by_their_connections():
    found = find_units(MIRROR / "hierarchical.spice")
    assert counts(found) == [(10, 40), (2, 2), (2, 1)]

    (_, pna_in, pna_out), (_, ptat_in, ptat_out), (_, ctat_in, ctat_out) = found
    assert names(pna_in) == [f"xref.{row}.xs{slice}.xma" for row in ("xpna", "xpna2") for slice in range(1, 6)]
    assert names(pna_out)[:5] == ["xref.xpna.xs1.xmb1", "xref.xpna.xs1.xmb2", "xref.xpna.xs1.xmb3", "xref.xpna.xs1.xmb4", "xref.xpna.xs2.xmb1"]
    assert names(pna_out)[20] == "xref.xpna2.xs1.xmb1"
    assert names(ptat_in) == ["xref.xpmir.xm3", "xref.xpmir.xm4"]
    assert names(ptat_out) == ["xref.xpmir.xm2", "xref.xpmir.xm5"]
    assert names(ctat_in) == ["xref.xpctat.xm1", "xref.xpctat.xm3"]
    assert names(ctat_out) == ["xref.xpctat.xm2"]
    assert all(sign == 1 for _, inputs, outputs in found for _, sign in inputs + outputs)


def test_extracted_ref_cell_gives_every_unit(tmp_path):
    # Magic's pieces of the port nets (PN__label6xt30) join their ports, and the inner net pc
    # becomes xref_pc one level up.
    path = tmp_path / "cell.spice"
    path.write_text(REF.read_text() + WRAPPER)
    found = find_units(path)
    assert counts(found) == [(10, 40), (2, 2), (2, 1)]
    assert all(re.fullmatch(r"xref\.x\d+", name) for _, inputs, outputs in found for name in names(inputs + outputs))


# BAD NETLISTS

@pytest.mark.parametrize(
    "line, reason",
    [
        ("X7 NO PN VCC VCC", "ratio_error_pct: 39 sg13_hv_pmos units with gate pn drain into no, not 40"),
        ("X10 PN PN VCC", "ratio_error_pct: 9 sg13_hv_pmos units with gate pn drain into pn, not 10"),
        ("X29 PG PG", "ptat_ratio_error_pct: 1 sg13_hv_pmos units with gate pg drain into pg, not 2"),
        ("X28 DIN", "ctat_ratio_error_pct: 0 sg13_hv_pmos units with gate xref_pc drain into din, not 1"),
    ],
)
def test_unit_missing_fails(tmp_path, monkeypatch, capsys, line, reason):
    netlist = "".join(row for row in FLAT.splitlines(keepends=True) if not row.startswith(line + " "))
    assert netlist != FLAT
    code, _, captured = bench(tmp_path, monkeypatch, capsys, netlist)
    assert code == 1
    assert fails(captured, reason)


def test_unit_too_many_fails(tmp_path, monkeypatch, capsys):
    netlist = FLAT.replace(".ends", "X99 DIN PG VCC VCC sg13_hv_pmos w=4u l=2u\n.ends")
    code, _, captured = bench(tmp_path, monkeypatch, capsys, netlist)
    assert code == 1
    assert fails(captured, "ptat_ratio_error_pct: 3 sg13_hv_pmos units with gate pg drain into din, not 2")


@pytest.mark.parametrize(
    "net, renamed, reason",
    [
        ("xref_pc", "xref_pcx", "ctat_ratio_error_pct: no sg13_hv_pmos of juro_bias touches net xref_pc"),
        ("DIN", "DOUT", "ptat_ratio_error_pct: no sg13_hv_pmos of juro_bias touches net din"),
        ("NO", "N0", "ratio_error_pct: no sg13_hv_pmos of juro_bias touches net no"),
    ],
)
def test_missing_net_fails(tmp_path, monkeypatch, capsys, net, renamed, reason):
    netlist = re.sub(rf"\b{net}(?=__|\b)", renamed, FLAT)
    code, _, captured = bench(tmp_path, monkeypatch, capsys, netlist)
    assert code == 1
    assert fails(captured, reason)


@pytest.mark.parametrize(
    "netlist, reason",
    [
        (None, "cell.spice is missing"),
        ("", "holds no subcircuit juro_bias"),
        (FLAT.replace(".subckt juro_bias ", ".subckt juro_bias_flat "), "holds no subcircuit juro_bias"),
        (FLAT[:FLAT.index("X10 ")] + "X10 PN PN VCC sg13_hv_pmos\n.ends\n", "x10 has 3 terminals; sg13_hv_pmos has 4"),
        (FLAT.replace("\nX", "\nY"), "juro_bias holds no sg13_hv_pmos"),
        (".subckt juro_bias A B\n.subckt inner C\n.ends\n.ends\n", "nested .subckt inner"),
        ("\x00\xff\xfe garbage", "holds no subcircuit juro_bias"),
    ],
)
def test_garbled_or_missing_netlist_fails(tmp_path, monkeypatch, capsys, netlist, reason):
    code, _, captured = bench(tmp_path, monkeypatch, capsys, netlist)
    assert code == 1
    assert fails(captured, reason)


def test_binary_netlist_fails(tmp_path, monkeypatch, capsys):
    (tmp_path / "cell.spice").write_bytes(b"\x89PNG\r\n\x1a\n\xff\xd8")
    code, _, captured = bench(tmp_path, monkeypatch, capsys, netlist=None)
    assert code == 1
    assert fails(captured, "is not a text file")


@pytest.mark.parametrize("name", ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"])
def test_unset_variable_fails(tmp_path, monkeypatch, capsys, name):
    (tmp_path / "header.spice").write_text("* header\n")
    (tmp_path / "cell.spice").write_text(FLAT)
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cell.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    monkeypatch.delenv(name)
    assert main() == 1
    assert fails(capsys.readouterr(), f"{name} is not set")


# LOG AND FIGURES

# flat case: 10 and 40 units of the mirror into node A, 2 and 2 of PG, 2 and 1 of xref_pc
INPUT = 1.0e-5
CURRENTS = [INPUT] * 10 + [1.01e-5] * 40 + [INPUT] * 2 + [0.995e-5] * 2 + [INPUT] * 2 + [1.02e-5]
CURRENTS[10 + 9] = -CURRENTS[10 + 9]  # x12, whose ids runs drain to source as written


def test_figures_from_a_hand_set_log(tmp_path, monkeypatch, capsys):
    code, figures, captured = bench(tmp_path, monkeypatch, capsys, printed=log(CURRENTS))
    assert code == 0
    assert figures == pytest.approx({"ratio_error_pct": 1.0, "ptat_ratio_error_pct": -0.5, "ctat_ratio_error_pct": 2.0}, abs=1e-9)
    assert "* ctat_ratio_error_pct: gate xref_pc, drains din (1) over xref_pc (2), ideal ratio 0.5" in captured.out


def test_deck_reads_every_unit_by_its_flattened_name(tmp_path, monkeypatch, capsys):
    bench(tmp_path, monkeypatch, capsys, printed=log(CURRENTS))
    deck = (tmp_path / "run" / "mirror.sp").read_text()
    assert deck.startswith("JURO bias mirror")
    assert f".include {tmp_path / 'header.spice'}\n.include {tmp_path / 'cell.spice'}\n" in deck
    assert f".include {ROOT / 'benches' / 'bias' / 'core_pair.inc'}" in deck
    probes = re.findall(r"^let unit_(\d+) = @n\.xdut\.(\S+)\.nsg13_hv_pmos\[ids\]$", deck, re.M)
    assert len(probes) == 57
    assert probes[0] == ("0", "x0") and probes[19] == ("19", "x12") and probes[56] == ("56", "x28")


@pytest.mark.parametrize(
    "printed, reason",
    [
        (log(CURRENTS[:-1]), "the log prints no current for unit_56"),
        (log(CURRENTS).replace("unit_3 = 1.000000000000e-05", "unit_3 = 1.0.0e-05"), "unreadable current in 'unit_3 = 1.0.0e-05'"),
        (log(CURRENTS).replace("unit_3 = 1.000000000000e-05", "unit_3 = nan"), "'unit_3 = nan' is not a finite current"),
        (log(CURRENTS).replace("unit_3 = 1.000000000000e-05", "unit_3 1.0e-05"), "unparsed line 'unit_3 1.0e-05'"),
        (log(CURRENTS).replace("unit_3 = 1.000000000000e-05", "unit_3 = 1.0e-05 A"), "unparsed line"),
        (log(CURRENTS) + "unit_7 = 1.0e-05\n", "the log prints unit_7 more than once"),
        (log(CURRENTS) + "unit_57 = 1.0e-05\n", "the log prints unit_57, but the deck reads 57 units"),
        (log([0.0] * 57), "ratio_error_pct: no current flows in the input units"),
        ("", "the log prints no current for unit_0, unit_1"),
    ],
)
def test_garbled_log_fails(tmp_path, monkeypatch, capsys, printed, reason):
    code, _, captured = bench(tmp_path, monkeypatch, capsys, printed=printed)
    assert code == 1
    assert fails(captured, reason)


def test_currents_come_back_in_unit_order():
    text = "unit_1 = 2.0e-05\nunit_0 = 1.0e-05\n"
    assert read_currents(text, 2) == [1.0e-5, 2.0e-5]
    with pytest.raises(MirrorError):
        read_currents(text, 3)


# NGSPICE

def test_failed_simulation_fails(tmp_path, monkeypatch, capsys):
    # no models in the header, so ngspice knows no sg13_hv_pmos
    code, _, captured = bench(tmp_path, monkeypatch, capsys)
    assert code == 1
    assert fails(captured, "ngspice failed on")


def test_bench_reproduces_the_deck_by_name(tmp_path, monkeypatch, capsys):
    # Second simulation: the deck that read the schematic's units by name, in the same mismatch
    # sample, must give the bench's three figures to the six digits that its echo prints.
    build(ROOT / "placements" / "juro_bias.toml", tmp_path / "build")
    netlist = tmp_path / "build" / "spice" / "juro_bias.spice"

    by_name = tmp_path / "by_name"
    by_name.mkdir()
    for path in (MIRROR / "by_name.sp", MIRROR / "header.spice", netlist, ROOT / "benches" / "bias" / "trim_search.inc", ROOT / "benches" / "bias" / "core_pair.inc"):
        shutil.copy(path, by_name / path.name)
    printed = simulate(by_name / "by_name.sp", by_name)
    expected = {name: float(value) for name, value in re.findall(r"^(\w+_pct) = (\S+)$", printed, re.M)}
    assert len(expected) == 3

    monkeypatch.setenv("SIGNOFF_HEADER", str(MIRROR / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "bench"))
    assert main() == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if not line.startswith("*"))
    assert {name: float(value) for name, value in figures.items()} == pytest.approx(expected, rel=1e-5, abs=1e-6)
