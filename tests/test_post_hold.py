import pytest

from juro.post.hold import HoldError, drift_pct, main, read_currents
from conftest import CASES

RECORDED = (CASES / "hold_run.txt").read_text()


def log(currents: dict) -> str:
    return "".join(f"ic_ma__t_{str(t).replace('-', 'm')} = {value}\n" for t, value in currents.items())


def full(**changes):
    currents = {-40: 1.0, -15: 1.0, 27: 1.0, 85: 1.0, 125: 1.0}
    currents.update({int(name[1:]): value for name, value in changes.items()})
    return currents


def test_recorded_run_matches_hand_calculation():
    # printed at 27 degC: 14.5936 mA, at 125 degC: 14.8434 mA
    value, where = drift_pct(read_currents(RECORDED))
    assert where == 125
    assert value == pytest.approx(100 * (14.8434 / 14.5936 - 1), rel=1e-9)


@pytest.mark.parametrize(
    "currents, worst, value",
    [
        ({-40: 10.6, -15: 10.2, 27: 10.0, 85: 9.8, 125: 9.7}, -40, 6.0),
        ({-40: 10.3, -15: 10.2, 27: 10.0, 85: 9.8, 125: 9.4}, 125, 6.0),
        ({-40: 10.0, -15: 10.0, 27: 10.0, 85: 10.0, 125: 10.501}, 125, 5.01),
    ],
)
def test_worst_temperature_in_either_order(currents, worst, value):
    found, where = drift_pct(read_currents(log(currents)))
    assert where == worst
    assert found == pytest.approx(value)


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
def test_bad_input_fails(text, reason):
    with pytest.raises(HoldError, match=reason):
        read_currents(text)


def test_command_fails_on_missing_file(tmp_path, capsys):
    assert main([str(tmp_path / "absent.log")]) == 1
    path = tmp_path / "run.txt"
    path.write_text(RECORDED)
    assert main([str(path)]) == 0
    assert "drift_pct = 1.71" in capsys.readouterr().out
