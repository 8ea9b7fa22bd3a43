import numpy as np
import pytest
import skrf

from juro.rf import RfError, check_grid, figures, gmax, isolation_db, main, mu, read_sp, rollet_k

GRID = np.linspace(1e9, 300e9, 300)


def stage(frequency: np.ndarray) -> np.ndarray:
    """S of a hybrid-pi transistor with feedback capacitance: K below 1 at low frequency, above 1 higher up."""
    omega = 2 * np.pi * frequency
    gpi, cpi, cmu, gm, go = 1 / 400, 60e-15, 8e-15, 0.4, 1 / 800
    y = np.empty((frequency.size, 2, 2), dtype=complex)
    y[:, 0, 0] = gpi + 1j * omega * (cpi + cmu)
    y[:, 0, 1] = -1j * omega * cmu
    y[:, 1, 0] = gm - 1j * omega * cmu
    y[:, 1, 1] = go + 1j * omega * cmu + 1 / (20 + 1j * omega * 150e-12)
    return skrf.network.y2s(y, z0=50)


def constant(s11=0, s12=0, s21=0, s22=0, points=GRID) -> np.ndarray:
    s = np.zeros((points.size, 2, 2), dtype=complex)
    s[:, 0, 0], s[:, 0, 1], s[:, 1, 0], s[:, 1, 1] = s11, s12, s21, s22
    return s


def raw(frequency: np.ndarray, s: np.ndarray) -> str:
    names = ["frequency", "s_1_1", "s_1_2", "s_2_1", "s_2_2"]
    lines = ["Title: test", "Date: today", "Plotname: SP Analysis", "Flags: complex",
             f"No. Variables: {len(names)}", f"No. Points: {frequency.size}", "Variables:"]
    lines += [f"\t{index}\t{name}\tnotype" for index, name in enumerate(names)]
    lines.append("Values:")
    for point, f in enumerate(frequency):
        values = [f] + [s[point, row, column] for row, column in ((0, 0), (0, 1), (1, 0), (1, 1))]
        lines.append(f" {point}\t" + "\n\t".join(f"{complex(v).real:.16e},{complex(v).imag:.16e}" for v in values))
        lines.append("")
    return "\n".join(lines) + "\n"


# AGAINST SCIKIT-RF

def test_same_as_scikit_rf():
    s = stage(GRID)
    network = skrf.Network(frequency=skrf.Frequency.from_f(GRID, unit="hz"), s=s)
    k = rollet_k(s)
    assert k.min() < 1 < k.max()
    np.testing.assert_allclose(k, network.stability, rtol=1e-12)
    np.testing.assert_allclose(gmax(s), network.max_gain, rtol=1e-9)

    # mu > 1 exactly where K > 1 and |delta| < 1
    delta = abs(np.linalg.det(s))
    assert np.array_equal(mu(s) > 1, (network.stability > 1) & (delta < 1))


# HAND CALCULATIONS

def test_matched_attenuator():
    loss = 10 ** (-6 / 20)
    s = constant(s12=loss, s21=loss)
    np.testing.assert_allclose(rollet_k(s), (1 + loss**4) / (2 * loss**2))
    np.testing.assert_allclose(mu(s), 1 / loss**2)
    np.testing.assert_allclose(10 * np.log10(gmax(s)), -6)
    np.testing.assert_allclose(isolation_db(s), 6)


def test_unilateral_amplifier():
    s11, s21, s22 = 0.3 - 0.2j, 4 + 1j, 0.5 + 0.4j
    s = constant(s11=s11, s21=s21, s22=s22)
    assert np.all(np.isinf(rollet_k(s)))
    np.testing.assert_allclose(mu(s), 1 / abs(s22))
    np.testing.assert_allclose(gmax(s), abs(s21) ** 2 / ((1 - abs(s11) ** 2) * (1 - abs(s22) ** 2)))
    assert np.all(np.isinf(isolation_db(s)))


@pytest.mark.parametrize("order", [1, -1])
def test_worst_point_at_either_end(order):
    loss = np.linspace(0.5, 0.9, GRID.size)[::order]
    s = constant(s12=loss, s21=loss)
    found = figures(GRID, s)
    worst = 300 if order == 1 else 1
    assert found["k_min_ghz"] == worst and found["mu_min_ghz"] == worst
    assert found["k_min"] == pytest.approx((1 + 0.9**4) / (2 * 0.9**2))
    assert found["mu_min"] == pytest.approx(1 / 0.9**2)


def test_gain_and_isolation_at_160_ghz():
    s = stage(GRID)
    found = figures(GRID, s)
    assert found["gmax_160_db"] == pytest.approx(10 * np.log10(gmax(s)[159]))
    assert found["isolation_160_db"] == pytest.approx(-20 * np.log10(abs(s[159, 0, 1])))


# GRID AND VALUES

@pytest.mark.parametrize(
    "frequency, reason",
    [
        (np.logspace(9, np.log10(300e9), 300), "160 GHz"),
        (np.linspace(1e9, 299e9, 299), "300 GHz"),
        (np.linspace(2e9, 300e9, 150), "1 GHz"),
    ],
)
def test_grid_must_hold_its_points(frequency, reason):
    with pytest.raises(RfError, match=reason):
        check_grid(frequency)


def test_nan_fails():
    s = constant(s12=0.5, s21=0.5)
    s[40, 1, 0] = np.nan
    with pytest.raises(RfError, match="not a finite number"):
        figures(GRID, s)


# RAW FILES

def test_raw_file_round_trip(tmp_path):
    s = stage(GRID)
    path = tmp_path / "sp.raw"
    path.write_text(raw(GRID, s))
    frequency, read = read_sp(path)
    np.testing.assert_array_equal(frequency, GRID)
    np.testing.assert_allclose(read, s, rtol=1e-15)
    assert main([str(path)]) == 0


def test_missing_raw_file_fails(tmp_path, capsys):
    with pytest.raises(RfError, match="cannot be read"):
        read_sp(tmp_path / "absent.raw")
    assert main([str(tmp_path / "absent.raw")]) == 1
    assert "cannot be read" in capsys.readouterr().err


@pytest.mark.parametrize(
    "change, reason",
    [
        (lambda text: text[: len(text) * 2 // 3], "values where"),
        (lambda text: text.replace("e+09,", "e+09;", 1), "not a complex pair"),
        (lambda text: text.replace("Values:\n", ""), "without its Values"),
        (lambda text: text.replace("s_2_1", "v(out)"), "no s_2_1"),
        (lambda text: text.replace("Plotname: SP Analysis", "Plotname: AC Analysis"), "0 SP Analysis plots"),
        (lambda text: text.replace(" 7\t", " 8\t", 1), "point 7"),
        (lambda text: text.replace("1.6000000000000000e+11,", "nan,", 1), "not a finite number"),
        (lambda text: text.replace("1.6000000000000000e+11,", "1.6000000000000000e11x,", 1), "unreadable value"),
    ],
)
def test_garbled_raw_file_fails(tmp_path, change, reason):
    path = tmp_path / "sp.raw"
    path.write_text(change(raw(GRID, stage(GRID))))
    with pytest.raises(RfError, match=reason):
        read_sp(path)
