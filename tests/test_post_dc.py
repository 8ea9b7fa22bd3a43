import shutil

import pytest

from juro.post.dc import LV, NPN, main, read_raw
from juro.post.netlist import flatten, read_netlist
from juro.spice import run as simulate
from conftest import CASES, printed_figures

DC = CASES / "dc"
LOG = (DC / "run.txt").read_text()
CELLS = (DC / "cells.spice").read_text()

# operating point of the hand-set case, written out as ngspice's ASCII raw file by raw_text()
VECTORS = [
    ("v(vcc)", "voltage", 3.3),
    ("v(en)", "voltage", 1.2),
    ("v(ref)", "voltage", 0.9),
    ("v(out)", "voltage", 1.6),
    ("v(q.xdut.xq1.qnpn13g2#collci)", "voltage", 3.299612),
    ("v(n.xdut.xsw.x0.nsg13_lv_nmos#gp)", "voltage", 1.199999999965088),
    ("i(ven)", "current", 0.00035),
    ("i(vcc)", "current", -0.0008),
    ("i(vout)", "current", -0.012),
    ("v(xdut.mid)", "voltage", 0.5),
    ("v(xdut.tail)", "voltage", 0.1),
    ("v(xdut.xq1.t)", "voltage", 0.05892051017489144),
]


def raw_text(vectors: list) -> str:
    """An ngspice ASCII raw file of one operating point, in the layout ngspice 45 writes (less its date lines)."""
    lines = [
        "Title: JURO dc: hand-set operating point of a small bias cell",
        "Plotname: Operating Point",
        "Flags: real",
        f"No. Variables: {len(vectors)}",
        "No. Points: 1",
        "Variables:",
    ]
    lines += [f"\t{index}\t{name}\t{kind}" for index, (name, kind, _) in enumerate(vectors)]
    lines.append("Values:")
    lines += [f"{' 0' if index == 0 else ''}\t{value:.15e}" for index, (_, _, value) in enumerate(vectors)]
    return "\n".join(lines) + "\n"


RAW = raw_text(VECTORS)
GARBLED = RAW[:RAW.index("Values:") + 40]


def with_voltages(text: str, voltages: dict) -> str:
    """The raw file with the values of some node voltages replaced."""
    lines = text.splitlines()
    start, values = lines.index("Variables:") + 1, lines.index("Values:") + 1
    names = [line.split()[1] for line in lines[start:values - 1]]
    for node, value in voltages.items():
        index = names.index(f"v({node})")
        lines[values + index] = f"{' 0' if index == 0 else ''}\t{value!r}"
    return "\n".join(lines) + "\n"


def without(text: str, start: str) -> str:
    return "".join(line for line in text.splitlines(keepends=True) if not line.startswith(start))


def dropping(text: str, word: str) -> str:
    return "".join(line for line in text.splitlines(keepends=True) if word not in line.lower())


def signoff_dir(tmp_path, voltages=None, **files):
    """A sign-off folder from the hand-set case, with files replaced (text) or left out (None)."""
    contents = {
        "run.sp": (DC / "run.sp").read_text(),
        "cells.spice": CELLS,
        "dc_op.raw": with_voltages(RAW, voltages or {}),
        "run.log": LOG,
    }
    contents.update({".".join(name.rsplit("_", 1)): text for name, text in files.items()})
    for name, text in contents.items():
        if text is not None:
            (tmp_path / name).write_text(text)
    return tmp_path


def post(capsys, folder, *options):
    code = main(["--dir", str(folder), *options])
    captured = capsys.readouterr()
    return code, printed_figures(captured.out), captured


def worst(captured, figure: str) -> str:
    line = next(line for line in captured.out.splitlines() if line.startswith(f"* {figure} at "))
    return line.split(" at ")[1].split(":")[0]


# NETLIST AND RAW FILE

def test_flatten_follows_ports_and_skips_other_elements():
    devices = flatten(read_netlist(DC / "run.sp"), (NPN, *LV))
    assert devices == [
        ("xdut.xq1", "npn13g2", ["vcc", "ref", "xdut.mid", "0"]),
        ("xdut.xsw.x0", "sg13_lv_nmos", ["xdut.mid", "en", "xdut.tail", "0"]),
        ("xdut.xsw.x1", "sg13_lv_pmos", ["xdut.mid", "en", "ref", "ref"]),
        ("xdut.xsw.x3", "npn13g2", ["xdut.mid", "ref", "xdut.tail", "0"]),
        ("xdut.xm.xqd0", "npn13g2", ["xdut.tail", "xdut.tail", "xdut.tail", "0"]),
        ("xdut.xm.xqa", "npn13g2", ["ref", "ref", "xdut.tail", "0"]),
        ("xdut.xm.xqb", "npn13g2", ["out", "ref", "xdut.tail", "0"]),
    ]


def test_raw_file_is_read_by_vector_name(tmp_path):
    path = tmp_path / "dc_op.raw"
    path.write_text(RAW)
    values = read_raw(path)
    assert values["v(xdut.mid)"] == 0.5
    assert values["i(vout)"] == -0.012
    assert len(values) == 12


# FIGURES

def test_hand_set_case_gives_every_figure(tmp_path, capsys):
    code, figures, captured = post(capsys, signoff_dir(tmp_path))
    assert code == 0
    assert figures == pytest.approx(
        {"vcb_max_v": 2.4, "vce_max_v": 2.8, "lv_max_v": 1.2, "overhead_pct": 100 * (0.8 + 0.35) / 12}, abs=1e-9
    )
    assert "* vce_max_v at xdut.xq1: 2.8 V" in captured.out


@pytest.mark.parametrize(
    "voltages, vcb, vce, device",
    [
        ({}, 2.4, 2.8, "xdut.xq1"),  # xqb at 0.7 V and 1.5 V
        ({"vcc": 1.5, "out": 3.0}, 2.1, 2.9, "xdut.xm.xqb"),  # xq1 at 0.6 V and 1.0 V
    ],
)
def test_npn_figures_take_the_worst_device_first_or_last(tmp_path, capsys, voltages, vcb, vce, device):
    code, figures, captured = post(capsys, signoff_dir(tmp_path, voltages))
    assert code == 0
    assert figures["vcb_max_v"] == pytest.approx(vcb, abs=1e-12)
    assert figures["vce_max_v"] == pytest.approx(vce, abs=1e-12)
    assert worst(captured, "vcb_max_v") == worst(captured, "vce_max_v") == device


@pytest.mark.parametrize(
    "voltages, lv, device",
    [
        ({}, 1.2, "xdut.xsw.x0"),  # x1 at 0.7 V from gate to drain
        ({"ref": 2.0, "en": 0.3}, 1.7, "xdut.xsw.x1"),  # x0 at 0.5 V from drain to bulk
    ],
)
def test_lv_figure_takes_the_worst_device_first_or_last(tmp_path, capsys, voltages, lv, device):
    code, figures, captured = post(capsys, signoff_dir(tmp_path, voltages))
    assert figures["lv_max_v"] == pytest.approx(lv, abs=1e-12)
    assert worst(captured, "lv_max_v") == device


@pytest.mark.parametrize(
    "patterns, vce, device",
    [
        ([r"xdut\.xq1"], 1.5, "xdut.xm.xqb"),
        ([r"XDUT\.XQ1", r".*\.xqb"], 0.8, "xdut.xm.xqa"),
        (["xq1"], 2.8, "xdut.xq1"),  # a pattern must match the whole name
    ],
)
def test_exemption_changes_only_the_collector_emitter_figure(tmp_path, capsys, patterns, vce, device):
    options = [option for pattern in patterns for option in ("--exempt", pattern)]
    code, figures, captured = post(capsys, signoff_dir(tmp_path), *options)
    assert figures["vce_max_v"] == pytest.approx(vce, abs=1e-12)
    assert worst(captured, "vce_max_v") == device
    assert figures["vcb_max_v"] == pytest.approx(2.4, abs=1e-12)


@pytest.mark.parametrize(
    "figure, voltages, expected",
    [
        ("vcb_max_v", {"vcc": 4.700001}, 3.800001),
        ("vcb_max_v", {"vcc": 4.699999}, 3.799999),
        ("vce_max_v", {"vcc": 1.900001, "out": 1.2}, 1.400001),
        ("vce_max_v", {"vcc": 1.899999, "out": 1.2}, 1.399999),
        ("lv_max_v", {"en": 1.320001}, 1.320001),
        ("lv_max_v", {"en": 1.319999}, 1.319999),
    ],
)
def test_stress_figures_resolve_a_microvolt_at_the_limit(tmp_path, capsys, figure, voltages, expected):
    code, figures, _ = post(capsys, signoff_dir(tmp_path, voltages))
    assert figures[figure] == pytest.approx(expected, abs=1e-9)


@pytest.mark.parametrize("vcc, above", [("-6.00001e-01", True), ("-5.99999e-01", False)])
def test_overhead_resolves_the_limit(tmp_path, capsys, vcc, above):
    log = f"ic_core_ma = 1.000000e+01\nsupply_ma__vcc = {vcc}\nsupply_ma__ven = 4.00000e-01\n"
    code, figures, _ = post(capsys, signoff_dir(tmp_path, run_log=log))
    assert figures["overhead_pct"] == pytest.approx(10.00001 if above else 9.99999, abs=1e-9)


def test_overhead_against_hand_calculation(tmp_path, capsys):
    log = "ic_core_ma = -2.500000e+01\nsupply_ma__vcc = -1.25000e+00\nsupply_ma__vbias = 2.50000e-01\nsupply_ma__vtrim = -5.00000e-02\n"
    code, figures, _ = post(capsys, signoff_dir(tmp_path, run_log=log))
    assert figures["overhead_pct"] == pytest.approx(100 * (1.25 + 0.25 + 0.05) / 25, abs=1e-12)  # 6.2 %


def test_no_lv_device_gives_no_lv_figure(tmp_path, capsys):
    code, figures, captured = post(capsys, signoff_dir(tmp_path, cells_spice=dropping(CELLS, "sg13_lv")))
    assert code == 0
    assert "lv_max_v" not in figures
    assert "* no sg13_lv device" in captured.out.splitlines()


def test_folder_comes_from_signoff_dir(tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(signoff_dir(tmp_path)))
    assert main([]) == 0
    assert "vce_max_v = 2.8" in capsys.readouterr().out


# FAILURES

@pytest.mark.parametrize(
    "files, reason",
    [
        ({"run_sp": None}, "run.sp is missing"),
        ({"cells_spice": None}, "include cells.spice cannot be found"),
        ({"dc_op_raw": None}, "dc_op.raw is missing"),
        ({"run_log": None}, "run.log is missing"),
        ({"run_sp": "deck\n.include ../cells.spice\n"}, "lies outside"),
        ({"dc_op_raw": GARBLED}, "not an ngspice ASCII raw file"),
        ({"dc_op_raw": RAW.replace("1.600000000000000e+00", "1.6O0e+00")}, "unreadable value"),
        ({"dc_op_raw": RAW.replace("Flags: real", "Flags: complex")}, "no real operating point"),
        ({"dc_op_raw": RAW.replace("v(xdut.tail)", "v(xdut.tall)")}, "node xdut.tail has no voltage"),
        ({"cells_spice": dropping(CELLS, "npn13g2")}, "no npn13G2 device"),
        ({"run_log": without(LOG, "ic_core_ma")}, "no ic_core_ma line"),
        ({"run_log": without(LOG, "supply_ma__")}, "no supply_ma__ line"),
        ({"run_log": LOG.replace("1.200000e+01", "0.000000e+00")}, "ic_core_ma is zero"),
        ({"run_log": LOG.replace("1.200000e+01", "nan")}, "not a finite number"),
        ({"run_log": LOG.replace("3.50000e-01", "3.5.0e-01")}, "unreadable number"),
        ({"run_log": LOG + "ic_core_ma = 1.100000e+01\n"}, "more than once"),
    ],
)
def test_bad_input_fails_with_one_line(tmp_path, capsys, files, reason):
    code, figures, captured = post(capsys, signoff_dir(tmp_path, **files))
    assert code == 1
    assert captured.out == ""
    assert reason in captured.err
    assert len(captured.err.splitlines()) == 1


def test_every_npn_exempt_fails(tmp_path, capsys):
    code, _, captured = post(capsys, signoff_dir(tmp_path), "--exempt", ".*")
    assert code == 1
    assert "every npn13G2 device is exempt" in captured.err


# NGSPICE

def test_real_operating_point_matches_the_sources(tmp_path, capsys):
    for name in ("run.sp", "cells.spice"):
        shutil.copy(DC / "ngspice" / name, tmp_path / name)
    simulate(tmp_path / "run.sp", tmp_path)

    code, figures, captured = post(capsys, tmp_path)
    assert code == 0
    assert figures["vcb_max_v"] == pytest.approx(1.2 + 0.35 - 0.85, abs=1e-3)
    assert figures["vce_max_v"] == pytest.approx(1.2 + 0.35 - 0.1, abs=1e-3)
    assert figures["lv_max_v"] == pytest.approx(1.2 + 0.35, abs=1e-3)
    assert worst(captured, "vce_max_v") == "xdut.xpair.xq2"
    assert worst(captured, "lv_max_v") == "xdut.xpair.xm1"

    currents = read_raw(tmp_path / "dc_op.raw")
    assert figures["overhead_pct"] == pytest.approx(100 * abs(currents["i(vb)"] / currents["i(vc)"]), rel=1e-5)

    code, figures, captured = post(capsys, tmp_path, "--exempt", r"xdut\.xpair\.xq2")
    assert figures["vce_max_v"] == pytest.approx(1.2 - 0.1, abs=1e-3)
    assert worst(captured, "vce_max_v") == "xdut.xpair.xq1"
