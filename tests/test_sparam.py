import shutil
import subprocess

import numpy as np
import pytest

from signals import CASES, from_db, touchstone_text, unilateral
from termdualband import MeasureError
from termdualband.sparam import figures, input_resistance, measure, mu, read

GRID = np.linspace(0.1e9, 12e9, 1191)  # 10 MHz, as the bench sweeps


def twoport(f):
    """S-parameters of twoport.cir by nodal analysis (nodes in, g, out; g eliminated)."""
    jw = 2j * np.pi * f
    r1, c1, cf, gm, r2, l2, c2 = 20, 0.3e-12, 20e-15, 40e-3, 300, 2e-9, 1e-12
    y = np.zeros((len(f), 3, 3), complex)
    y[:, 0, 0], y[:, 0, 1], y[:, 1, 0] = 1 / r1, -1 / r1, -1 / r1
    y[:, 1, 1] = 1 / r1 + jw * (c1 + cf)
    y[:, 1, 2] = -jw * cf
    y[:, 2, 1] = -jw * cf + gm
    y[:, 2, 2] = 1 / r2 + 1 / (jw * l2) + jw * (c2 + cf)
    a, b = [0, 2], [1]
    yp = y[:, a][:, :, a] - y[:, a][:, :, b] @ y[:, b][:, :, a] / y[:, 1, 1][:, None, None]
    one = np.eye(2)
    return np.linalg.solve(one + 50 * yp, one - 50 * yp)


def test_ngspice_file_matches_nodal_analysis():
    f, s = read(CASES / "twoport.s2p")
    assert len(f) == 25 and f[0] == 0.1e9 and f[-1] == pytest.approx(12e9)
    assert np.allclose(s, twoport(f), atol=2e-5)  # S21 and S12 differ here: port order counts
    assert abs(s[5, 1, 0]) > 10 * abs(s[5, 0, 1])


def test_coarse_sweep_has_too_few_band_points():
    with pytest.raises(MeasureError, match="frequency points"):
        figures(CASES / "twoport.s2p")


def test_full_ngspice_sweep_gives_the_figures_of_nodal_analysis(tmp_path):
    shutil.copy(CASES / "twoport.cir", tmp_path)
    subprocess.run(["ngspice", "-b", "twoport.cir"], cwd=tmp_path, check=True, capture_output=True)
    got = figures(tmp_path / "lna.s2p")
    want = measure(GRID, twoport(GRID))
    assert got.keys() == want.keys()
    # Below 0.2 GHz |S11| is 0.99998 and Re(Zin) is flat near 4.4 ohm, so the file's 7 digits
    # move its lowest value by 0.1% and its frequency from point to point.
    assert got["rezin_min_ohm"] == pytest.approx(want["rezin_min_ohm"], rel=2e-3)
    assert got["rezin_min_ghz"] < 0.2 and want["rezin_min_ghz"] < 0.2
    for name in got.keys() - {"rezin_min_ohm", "rezin_min_ghz"}:
        assert got[name] == pytest.approx(want[name], abs=1e-3), name


def flat_network(s21_db=15.0, s11_db=-12.0, s22=0.3, f=GRID):
    n = len(f)
    return unilateral(f, from_db(np.full(n, s11_db)), from_db(np.full(n, s21_db)),
                      np.full(n, s22, complex))


def set_db(s, f, at_ghz, db, port=(1, 0)):
    s[np.isclose(f, at_ghz * 1e9), port[0], port[1]] = from_db(db)


@pytest.mark.parametrize("low, high, worst", [((2.40, 9.0), (5.30, 11.0), 9.0),
                                              ((2.44, 11.0), (5.35, 9.5), 9.5)])
def test_s21_min_picks_the_lower_band_either_way(low, high, worst):
    s = flat_network()
    set_db(s, GRID, *low)
    set_db(s, GRID, *high)
    set_db(s, GRID, 2.39, 0.0)  # outside both bands: never the worst
    set_db(s, GRID, 5.36, 0.0)
    assert measure(GRID, s)["s21_min_db"] == pytest.approx(worst, abs=1e-9)


@pytest.mark.parametrize("low, high, worst", [((2.48, -5.0), (5.15, -8.0), -5.0),
                                              ((2.41, -8.0), (5.15, -6.0), -6.0)])
def test_s11_max_picks_the_higher_band_either_way(low, high, worst):
    s = flat_network()
    set_db(s, GRID, *low, port=(0, 0))
    set_db(s, GRID, *high, port=(0, 0))
    set_db(s, GRID, 3.7, 0.0, port=(0, 0))
    assert measure(GRID, s)["s11_max_db"] == pytest.approx(worst, abs=1e-9)


@pytest.mark.parametrize("bump_ghz", [7.0, 1.0])
def test_mu_min_of_a_unilateral_network_is_one_over_s22(bump_ghz):
    # with S12 = 0, mu = 1 / |S22|; |S22| peaks at 0.8 in the sweep and 0.95 beyond 12 GHz
    f = np.linspace(0.1e9, 13e9, 1291)
    s22 = 0.5 + 0.3 * np.exp(-(((f - bump_ghz * 1e9) / 0.3e9) ** 2)) \
        + 0.45 * np.exp(-(((f - 12.5e9) / 0.1e9) ** 2))
    got = measure(f, flat_network(f=f, s22=s22))
    assert got["mu_min"] == pytest.approx(1 / 0.8, rel=1e-6)
    assert got["mu_min_ghz"] == pytest.approx(bump_ghz, abs=1e-6)


def test_mu_of_a_bilateral_network():
    s = np.array([[[0.5, 0.1j], [2.0, 0.4]]])
    d = 0.5 * 0.4 - 0.1j * 2.0
    assert mu(s)[0] == pytest.approx((1 - 0.25) / (abs(0.4 - d * 0.5) + 0.2))


def test_rejection_and_point_figures_follow_a_sloped_response():
    s = unilateral(GRID, from_db(-10 - GRID / 1e9), from_db(30 - 5 * GRID / 1e9),
                   from_db(-20 + GRID / 1e9))
    got = measure(GRID, s)
    assert got["rejection_3g7_db"] == pytest.approx(5 * (3.7 - 2.44), abs=1e-9)
    for tag, ghz in [("2g40", 2.40), ("2g44", 2.44), ("2g48", 2.48),
                     ("5g15", 5.15), ("5g25", 5.25), ("5g35", 5.35)]:
        assert got[f"s21_{tag}_db"] == pytest.approx(30 - 5 * ghz, abs=1e-9)
    assert got["s11_2g44_db"] == pytest.approx(-12.44, abs=1e-9)
    assert got["s11_5g25_db"] == pytest.approx(-15.25, abs=1e-9)
    assert got["s22_2g44_db"] == pytest.approx(-17.56, abs=1e-9)
    assert got["s22_5g25_db"] == pytest.approx(-14.75, abs=1e-9)
    assert got["s21_min_db"] == pytest.approx(30 - 5 * 5.35, abs=1e-9)


def test_file_round_trip(write):
    s = flat_network()
    set_db(s, GRID, 5.2, 7.5)
    got = figures(write("lna.s2p", touchstone_text(GRID, s)))
    assert got["s21_min_db"] == pytest.approx(7.5, abs=1e-4)
    assert got["s11_max_db"] == pytest.approx(-12.0, abs=1e-4)


def test_band_with_two_points_fails():
    f = np.arange(0.1e9, 12.01e9, 50e6)  # 2.40 and 2.45 GHz only in the lower band
    with pytest.raises(MeasureError, match="2 frequency points in 2.4-2.48 GHz"):
        measure(f, flat_network(f=f))


def test_sweep_short_of_12_ghz_fails():
    f = GRID[GRID <= 11e9]
    with pytest.raises(MeasureError, match="does not cover"):
        measure(f, flat_network(f=f))


def test_bad_files_fail(tmp_path, write):
    text = touchstone_text(GRID, flat_network())
    with pytest.raises(MeasureError, match="no such file"):
        figures(tmp_path / "absent.s2p")
    with pytest.raises(MeasureError, match="not a readable"):
        figures(write("a.s2p", text.replace(" 5.000000e+09", " 5.0000x0e+09")))
    lines = text.splitlines()
    lines[100] = lines[100].rsplit(" ", 1)[0] + " nan"
    with pytest.raises(MeasureError, match="NaN"):
        figures(write("b.s2p", "\n".join(lines)))


def test_s12_points_are_read_from_s12():
    s = flat_network()
    s[:, 0, 1] = from_db(-50 + 2 * GRID / 1e9)
    got = measure(GRID, s)
    assert got["s12_2g44_db"] == pytest.approx(-50 + 2 * 2.44, abs=1e-9)
    assert got["s12_5g25_db"] == pytest.approx(-50 + 2 * 5.25, abs=1e-9)


@pytest.mark.parametrize("s11, real", [(0.0, 50.0), (0.5, 150.0), (-0.5, 50 / 3), (0.5j, 30.0),
                                       (1.2, -550.0)])
def test_input_resistance_on_50_ohm(s11, real):
    assert input_resistance(np.array([s11]))[0] == pytest.approx(real, rel=1e-12)


def with_input(r, f=GRID):
    """flat_network whose input impedance is r + j 2 pi f 1 nH."""
    z = r + 2j * np.pi * f * 1e-9
    s = flat_network(f=f)
    s[:, 0, 0] = (z - 50) / (z + 50)
    return s


def dip(f, ghz, depth):
    return depth * np.exp(-(((f - ghz * 1e9) / 0.2e9) ** 2))


@pytest.mark.parametrize("first, second, lowest", [((1.25, 53.0), (7.0, 45.0), (-13.0, 1.25)),
                                                   ((1.25, 45.0), (7.0, 53.0), (-13.0, 7.0))])
def test_lowest_input_resistance_either_way(first, second, lowest):
    got = measure(GRID, with_input(40 - dip(GRID, *first) - dip(GRID, *second)))
    assert got["rezin_min_ohm"] == pytest.approx(lowest[0], abs=1e-6)
    assert got["rezin_min_ghz"] == pytest.approx(lowest[1], abs=1e-6)


@pytest.mark.parametrize("ghz, counted", [(0.1, True), (12.0, True), (12.5, False)])
def test_input_resistance_spans_the_sweep(ghz, counted):
    f = np.linspace(0.1e9, 13e9, 1291)
    got = measure(f, with_input(40 - dip(f, 5.0, 20) - dip(f, ghz, 60), f))
    assert got["rezin_min_ohm"] == pytest.approx(-20.0 if counted else 20.0, abs=1e-6)
    assert got["rezin_min_ghz"] == pytest.approx(ghz if counted else 5.0, abs=1e-6)


def test_other_reference_impedance_fails(write):
    text = touchstone_text(GRID, flat_network()).replace("# Hz S RI R 50", "# Hz S RI R 75")
    with pytest.raises(MeasureError, match="reference impedance 75 ohm"):
        figures(write("c.s2p", text))
