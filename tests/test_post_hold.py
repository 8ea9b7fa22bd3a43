import pytest

from juro.post import trim
from juro.post.hold import (
    PEAK,
    TARGET,
    HoldError,
    drift_pct,
    error_pct,
    main,
    range_margin_steps,
    read_currents,
    read_single,
)
from juro.post.trim import CODES, read_code, read_table
from conftest import CASES, printed_figures

RECORDED = (CASES / "hold_run.txt").read_text()
TRIM = (CASES / "trim_run.txt").read_text()
TABLE = [12.0 + 0.1 * code for code in range(CODES)]


def log(currents: dict) -> str:
    return "".join(f"ic_ma__t_{str(t).replace('-', 'm')} = {value}\n" for t, value in currents.items())


def full(**changes):
    currents = {-40: 1.0, -15: 1.0, 27: 1.0, 85: 1.0, 125: 1.0}
    currents.update({int(name[1:]): value for name, value in changes.items()})
    return currents


def table_log(table) -> str:
    return "".join(f"ic_ma__code_{code} = {value}\n" for code, value in enumerate(table))


def run(table=TABLE, code="50", peak="17.4") -> str:
    text = table_log(table) + f"target_ma = 17\ntrim_code = {code}\n"
    text += log({-40: 17.3, -15: 17.1, 27: 17.0, 85: 16.8, 125: 16.6})
    return text + f"ic_peak_ma = {peak}\n"


# ERROR AND DRIFT
def test_recorded_run_matches_hand_calculation():
    # typ, 3.3 V, trimmed to code 64: 17.1278 mA at 27 degC, 17.3534 mA at 125 degC, target 17 mA
    currents = read_currents(RECORDED)
    value, where = error_pct(currents, read_single(RECORDED, TARGET, "target_ma"))
    assert where == 125
    assert value == pytest.approx(100 * (17.3534 / 17 - 1), rel=1e-9)
    drift, _ = drift_pct(currents)
    assert drift == pytest.approx(100 * (17.3534 / 17.1278 - 1), rel=1e-9)


def test_trim_search_agrees_with_the_trim_bench():
    # The trim bench of the same corner is a second simulation: the code the hold bench's search
    # chose must be the one nearest the target in its table, at the same current.
    table, _ = read_table(TRIM)
    target = read_single(RECORDED, TARGET, "target_ma")
    nearest = min(range(len(table)), key=lambda code: abs(table[code] - target))
    assert read_code(RECORDED) == nearest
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


# RANGE MARGIN
def test_range_margin_by_hand():
    margin, end = range_margin_steps(TABLE, 17.0)
    assert end == "bottom"
    assert margin == pytest.approx((17.0 - 12.0) / 0.1)


@pytest.mark.parametrize(
    "target, margin, end",
    [
        (12.049, 0.49, "bottom"),
        (12.051, 0.51, "bottom"),
        (24.651, 0.49, "top"),
        (24.649, 0.51, "top"),
    ],
)
def test_range_margin_just_either_side_of_the_row(target, margin, end):
    found, where = range_margin_steps(TABLE, target)
    assert where == end
    assert found == pytest.approx(margin)


@pytest.mark.parametrize("target, margin, end", [(17.7, 5.0, "bottom"), (17.8, 4.0, "top")])
def test_range_margin_counts_each_end_in_its_own_step(target, margin, end):
    # The bottom step is 0.2 mA and the top step 0.05 mA. Counted in mA, the top is nearer in both cases.
    inner = [16.9 + (17.95 - 16.9) * code / (CODES - 3) for code in range(CODES - 2)]
    table = [16.7] + inner + [18.0]
    found, where = range_margin_steps(table, target)
    assert where == end
    assert found == pytest.approx(margin)


@pytest.mark.parametrize("target, margin, end", [(11.5, -5.0, "bottom"), (25.0, -3.0, "top")])
def test_target_outside_the_range_gives_a_negative_margin(target, margin, end):
    found, where = range_margin_steps(TABLE, target)
    assert where == end
    assert found == pytest.approx(margin)


@pytest.mark.parametrize("copied, onto, reason", [(0, 1, "code 0 to 1"), (127, 126, "code 126 to 127")])
def test_flat_end_step_fails(copied, onto, reason):
    table = list(TABLE)
    table[onto] = table[copied]
    with pytest.raises(HoldError, match=reason):
        range_margin_steps(table, 17.0)


# BAD LOGS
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


@pytest.mark.parametrize(
    "text, reason",
    [
        ("target_ma = 17\n", "0 times"),
        ("ic_peak_ma = 17.4\nic_peak_ma = 17.4\n", "2 times"),
        ("ic_peak_ma = 17,4\n", "unreadable"),
        ("ic_peak_ma = inf\n", "not a finite number"),
        ("ic_peak_ma = -17.4\n", "not a finite number of zero or more"),
        ("ic_peak_ma = 0\n", "no positive current"),
    ],
)
def test_bad_peak_fails(text, reason):
    with pytest.raises(HoldError, match=reason):
        read_single(text, PEAK, "ic_peak_ma", positive=True)


@pytest.mark.parametrize(
    "text, reason",
    [
        (run().replace(table_log(TABLE), ""), "no current at code 0"),
        (run().replace("ic_ma__code_90 = 21.0\n", ""), "no current at code 90"),
        (run() + "ic_ma__code_12 = 13.2\n", "code 12 is printed twice"),
        (run() + "ic_ma__code_128 = 24.8\n", "code 128 is beyond"),
        (run().replace("trim_code = 50\n", ""), "trim_code 0 times"),
        (run() + "trim_code = 50\n", "trim_code 2 times"),
        (run(code="50.5"), "trim_code 50.5 is no integer"),
        (run(code="128"), "trim_code 128 is no integer from 0 to 127"),
        (run().replace("ic_peak_ma = 17.4\n", ""), "ic_peak_ma 0 times"),
        (run(peak="0"), "ic_peak_ma 0 is no positive current"),
        (run(peak="-1"), "ic_peak_ma -1 is not a finite number"),
    ],
)
def test_bad_log_fails_the_command(tmp_path, capsys, text, reason):
    path = tmp_path / "run.log"
    path.write_text(text)
    assert main([str(path)]) == 1
    err = capsys.readouterr().err
    assert err.startswith("juro.post.hold: ") and reason in err


# COMMAND
def test_command(tmp_path, capsys):
    assert main([str(tmp_path / "absent.log")]) == 1
    path = tmp_path / "run.txt"
    path.write_text(log(full()))
    assert main([str(path)]) == 1
    assert "target_ma" in capsys.readouterr().err

    path.write_text(run())
    assert main([str(path)]) == 0
    out = capsys.readouterr().out
    assert "code 50" in out
    printed = printed_figures(out)
    assert printed["ic_error_pct"] == pytest.approx(100 * 0.4 / 17)
    assert printed["drift_pct"] == pytest.approx(100 * 0.4 / 17)
    assert printed["range_margin_steps"] == pytest.approx(50)
    assert printed["ic_search_max_ma"] == pytest.approx(TABLE[64])
    assert printed["ic_peak_ma"] == 17.4


@pytest.mark.parametrize("code", ["33", "127"])
def test_search_current_agrees_with_the_trim_bench(tmp_path, capsys, code):
    table = list(TABLE)
    table[96] = 30.0
    text = run(table, code=code) + "ic_top_ma__t_m40 = 25\nic_top_ma__t_125 = 24\n"
    path = tmp_path / "run.log"
    path.write_text(text)
    assert main([str(path)]) == 0
    held = printed_figures(capsys.readouterr().out)["ic_search_max_ma"]
    assert trim.main([str(path)]) == 0
    trimmed = printed_figures(capsys.readouterr().out)["ic_search_max_ma"]
    assert held == trimmed == (TABLE[64] if code == "33" else 30.0)


def test_recorded_range_margin_matches_hand_calculation():
    # typ, 3.3 V: 8.77203 and 8.95658 mA at codes 0 and 1, 31.8797 and 32.044 mA at 126 and 127;
    # the bottom end is the nearer, (17 - 8.77203) / (8.95658 - 8.77203) = 44.58 steps
    table, _ = read_table(RECORDED)
    value, end = range_margin_steps(table, read_single(RECORDED, TARGET, "target_ma"))
    assert value == pytest.approx((17 - 8.77203) / (8.95658 - 8.77203), rel=1e-6)
    assert (32.044 - 17) / (32.044 - 31.8797) > value
