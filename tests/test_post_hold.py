import pytest

from juro.post.hold import CODE, TARGET, HoldError, drift_pct, error_pct, main, read_currents, read_single
from juro.post.trim import read_table
from conftest import CASES

RECORDED = (CASES / "hold_run.txt").read_text()
TRIM = (CASES / "trim_run.txt").read_text()


def log(currents: dict) -> str:
    return "".join(f"ic_ma__t_{str(t).replace('-', 'm')} = {value}\n" for t, value in currents.items())


def full(**changes):
    currents = {-40: 1.0, -15: 1.0, 27: 1.0, 85: 1.0, 125: 1.0}
    currents.update({int(name[1:]): value for name, value in changes.items()})
    return currents


def test_recorded_run_matches_hand_calculation():
    # typ, 3.3 V, trimmed to code 24: 17.0998 mA at 27 degC, 17.2767 mA at 125 degC, target 17 mA
    currents = read_currents(RECORDED)
    value, where = error_pct(currents, read_single(RECORDED, TARGET, "target_ma"))
    assert where == 125
    assert value == pytest.approx(100 * (17.2767 / 17 - 1), rel=1e-9)
    drift, _ = drift_pct(currents)
    assert drift == pytest.approx(100 * (17.2767 / 17.0998 - 1), rel=1e-9)


def test_trim_search_agrees_with_the_trim_bench():
    # The trim bench of the same corner is a second simulation: the code the hold bench's search
    # chose must be the one nearest the target in its table, at the same current.
    table, _ = read_table(TRIM)
    target = read_single(RECORDED, TARGET, "target_ma")
    nearest = min(range(len(table)), key=lambda code: abs(table[code] - target))
    assert read_single(RECORDED, CODE, "trim_code") == nearest
    assert read_currents(RECORDED)[27] == pytest.approx(table[nearest], rel=1e-3)


@pytest.mark.parametrize(
    "currents, worst, value",
    [
        ({-40: 10.6, -15: 10.2, 27: 10.0, 85: 9.8, 125: 9.7}, -40, 6.0),
        ({-40: 10.3, -15: 10.2, 27: 10.0, 85: 9.8, 125: 9.4}, 125, 6.0),
        ({-40: 10.0, -15: 10.0, 27: 10.0, 85: 10.0, 125: 10.501}, 125, 5.01),
        ({-40: 10.0, -15: 10.0, 27: 10.0, 85: 10.0, 125: 9.501}, 125, 4.99),
    ],
)
def test_worst_temperature_in_either_order(currents, worst, value):
    found, where = error_pct(read_currents(log(currents)), 10.0)
    assert where == worst
    assert found == pytest.approx(value)


def test_error_counts_from_the_target_not_from_27_degrees():
    currents = read_currents(log({-40: 10.5, -15: 10.5, 27: 10.5, 85: 10.5, 125: 10.5}))
    assert error_pct(currents, 10.0)[0] == pytest.approx(5.0)
    assert drift_pct(currents)[0] == pytest.approx(0.0)


@pytest.mark.parametrize(
    "text, reason",
    [
        (log({-40: 1, -15: 1, 27: 1, 85: 1}), "no current at 125"),
        (log(full(t125="1.2.3")), "unreadable"),
        (log(full(t27=0)), "no positive current"),
        (log(full()) + "ic_ma__t_85 = 1\n", "printed twice"),
        ("Note: the run stopped\n", "no current at -40"),
    ],
)
def test_bad_currents_fail(text, reason):
    with pytest.raises(HoldError, match=reason):
        read_currents(text)


@pytest.mark.parametrize(
    "text, reason",
    [
        ("", "0 times"),
        ("target_ma = 17\ntarget_ma = 17\n", "2 times"),
        ("target_ma = seventeen\n", "unreadable"),
        ("target_ma = nan\n", "not a finite number"),
    ],
)
def test_bad_target_fails(text, reason):
    with pytest.raises(HoldError, match=reason):
        read_single(text, TARGET, "target_ma")


def test_zero_target_fails():
    with pytest.raises(HoldError, match="no positive current"):
        error_pct(read_currents(log(full())), 0.0)


def test_command(tmp_path, capsys):
    assert main([str(tmp_path / "absent.log")]) == 1
    path = tmp_path / "run.txt"
    path.write_text(log(full()))
    assert main([str(path)]) == 1
    assert "target_ma" in capsys.readouterr().err
    path.write_text(RECORDED)
    assert main([str(path)]) == 0
    out = capsys.readouterr().out
    assert "ic_error_pct = 1.62" in out and "code 24" in out
