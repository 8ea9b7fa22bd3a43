import pytest

from juro.post.trim import CENTRE, CODES, TrimError, figures, main, read_table


def log(currents, tops=None) -> str:
    lines = [f"ic_ma__code_{code} = {value}" for code, value in enumerate(currents)]
    lines += [f"ic_top_ma__t_{str(t).replace('-', 'm')} = {value}" for t, value in (tops or {}).items()]
    return "\n".join(lines) + "\n"


def ramp(low=10.0, step=0.2):
    return [low + step * code for code in range(CODES)]


def test_ramp_by_hand():
    currents = ramp()
    found = figures(*read_table(log(currents, {-40: 23.0, 125: 22.0})))
    centre = 10.0 + 0.2 * CENTRE
    assert found["range_down_pct"] == pytest.approx(100 * (1 - 10.0 / centre))
    assert found["range_up_pct"] == pytest.approx(100 * (currents[-1] / centre - 1))
    assert found["step_max_pct"] == pytest.approx(100 * 0.2 / 10.0)
    assert found["step_max_code"] == 0
    assert found["monotonic"] == 1
    assert found["ic_max_ma"] == 23.0


@pytest.mark.parametrize("down, up", [(19.9, 20.1), (20.1, 19.9)])
def test_range_just_either_side_of_the_rows(down, up):
    currents = [16.0] * CODES
    currents[0] = 16.0 * (1 - down / 100)
    currents[-1] = 16.0 * (1 + up / 100)
    for code in range(1, CODES - 1):
        currents[code] = currents[0] + (currents[-1] - currents[0]) * code / (CODES - 1)
    currents[CENTRE] = 16.0
    found = figures(*read_table(log(currents)))
    assert found["range_down_pct"] == pytest.approx(down)
    assert found["range_up_pct"] == pytest.approx(up)


@pytest.mark.parametrize("where", [3, 60])
def test_largest_step_found_at_either_end(where):
    currents = ramp(step=0.1)
    for code in range(where + 1, CODES):
        currents[code] += 0.31  # one step of 3.1 % on about 10 mA
    found = figures(*read_table(log(currents)))
    assert found["step_max_code"] == where
    assert found["step_max_pct"] == pytest.approx(100 * 0.41 / currents[where])


def test_step_just_under_three_percent():
    currents = [10.0 * 1.0299**code for code in range(CODES)]
    assert figures(*read_table(log(currents)))["step_max_pct"] == pytest.approx(2.99)


@pytest.mark.parametrize("where", [0, 31, 62])
def test_one_falling_step_is_not_monotonic(where):
    currents = ramp()
    currents[where + 1] = currents[where] - 0.01
    found = figures(*read_table(log(currents)))
    assert found["monotonic"] == 0
    assert found["step_max_pct"] >= 100 * 0.01 / currents[where]


def test_flat_step_is_not_monotonic():
    currents = ramp()
    currents[40] = currents[39]
    assert figures(*read_table(log(currents)))["monotonic"] == 0


def test_largest_current_from_codes_or_temperatures():
    currents = ramp()
    assert figures(*read_table(log(currents, {-40: 20.0})))["ic_max_ma"] == currents[-1]
    assert figures(*read_table(log(currents, {-40: 30.0, 125: 29.0})))["ic_max_ma"] == 30.0
    assert figures(*read_table(log(currents, {-40: 29.0, 125: 30.0})))["ic_max_ma"] == 30.0


@pytest.mark.parametrize(
    "text, reason",
    [
        (log(ramp()[:63]), "no current at code 63"),
        ("Error: the run stopped\n", "no current at code 0, 1, 2, 3, 4 ..."),
        (log(ramp()) + "ic_ma__code_5 = 11\n", "printed twice"),
        (log(ramp()) + "ic_ma__code_64 = 11\n", "beyond"),
        (log(ramp()).replace("ic_ma__code_7 = 11.4", "ic_ma__code_7 = 11,4"), "unreadable"),
        (log(ramp()).replace("ic_ma__code_9 = 11.8", "ic_ma__code_9 = nan"), "no positive current"),
        (log(ramp()).replace("ic_ma__code_2 = 10.4", "ic_ma__code_2 = -10.4"), "no positive current"),
        (log(ramp(), {-40: 1}) + "ic_top_ma__t_m40 = 2\n", "printed twice"),
    ],
)
def test_bad_table_fails(text, reason):
    with pytest.raises(TrimError, match=reason):
        read_table(text)


def test_command(tmp_path, capsys):
    assert main([str(tmp_path / "absent.log")]) == 1
    path = tmp_path / "run.log"
    path.write_text(log(ramp()))
    assert main([str(path)]) == 0
    out = capsys.readouterr().out
    assert "monotonic = 1" in out and "step_max_pct = 2" in out


def test_first_step_of_the_recorded_run_matches_hand_calculation():
    # typ, 3.3 V. Code 0 leaves the base leg (3 parallel rppd of 0.5 x 30.22 um); code 1 adds the
    # LSB leg (8 series rppd of 0.5 x 27.67 um), so the DAC's conductance rises by g / G0. The
    # degenerated output device passes that on to I_DAC by 1 / (1 + VT / V_DAC), with about
    # 0.25 V across the DAC, and the loop turns I_REF into I_C with its exponent, 0.66 near 11 mA
    # at typ (span run).
    from juro.primitives.rppd_array import segment_ohm
    from conftest import CASES

    base = 3 / segment_ohm(0.5, 30.22)
    lsb = 1 / (8 * segment_ohm(0.5, 27.67))
    passed_on = 1 / (1 + 0.02585 / 0.25)
    hand = 100 * ((1 + lsb / base) ** (passed_on * 0.66) - 1)
    currents, _ = read_table((CASES / "trim_run.txt").read_text())
    found = 100 * (currents[1] / currents[0] - 1)
    assert found == pytest.approx(hand, rel=0.1)
