import shutil

import numpy as np
import pytest

from termdualband import MeasureError
from termdualband.tune import (NF_TARGET_DB, ROOT, S11_TARGET_DB, S21_FLOOR_DB, VALUES,
                               noise_objective, objective, read_values, write_values)


@pytest.fixture
def circuits(tmp_path):
    folder = tmp_path / "circuits"
    shutil.copytree(ROOT / "circuits", folder)
    return folder


def test_values_round_trip(circuits):
    start = read_values(circuits)
    assert len(start) == len(VALUES)
    changed = start * np.linspace(0.9, 1.1, len(start))
    write_values(changed, circuits)
    assert read_values(circuits) == pytest.approx(changed, abs=6e-3)
    assert read_values(ROOT / "circuits") == pytest.approx(start)


def test_mim_side_written_on_both_edges(circuits):
    values = read_values(circuits)
    index = [v[0] for v in VALUES].index("cn")
    values[index] = 31.25
    write_values(values, circuits)
    assert "xcn n1 gin cap_cmim w=31.25u l=31.25u" in (circuits / "match_in.spice").read_text()


def test_missing_instance_fails(circuits):
    path = circuits / "match_out.spice"
    path.write_text(path.read_text().replace("xlx ", "xly "))
    with pytest.raises(MeasureError, match="xlx"):
        read_values(circuits)
    with pytest.raises(MeasureError, match="xlx"):
        write_values(np.ones(len(VALUES)), circuits)


def corner(s21, s11, nf, mu, s11w=-10.0):
    return {"s21": s21, "s11": s11, "nf": nf, "mu": mu, "s11w": s11w}


@pytest.mark.parametrize("order", [1, -1])
def test_objective_takes_the_worst_corner(order):
    names = ["tt", "ss_hot"][::order]
    good = corner(15.0, S11_TARGET_DB - 1.0, NF_TARGET_DB - 0.5, 1.2)
    poor = corner(11.0, S11_TARGET_DB - 0.2, NF_TARGET_DB - 0.1, 1.15)
    figures = dict(zip(names, [good, poor][::order]))
    assert objective(figures) == pytest.approx(-11.0)


def test_objective_penalises_each_target():
    base = corner(12.0, S11_TARGET_DB - 0.5, NF_TARGET_DB - 0.4, 1.2)
    assert objective({"tt": base}) == pytest.approx(-12.0)
    assert objective({"tt": {**base, "s11": S11_TARGET_DB + 1.0}}) == pytest.approx(-12.0 + 5.0)
    assert objective({"tt": {**base, "nf": NF_TARGET_DB + 0.5}}) == pytest.approx(-12.0 + 2.5)
    assert objective({"tt": {**base, "mu": 1.0}}) == pytest.approx(-12.0 + 50.0 * 0.1)
    assert objective({"tt": {**base, "s11w": -7.6}}) == pytest.approx(-12.0 + 5.0 * 1.0)


def test_objective_holds_crossings_to_their_own_targets():
    base = corner(12.0, S11_TARGET_DB - 0.5, NF_TARGET_DB - 0.4, 1.2)
    crossing = corner(10.5, -8.8, NF_TARGET_DB - 0.1, 1.2, s11w=-7.0)
    assert objective({"tt": base, "ss_hot_bcs": crossing}) == pytest.approx(-10.5)
    assert objective({"tt": base, "ss_hot_bcs": {**crossing, "s11": -8.1}}) == pytest.approx(-10.5 + 5.0 * 0.5)


@pytest.mark.parametrize("order", [1, -1])
def test_noise_objective_takes_the_worst_noise(order):
    names = ["tt", "ss_hot"][::order]
    quiet = corner(S21_FLOOR_DB + 3.0, S11_TARGET_DB - 1.0, 2.5, 1.2)
    noisy = corner(S21_FLOOR_DB + 1.0, S11_TARGET_DB - 1.0, 3.8, 1.2)
    figures = dict(zip(names, [quiet, noisy][::order]))
    assert noise_objective(figures) == pytest.approx(3.8)


def test_noise_objective_holds_the_gain_floor():
    base = corner(S21_FLOOR_DB + 1.0, S11_TARGET_DB - 1.0, 3.0, 1.2)
    assert noise_objective({"tt": base}) == pytest.approx(3.0)
    assert noise_objective({"tt": {**base, "s21": S21_FLOOR_DB - 0.5}}) == pytest.approx(3.0 + 2.5)
