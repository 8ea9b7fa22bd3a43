import re

import pytest

from juro.post.trim import (
    CENTRE,
    CODES,
    TrimError,
    figures,
    main,
    read_code,
    read_table,
    search_max,
    search_trials,
)
from conftest import printed_figures

TOPS = {-40: 1.0, 125: 1.0}


def log(currents, tops=TOPS, code=0) -> str:
    lines = [f"ic_ma__code_{code} = {value}" for code, value in enumerate(currents)]
    lines += [f"ic_top_ma__t_{str(t).replace('-', 'm')} = {value}" for t, value in tops.items()]
    lines += ["target_ma = 17", f"trim_code = {code}"]
    return "\n".join(lines) + "\n"


def judged(currents, tops=TOPS, code=0) -> dict:
    text = log(currents, tops, code)
    return figures(*read_table(text), read_code(text))


def ramp(low=10.0, step=0.2):
    return [low + step * code for code in range(CODES)]


# DAC CURVE
def test_ramp_by_hand():
    currents = ramp()
    found = judged(currents, {-40: 36.0, 125: 35.0})
    centre = 10.0 + 0.2 * CENTRE
    assert found["range_down_pct"] == pytest.approx(100 * (1 - 10.0 / centre))
    assert found["range_up_pct"] == pytest.approx(100 * (currents[-1] / centre - 1))
    assert found["step_max_pct"] == pytest.approx(100 * 0.2 / 10.0)
    assert found["step_max_code"] == 0
    assert found["monotonic"] == 1
    assert found["ic_max_ma"] == 36.0
    assert found["ic_ceiling_ma"] == currents[127]


@pytest.mark.parametrize("down, up", [(19.9, 20.1), (20.1, 19.9)])
def test_range_just_either_side_of_the_rows(down, up):
    currents = [16.0] * CODES
    currents[0] = 16.0 * (1 - down / 100)
    currents[-1] = 16.0 * (1 + up / 100)
    for code in range(1, CODES - 1):
        currents[code] = currents[0] + (currents[-1] - currents[0]) * code / (CODES - 1)
    currents[CENTRE] = 16.0
    found = judged(currents)
    assert found["range_down_pct"] == pytest.approx(down)
    assert found["range_up_pct"] == pytest.approx(up)


@pytest.mark.parametrize("where", [3, 124])
def test_largest_step_found_at_either_end(where):
    currents = ramp(step=0.1)
    for code in range(where + 1, CODES):
        currents[code] += 0.31
    found = judged(currents)
    assert found["step_max_code"] == where
    assert found["step_max_pct"] == pytest.approx(100 * 0.41 / currents[where])


def test_step_just_under_three_percent():
    currents = [10.0 * 1.0299**code for code in range(CODES)]
    assert judged(currents)["step_max_pct"] == pytest.approx(2.99)


@pytest.mark.parametrize("where", [0, 63, 126])
def test_one_falling_step_is_not_monotonic(where):
    currents = ramp()
    currents[where + 1] = currents[where] - 0.01
    found = judged(currents)
    assert found["monotonic"] == 0
    assert found["step_max_pct"] >= 100 * 0.01 / currents[where]


def test_flat_step_is_not_monotonic():
    currents = ramp()
    currents[80] = currents[79]
    assert judged(currents)["monotonic"] == 0


# LARGEST CURRENTS
def test_largest_current_from_codes_or_temperatures():
    currents = ramp()
    assert judged(currents, {-40: 20.0, 125: 21.0})["ic_max_ma"] == currents[-1]
    assert judged(currents, {-40: 40.0, 125: 39.0})["ic_max_ma"] == 40.0
    assert judged(currents, {-40: 39.0, 125: 40.0})["ic_max_ma"] == 40.0


@pytest.mark.parametrize("top", [22.49, 22.51])
def test_ceiling_just_either_side_of_the_row(top):
    currents = [15.0 + (top - 15.0) * code / (CODES - 1) for code in range(CODES)]
    currents[-1] = top
    found = judged(currents, {-40: 30.0, 125: 12.0})
    assert found["ic_ceiling_ma"] == top
    assert found["ic_max_ma"] == 30.0


def test_missing_top_code_temperature_fails():
    with pytest.raises(TrimError, match="top code at 125 degC"):
        judged(ramp(), {-40: 1.0})
    with pytest.raises(TrimError, match="top code at -40, 125 degC"):
        judged(ramp(), {})


# SEARCH
@pytest.mark.parametrize(
    "code, trials",
    [
        (0, [64, 32, 16, 8, 4, 2, 1]),
        (33, [64, 32, 48, 40, 36, 34, 33]),
        (63, [64, 32, 48, 56, 60, 62, 63]),
        (64, [64, 96, 80, 72, 68, 66, 65]),
        (127, [64, 96, 112, 120, 124, 126, 127]),
    ],
)
def test_search_trials_by_hand(code, trials):
    assert search_trials(code) == trials


@pytest.mark.parametrize("code", [-1, 128])
def test_search_to_a_code_beyond_the_dac_fails(code):
    with pytest.raises(TrimError, match="beyond"):
        search_trials(code)


@pytest.mark.parametrize("peak", [34.99, 35.01])
def test_search_current_just_either_side_of_icmax(peak):
    currents = ramp(low=10.0, step=0.1)
    currents[127] = peak
    found = judged(currents, code=127)
    assert found["ic_search_max_ma"] == peak
    assert found["search_max_code"] == 127


@pytest.mark.parametrize("first, later, where", [(30.0, 29.0, 64), (29.0, 30.0, 48)])
def test_largest_search_current_at_first_or_later_trial(first, later, where):
    currents = [17.0] * CODES
    currents[64] = first
    currents[48] = later
    assert search_max(currents, 33) == (30.0, where)


def test_codes_the_search_never_tries_do_not_count():
    currents = [17.0] * CODES
    currents[100] = 50.0
    currents[33] = 18.0
    assert search_max(currents, 33) == (18.0, 33)


# BAD LOGS
@pytest.mark.parametrize(
    "text, reason",
    [
        (log(ramp()[:127]), "no current at code 127"),
        ("Error: the run stopped\n", "no current at code 0, 1, 2, 3, 4 ..."),
        (log(ramp()) + "ic_ma__code_5 = 11\n", "printed twice"),
        (log(ramp()) + "ic_ma__code_128 = 11\n", "beyond"),
        (log(ramp()).replace("ic_ma__code_7 = 11.4", "ic_ma__code_7 = 11,4"), "unreadable"),
        (log(ramp()).replace("ic_ma__code_9 = 11.8", "ic_ma__code_9 = nan"), "no positive current"),
        (log(ramp()).replace("ic_ma__code_2 = 10.4", "ic_ma__code_2 = -10.4"), "no positive current"),
        (log(ramp()) + "ic_top_ma__t_m40 = 2\n", "printed twice"),
    ],
)
def test_bad_table_fails(text, reason):
    with pytest.raises(TrimError, match=reason):
        read_table(text)


@pytest.mark.parametrize(
    "text, code",
    [("trim_code = 0\n", 0), ("trim_code = 127\n", 127), ("trim_code = 33.0\n", 33)],
)
def test_code_read(text, code):
    assert read_code(text) == code


@pytest.mark.parametrize(
    "text, reason",
    [
        ("target_ma = 17\n", "0 times"),
        ("trim_code = 24\ntrim_code = 24\n", "2 times"),
        ("trim_code = twenty\n", "unreadable"),
        ("trim_code = 24.5\n", "no integer"),
        ("trim_code = nan\n", "no integer"),
        ("trim_code = 128\n", "no integer from 0 to 127"),
        ("trim_code = -1\n", "no integer from 0 to 127"),
    ],
)
def test_bad_code_fails(text, reason):
    with pytest.raises(TrimError, match=reason):
        read_code(text)


# COMMAND
def test_command(tmp_path, capsys):
    assert main([str(tmp_path / "absent.log")]) == 1
    path = tmp_path / "run.log"
    path.write_text(log(ramp()).replace("trim_code = 0\n", ""))
    assert main([str(path)]) == 1
    assert "trim_code" in capsys.readouterr().err

    path.write_text(log(ramp(), code=33))
    assert main([str(path)]) == 0
    out = capsys.readouterr().out
    assert "* search to code 33 tries 64, 32, 48, 40, 36, 34, 33, largest current at code 64" in out
    printed = printed_figures(out)
    assert printed["monotonic"] == 1 and printed["step_max_pct"] == 2
    assert printed["ic_ceiling_ma"] == pytest.approx(10.0 + 0.2 * 127)
    assert printed["ic_search_max_ma"] == pytest.approx(10.0 + 0.2 * 64)


# RECORDED RUN
def test_first_step_of_the_recorded_run_matches_hand_calculation():
    # typ, 3.3 V. Code 0 leaves the base leg (4 parallel rppd of 0.5 x 42.86 um) in the lower range;
    # code 1 adds the LSB leg (8 series rppd of 0.5 x 37.5 um), so the DAC's conductance rises by
    # g / G0. The degenerated output devices pass that on to I_DAC by 1 / (1 + VT / V_DAC), with
    # 0.191 V across the legs at code 0 (schematic run of the same commit), and the loop turns
    # I_REF into I_C with its exponent, 0.66 near 9 mA at typ (span run).
    from juro.primitives.rppd_array import segment_ohm
    from conftest import CASES

    base = 4 / segment_ohm(0.5, 42.86)
    lsb = 1 / (8 * segment_ohm(0.5, 37.5))
    passed_on = 1 / (1 + 0.02585 / 0.191)
    hand = 100 * ((1 + lsb / base) ** (passed_on * 0.66) - 1)
    currents, _ = read_table((CASES / "trim_run.txt").read_text())
    found = 100 * (currents[1] / currents[0] - 1)
    assert found == pytest.approx(hand, rel=0.1)


def test_search_trials_match_a_successive_approximation_run(tmp_path):
    # Second simulation: a deck that runs the search itself, one operating point per trial on the
    # schematic at typ and 3.3 V, must try the codes that search_trials gives for its final code, at
    # the currents that the trim bench's sweep gives on the same netlist.
    from juro.cli import build
    from juro.spice import run
    from conftest import CASES, ROOT

    build(ROOT / "placements" / "juro_bias.toml", ROOT / "build")
    printed = run(CASES / "sar_search.sp", tmp_path / "sar")
    trials = {int(code): float(value) for code, value in re.findall(r"^trial_ma__code_(\d+) = (\S+)$", printed, re.M)}
    final = int(re.search(r"^sar_code = (\d+)$", printed, re.M).group(1))
    bench = run(ROOT / "benches" / "bias" / "trim.sp", tmp_path / "trim")
    currents, _ = read_table(bench)

    assert list(trials) == search_trials(final)
    assert currents[final] <= 17 < currents[final + 1]
    for code, value in trials.items():
        assert value == pytest.approx(currents[code], rel=1e-3)
    assert max(trials.values()) == pytest.approx(search_max(currents, final)[0], rel=1e-3)
