import pytest

from juro.post.values import ValuesError, figures, main, read_measurements
from conftest import CASES, ROOT

CLEAN = (CASES / "values_run.txt").read_text()


def replace(text: str, start: str, line: str | None) -> str:
    lines = [row for row in text.splitlines() if not row.startswith(start)]
    return "\n".join(lines + ([line] if line else [])) + "\n"


def by_cell(text: str) -> dict:
    return {cell: value for _, cell, value in figures(read_measurements(text), ROOT)}


def test_recorded_run_gives_one_figure_per_cell():
    found = figures(read_measurements(CLEAN), ROOT)
    names = {cell: name for name, cell, _ in found}
    assert names["juro_rppd_ladder"] == "r_error_pct"
    assert names["juro_cmim_200f"] == "c_error_pct"
    assert names["juro_mirror_npn_1x4"] == "mirror_error_pct"
    assert names["juro_npn_x10"] == "npn_scale_error_pct"
    assert len(found) == 10


def test_figures_against_stated_values():
    text = replace(CLEAN, "ohm__juro_rppd_200 ", "ohm__juro_rppd_200 = 210.2667")
    text = replace(text, "farad__juro_cmim_100f ", "farad__juro_cmim_100f = 0.95e-13")
    text = replace(text, "ua__juro_npn_x4__C ", "ua__juro_npn_x4__C = 100")
    text = replace(text, "ua__npn13G2_nx1__C ", "ua__npn13G2_nx1__C = 25")
    found = by_cell(text)
    assert found["juro_rppd_200"] == pytest.approx(5.0, abs=0.01)  # stated 200.254 ohm
    assert found["juro_cmim_100f"] == pytest.approx(4.956, abs=0.01)  # stated 99.956 fF
    assert found["juro_npn_x4"] == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("b, c", [(21.0, 20.5), (20.5, 21.0)])
def test_mirror_figure_is_the_worst_output_in_either_order(b, c):
    text = replace(CLEAN, "ua__juro_mirror_hvp_1x1x1__DB", f"ua__juro_mirror_hvp_1x1x1__DB = {b}")
    text = replace(text, "ua__juro_mirror_hvp_1x1x1__DC", f"ua__juro_mirror_hvp_1x1x1__DC = {c}")
    assert by_cell(text)["juro_mirror_hvp_1x1x1"] == pytest.approx(5.0)


def test_mirror_ratio_scales_the_reference():
    text = replace(CLEAN, "ua__juro_mirror_npn_1x4__CB", "ua__juro_mirror_npn_1x4__CB = 84")
    assert by_cell(text)["juro_mirror_npn_1x4"] == pytest.approx(5.0)


@pytest.mark.parametrize(
    "start, line, reason",
    [
        ("ohm__juro_rppd_200 ", "ohm__juro_rppd_200 = 1.2.3", "unreadable number"),
        ("ohm__juro_rppd_300 ", "ohm__juro_rppd_300 = nan", "not a number"),
        ("ua__npn13G2_nx1__C", None, "reference current is missing"),
        ("ua__juro_mirror_hvp_1x1x1__DC", None, "no current for C"),
        ("ohm__juro_rppd_1k ", "ohm__juro_rppd_999 = 1000", "has no description"),
        ("ua__juro_npn_x4__C", "ohm__juro_npn_x4 = 1000", "does not fit"),
    ],
)
def test_bad_input_fails(start, line, reason):
    with pytest.raises(ValuesError, match=reason):
        figures(read_measurements(replace(CLEAN, start, line)), ROOT)


def test_empty_log_fails():
    with pytest.raises(ValuesError, match="no measurement"):
        read_measurements("Circuit: values\nNote: nothing printed\n")


def test_command_fails_on_missing_cell_and_missing_file(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(ROOT)
    log = tmp_path / "run.log"
    log.write_text(replace(CLEAN, "farad__juro_cmim_200f", None))
    assert main([str(log)]) == 1
    assert "measured no juro_cmim_200f" in capsys.readouterr().err
    assert main([str(tmp_path / "absent.log")]) == 1
    log.write_text(CLEAN)
    assert main([str(log)]) == 0
    assert "mirror_error_pct = " in capsys.readouterr().out
