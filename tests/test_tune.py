import re
import shutil

import numpy as np
import pytest

from termdualband import MeasureError
from termdualband.tune import (A1_MAX, CROSSING_MU_TARGET, G3_HIGH_MAX_MV, G3_LOW_MAX_MV,
                               IDD_MAX_MA, REUSE_S21_FLOOR_DB, MU_TARGET, NF_TARGET_DB,
                               REUSE_CROSSING_S11_TARGET_DB, REUSE_CROSSING_S21_FLOOR_DB,
                               REUSE_NF_TARGET_DB, REUSE_S11_TARGET_DB, REUSE_VALUES, ROOT,
                               S11_TARGET_DB, S21_FLOOR_DB, VALUES, Y_SWING_MAX_V, Bound,
                               bound_penalty, noise_objective, objective, printed, read_values,
                               reuse_objective, reuse_start, watched, write_values,
                               drawn_values)


@pytest.fixture
def circuits(tmp_path):
    folder = tmp_path / "circuits"
    shutil.copytree(ROOT / "circuits", folder)
    return folder


@pytest.mark.parametrize("values", [VALUES, REUSE_VALUES], ids=["cascode", "reuse"])
def test_values_round_trip(circuits, values):
    start = read_values(circuits, values)
    assert len(start) == len(values)
    changed = start * np.linspace(0.9, 1.1, len(start))
    write_values(changed, circuits, values)
    assert read_values(circuits, values) == pytest.approx(changed, abs=6e-3)
    assert read_values(ROOT / "circuits", values) == pytest.approx(start)


def test_cascode_values_are_the_subcircuit_defaults(circuits):
    values = read_values(circuits)
    values[[v.name for v in VALUES].index("cn")] = 31.25
    values[[v.name for v in VALUES].index("lg")] = 4.5
    write_values(values, circuits)
    text = (circuits / "match_in.spice").read_text()
    assert ".subckt match_in rfin gin vss lg=4.500n lnotch=3.885n cnotch=31.25u\n" in text
    assert "xlg rfin n1 coil l={lg}" in text


def test_mim_side_written_on_both_edges(circuits):
    values = read_values(circuits)
    values[[v.name for v in VALUES].index("cex")] = 3.5
    write_values(values, circuits)
    assert "xcex gin src cap_cmim w=3.50u l=3.50u" in (circuits / "lna.spice").read_text()
    reuse = read_values(circuits, REUSE_VALUES)
    reuse[[v.name for v in REUSE_VALUES].index("cq")] = 31.25
    write_values(reuse, circuits, REUSE_VALUES)
    assert "xcq n1 d1 cap_cmim w=31.25u l=31.25u" in (circuits / "match_mid.spice").read_text()


def test_reuse_search_leaves_the_cascode_defaults(circuits):
    cascode = {name: (circuits / name).read_text() for name in ("match_in.spice", "match_out.spice")}
    before = dict(zip((v.name for v in REUSE_VALUES), read_values(circuits, REUSE_VALUES)))
    write_values(np.array(list(before.values())) * 1.05, circuits, REUSE_VALUES)
    for name, text in cascode.items():
        assert (circuits / name).read_text() == text
    line = next(l for l in (circuits / "lna_reuse.spice").read_text().splitlines()
                if l.startswith("xout "))
    assert f"ld={before['ld'] * 1.05:.3f}n" in line
    assert f"rppd w=4u l={before['rd'] * 1.05:.2f}u" in (circuits / "match_mid.spice").read_text()


def test_damping_written_on_both_plates_and_resistors(circuits):
    print("tune: Cm, Cmd and Rmd each written on both halves of their pair")
    numbers = dict(zip((v.name for v in REUSE_VALUES), read_values(circuits, REUSE_VALUES)))
    numbers.update(cm=70.0, cmd=52.5, rmd=6.0)
    write_values(np.array(list(numbers.values())), circuits, REUSE_VALUES)
    text = (circuits / "lna_reuse_core.spice").read_text()
    for line in ("xcma m vss cap_cmim w=70.00u l=70.00u", "xcmb m vss cap_cmim w=70.00u l=70.00u",
                 "xcmda m mda cap_cmim w=52.50u l=52.50u", "xcmdb m mdb cap_cmim w=52.50u l=52.50u",
                 "xrmda mda vss vss rppd w=6.00u l=0.5u", "xrmdb mdb vss vss rppd w=6.00u l=0.5u"):
        assert line in text
    back = dict(zip((v.name for v in REUSE_VALUES), read_values(circuits, REUSE_VALUES)))
    assert (back["cm"], back["cmd"], back["rmd"]) == (70.0, 52.5, 6.0)


def test_unequal_halves_of_a_pair_fail(circuits):
    path = circuits / "lna_reuse_core.spice"
    original = path.read_text()
    path.write_text(original.replace("xrmdb mdb vss vss rppd w=10u", "xrmdb mdb vss vss rppd w=12u"))
    with pytest.raises(MeasureError, match="rmd"):
        read_values(circuits, REUSE_VALUES)
    path.write_text(original.replace("xcmdb m mdb cap_cmim w=60.1u l=60.1u",
                                     "xcmdb m mdb cap_cmim w=50u l=50u"))
    with pytest.raises(MeasureError, match="cmd"):
        read_values(circuits, REUSE_VALUES)
    path.write_text(original.replace("xcmb m vss", "xcmc m vss"))
    with pytest.raises(MeasureError, match="0 values of w on xcmb"):
        read_values(circuits, REUSE_VALUES)


def test_missing_value_fails(circuits):
    path = circuits / "match_out.spice"
    path.write_text(path.read_text().replace(" lx=", " ly="))
    with pytest.raises(MeasureError, match="lx"):
        read_values(circuits)
    with pytest.raises(MeasureError, match="lx"):
        write_values(np.ones(len(VALUES)), circuits)
    path = circuits / "match_mid.spice"
    path.write_text(path.read_text().replace("xrd ", "xrr "))
    with pytest.raises(MeasureError, match="rd"):
        read_values(circuits, REUSE_VALUES)


def test_unequal_mim_edges_fail(circuits):
    path = circuits / "match_mid.spice"
    text = re.sub(r"^(xcq n1 d1 cap_cmim w=\S+ l=)\S+", r"\g<1>20.0u", path.read_text(), flags=re.M)
    assert "l=20.0u" in text
    path.write_text(text)
    with pytest.raises(MeasureError, match="cq"):
        read_values(circuits, REUSE_VALUES)


def test_wrong_count_of_numbers_fails(circuits):
    with pytest.raises(MeasureError, match="numbers"):
        write_values(np.ones(len(VALUES) - 1), circuits)


def test_printed_figure(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("Doing analysis at TEMP = 27.000000\na1_2g44 = 3.3557e+00\n"
                   "a1_max = 3.5689698736e+00\nidd_op_ma = 4.2627341028e+00\n")
    assert printed(log, "a1_max") == pytest.approx(3.56897)
    assert printed(log, "idd_op_ma") == pytest.approx(4.26273)
    with pytest.raises(MeasureError, match="0 lines of a1_5g25"):
        printed(log, "a1_5g25")
    log.write_text("a1_max = 3.5\na1_max = 3.6\n")
    with pytest.raises(MeasureError, match="2 lines"):
        printed(log, "a1_max")
    log.write_text("a1_max = nope\n")
    with pytest.raises(MeasureError, match="not a number"):
        printed(log, "a1_max")
    with pytest.raises(MeasureError, match="no such file"):
        printed(tmp_path / "missing.log", "a1_max")


def test_reuse_start_from_the_equations(circuits):
    start, lines = reuse_start(circuits)
    named = dict(zip((v.name for v in REUSE_VALUES), start))
    # Ls = 50 (458 fF)^2 / (41.5 mS (103 fF + 4.4 x 55 fF)) = 0.73 nH
    assert named["ls"] == pytest.approx(0.734, rel=0.01)
    # Rd near 159 ohm at 4 um wide
    assert named["rd"] == pytest.approx(2.17, rel=0.02)
    ld = dict(zip((v.name for v in REUSE_VALUES), read_values(circuits, REUSE_VALUES)))["ld"]
    assert named["ld"] == pytest.approx(ld)
    assert any("Ls 0.734 nH" in line for line in lines)
    path = circuits / "lna_reuse.spice"
    path.write_text(path.read_text().replace(f"ld={ld:.3f}n", "ld=4.000n"))
    assert reuse_start(circuits)[0][[v.name for v in REUSE_VALUES].index("ld")] == pytest.approx(4.0)


def test_reuse_start_follows_the_dc_block(circuits):
    path = circuits / "lna_reuse_core.spice"
    path.write_text(path.read_text().replace("xcdc g1 gin cap_cmim w=40u l=40u",
                                             "xcdc g1 gin cap_cmim w=20u l=20u"))
    named = dict(zip((v.name for v in REUSE_VALUES), reuse_start(circuits)[0]))
    start = dict(zip((v.name for v in REUSE_VALUES), reuse_start(ROOT / "circuits")[0]))
    # a smaller block lowers the loop's series capacitance, so the gate coil grows
    assert named["lg"] > start["lg"] * 1.05


def corner(s21, s11, nf, mu, s11w=-10.0, a1=None, idd=None, y=None):
    figures = {"s21": s21, "s11": s11, "nf": nf, "mu": mu, "s11w": s11w}
    if a1 is not None:
        figures.update(a1=a1, idd=idd, y=y)
    return figures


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


def reuse_corner(**changes):
    figures = corner(13.0, REUSE_S11_TARGET_DB - 1.0, REUSE_NF_TARGET_DB - 0.5, 1.2,
                     a1=A1_MAX - 1.0, idd=IDD_MAX_MA - 0.3, y=Y_SWING_MAX_V - 0.05)
    return {**figures, "vds": 0.5, "g3lo": G3_LOW_MAX_MV - 2.0, "g3hi": G3_HIGH_MAX_MV - 2.0,
            **changes}


@pytest.mark.parametrize("order", [1, -1])
def test_reuse_objective_takes_the_worst_corner(order):
    names = ["tt", "ff_cold"][::order]
    good = reuse_corner(s21=16.0)
    poor = reuse_corner(s21=11.5, s11=REUSE_S11_TARGET_DB + 0.4, a1=A1_MAX + 0.2)
    figures = dict(zip(names, [good, poor][::order]))
    assert reuse_objective(figures) == pytest.approx(-11.5 + 5.0 * 0.4 + 5.0 * 0.2)


def test_reuse_objective_penalises_each_target():
    base = reuse_corner()
    assert reuse_objective({"tt": base}) == pytest.approx(-13.0)
    cases = [({"s11": REUSE_S11_TARGET_DB + 1.0}, 5.0),
             ({"nf": REUSE_NF_TARGET_DB + 0.5}, 2.5),
             ({"s11w": -7.6}, 5.0),
             ({"a1": A1_MAX + 0.5}, 2.5),
             ({"mu": 1.0}, 5.0),
             ({"idd": IDD_MAX_MA + 0.1}, 5.0),
             ({"y": Y_SWING_MAX_V + 0.1}, 10.0),
             ({"g3lo": G3_LOW_MAX_MV + 2.0}, 2.0),
             ({"g3hi": G3_HIGH_MAX_MV + 1.0}, 1.0)]
    for change, penalty in cases:
        assert reuse_objective({"tt": {**base, **change}}) == pytest.approx(-13.0 + penalty), change


def test_reuse_supply_bound_is_at_tt_only():
    base = reuse_corner()
    hot = reuse_corner(idd=IDD_MAX_MA + 1.0)
    assert reuse_objective({"tt": base, "ff_hot": hot}) == pytest.approx(-13.0)
    with pytest.raises(MeasureError, match="tt"):
        reuse_objective({"ff_hot": hot})


@pytest.mark.parametrize("order", [1, -1])
def test_reuse_objective_holds_crossings_to_their_own_targets(order):
    print("tune: crossings judged on their own targets, the gain taken from the five corners")
    names = ["tt", "ss_hot_bcs", "ff_cold_wcs"][::order]
    crossing_match = reuse_corner(s21=12.0, s11=REUSE_CROSSING_S11_TARGET_DB + 0.5)
    crossing_mu = reuse_corner(s21=15.0, mu=CROSSING_MU_TARGET - 0.03)
    figures = dict(zip(names, [reuse_corner(), crossing_match, crossing_mu][::order]))
    assert reuse_objective(figures) == pytest.approx(-13.0 + 5.0 * 0.5 + 50.0 * 0.03)

    # mu between the crossings' target and the corners' costs only at a corner
    between = (CROSSING_MU_TARGET + MU_TARGET) / 2
    assert reuse_objective({"tt": reuse_corner(), "ff_cold_wcs": reuse_corner(mu=between)}) == \
        pytest.approx(-13.0)
    assert reuse_objective({"tt": reuse_corner(mu=between)}) == \
        pytest.approx(-13.0 + 50.0 * (MU_TARGET - between))


def test_reuse_crossing_gain_floor_and_match():
    floor = reuse_corner(s21=REUSE_CROSSING_S21_FLOOR_DB - 0.5)
    assert reuse_objective({"tt": reuse_corner(), "ss_hot_bcs": floor}) == pytest.approx(-13.0 + 2.5)
    # S11 between the corners' target and the crossings' own is free at a crossing
    match = reuse_corner(s11=(REUSE_S11_TARGET_DB + REUSE_CROSSING_S11_TARGET_DB) / 2)
    assert reuse_objective({"tt": reuse_corner(), "ss_hot_bcs": match}) == pytest.approx(-13.0)
    with pytest.raises(MeasureError, match="outside the crossings"):
        reuse_objective({"ss_hot_bcs": reuse_corner()})


@pytest.mark.parametrize("order", [1, -1])
def test_bound_on_a_new_figure(order):
    print("tune: a bound on one more printed figure, by group and sense")
    names = ["tt", "ss_cold", "ff_cold_wcs"][::order]
    drive = dict(zip(names, [{"ratio": r} for r in (1.2, 1.9, 2.4)][::order]))
    assert bound_penalty(Bound("ratio", "max", 1.5, 2.0, "corners"), drive) == pytest.approx(0.8)
    assert bound_penalty(Bound("ratio", "max", 1.5, 2.0, "crossings"), drive) == pytest.approx(1.8)
    assert bound_penalty(Bound("ratio", "min", 1.5, 2.0, "corners"), drive) == pytest.approx(0.6)
    assert bound_penalty(Bound("ratio", "max", 1.5, 2.0, "tt"), drive) == 0.0
    corners_only = {name: f for name, f in drive.items() if name != "ff_cold_wcs"}
    assert bound_penalty(Bound("ratio", "max", 1.5, 2.0, "crossings"), corners_only) == 0.0
    with pytest.raises(MeasureError, match="ff_hot"):
        bound_penalty(Bound("ratio", "max", 1.5, 2.0, "ff_hot"), drive)


@pytest.mark.parametrize("order", [1, -1])
def test_watched_figures_at_their_worst_corner(order):
    names = ["tt", "ss_cold", "ff_hot"][::order]
    corners = [reuse_corner(y=0.19, vds=0.51, idd=4.27), reuse_corner(y=0.17, vds=0.38),
               reuse_corner(y=0.24, vds=0.55)]
    line = watched(dict(zip(names, corners[::order])))
    assert "swing at y 0.240 V (ff_hot)" in line
    assert "M1 vds 0.380 V (ss_cold)" in line
    assert "idd 4.270 mA (tt)" in line
    assert f"drive on g3 {G3_LOW_MAX_MV - 2.0:.1f} / {G3_HIGH_MAX_MV - 2.0:.1f} mV (tt)" in line


def test_reuse_gain_floor_at_the_corners():
    low = reuse_corner(s21=REUSE_S21_FLOOR_DB - 0.2)
    assert reuse_objective({"tt": reuse_corner(), "ss_hot": low}) == \
        pytest.approx(-(REUSE_S21_FLOOR_DB - 0.2) + 50.0 * 0.2)


def test_drive_bounds_are_at_tt_only():
    hot = reuse_corner(g3lo=G3_LOW_MAX_MV + 10.0, g3hi=G3_HIGH_MAX_MV + 10.0)
    assert reuse_objective({"tt": reuse_corner(), "ff_cold": hot}) == pytest.approx(-13.0)


def test_drawn_values_are_the_cores_own():
    assert drawn_values(REUSE_VALUES, "lna_reuse_core") == ["cm", "cmd", "rmd"]
    assert drawn_values(VALUES, "lna_core") == []
