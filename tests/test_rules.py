"""Tests of the own layout rule measure"""
import os
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))
import rules  # noqa: E402

CELL = "lna_core"


def draw(path, boxes, cell=CELL):
    """Write boxes (layer name, x1, y1, x2, y2 in um, or layer name and a DPolygon) into one
    cell of a GDS file."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(cell)
    for name, *shape in boxes:
        top.shapes(layout.layer(*rules.LAYERS[name])).insert(
            shape[0] if len(shape) == 1 else db.DBox(*shape))
    layout.write(str(path))
    return path


def measure(path, figure):
    layout, cell = rules.load(path, CELL)
    value = figure(layout, cell)
    print(f"{path.name}: {figure.__name__} = {value}")
    return value


def tie(x, y):
    """Contacted p+ substrate tie, 1 um square, lower left corner at (x, y)."""
    return [("Activ", x, y, x + 1, y + 1), ("pSD", x - 0.2, y - 0.2, x + 1.2, y + 1.2),
            ("Cont", x + 0.42, y + 0.42, x + 0.58, y + 0.58),
            ("Metal1", x + 0.3, y + 0.3, x + 0.7, y + 0.7)]


def n_plus(x1, x2, y1=0.0, y2=1.0):
    return [("Activ", x1, y1, x2, y2)]


# LU.b: an N+ strip from 0 to 10 um with a tie whose near edge is 19 or 21 um from the strip's far end
@pytest.mark.parametrize("gap, passes", [(19.0, True), (21.0, False)])
def test_lu_b_far_point(tmp_path, gap, passes):
    path = draw(tmp_path / "lu_b.gds", n_plus(0, 10) + tie(gap, 0))
    distance = measure(path, rules.lu_b_max_um)
    assert distance == pytest.approx(gap, abs=rules.STEP_UM)
    assert (distance <= rules.LU_B_LIMIT_UM) == passes


def test_lu_b_farthest_point_inside_area(tmp_path):
    # Ties abut both ends of a 40.3 um strip, so the farthest point is mid-strip at 20.15 um
    path = draw(tmp_path / "middle.gds", tie(-1, 0) + n_plus(0, 40.3) + tie(40.3, 0))
    distance = measure(path, rules.lu_b_max_um)
    assert 20.15 - rules.STEP_UM <= distance <= 20.15 + 1e-9


def test_lu_b_measures_to_inside_of_guard_ring(tmp_path):
    ring = db.DPolygon(db.DBox(-10, -10, 50, 11))
    ring.insert_hole(db.DBox(-1, -1, 41, 2))
    contact = [("Cont", -5.08, -5.08, -4.92, -4.92), ("Metal1", -6, -6, -4, -4)]
    path = draw(tmp_path / "ring.gds", n_plus(0, 40) + [("Activ", ring), ("pSD", ring)] + contact)
    assert measure(path, rules.lu_b_max_um) == pytest.approx(1.5, abs=rules.STEP_UM)


def test_lu_b_ignores_uncontacted_and_nwell_ties(tmp_path):
    bare = [("Activ", 12, 0, 13, 1), ("pSD", 11.8, -0.2, 13.2, 1.2)]
    in_well = tie(14, 0) + [("NWell", 13, -1, 16, 2)]
    path = draw(tmp_path / "ties.gds", n_plus(0, 10) + bare + in_well + tie(30, 0))
    assert measure(path, rules.lu_b_max_um) == pytest.approx(30.0, abs=rules.STEP_UM)


# LU.b takes the worst of two areas: 10 um to the right of the tie and 17 um to the left
@pytest.mark.parametrize("order", [1, -1])
def test_lu_b_takes_worst_area(tmp_path, order):
    areas = [n_plus(3, 10), n_plus(-17, -10)][::order]
    path = draw(tmp_path / "two.gds", areas[0] + areas[1] + tie(0, 0))
    assert measure(path, rules.lu_b_max_um) == pytest.approx(17.0, abs=rules.STEP_UM)


def test_lu_b_without_tie_fails(tmp_path):
    path = draw(tmp_path / "no_tie.gds", n_plus(0, 10) + [("Metal1", 0, 0, 1, 1)])
    with pytest.raises(rules.RuleError, match="no contacted substrate tie"):
        measure(path, rules.lu_b_max_um)


# Wide-line spacing: a wide line from y = 0 to 5 um and a narrow neighbour to its right
def beside(layer, width, gap, run=5.0, other=0.2):
    return [(layer, 0, 0, width, 5), (layer, width + gap, 0, width + gap + other, run)]


FAR_METAL1 = [("Metal1", 100, 100, 101, 101)]


@pytest.mark.parametrize("boxes, expected", [
    (beside("Metal1", 0.5, 0.23), 0),
    (beside("Metal1", 0.5, 0.21), 1),
    (beside("Metal1", 0.3, 0.21), 0),
    (beside("Metal1", 0.5, 0.21, run=0.9), 0),
    (beside("Metal1", 0.5, 0.21, run=1.1), 1),
    (beside("Metal1", 0.5, 0.21, other=0.5), 1),
    (beside("Metal1", 0.5, 0.21) + [("Metal1", -0.41, 0, -0.21, 5)], 2),
    (beside("Metal2", 0.5, 0.23) + FAR_METAL1, 1),
    (beside("Metal2", 0.5, 0.25) + FAR_METAL1, 0),
    (beside("Metal2", 0.35, 0.23) + FAR_METAL1, 0),
    (beside("Metal5", 0.5, 0.23) + FAR_METAL1, 1),
], ids=["m1_0.23", "m1_0.21", "m1_narrow", "m1_short_run", "m1_run_1.1", "m1_two_wide",
        "m1_both_sides", "m2_0.23", "m2_0.25", "m2_narrow", "m5_0.23"])
def test_wide_spacing(tmp_path, boxes, expected):
    path = draw(tmp_path / "wide.gds", boxes)
    assert measure(path, rules.wide_spacing_violations) == expected


@pytest.mark.parametrize("gap, run, expected", [(0.5, 12, 1), (0.7, 12, 0), (0.5, 9, 0)])
def test_very_wide_spacing(tmp_path, gap, run, expected):
    boxes = [("Metal1", 0, 0, 12, 12), ("Metal1", 12 + gap, 0, 12.5 + gap, run)]
    assert measure(draw(tmp_path / "m1f.gds", boxes), rules.wide_spacing_violations) == expected


@pytest.mark.parametrize("gap, expected", [(4.0, 1), (5.5, 0)])
def test_topmetal2_spacing(tmp_path, gap, expected):
    boxes = FAR_METAL1 + [("TopMetal2", 0, 0, 6, 60), ("TopMetal2", 6 + gap, 0, 8 + gap, 60)]
    assert measure(draw(tmp_path / "tm2.gds", boxes), rules.wide_spacing_violations) == expected


# Command line
def run(*arguments, netlist=None):
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_NETLIST"}
    if netlist is not None:
        environment["SIGNOFF_NETLIST"] = str(netlist)
    result = subprocess.run([sys.executable, str(ROOT / "layout" / "rules.py"), *map(str, arguments)],
                            capture_output=True, text=True, timeout=120, env=environment)
    print(result.stderr)
    return result


def test_command_prints_both_figures(tmp_path):
    path = draw(tmp_path / "core.gds", n_plus(0, 10) + tie(19, 0) + beside("Metal1", 0.5, 0.21))
    result = run(path, CELL)
    assert result.returncode == 0
    assert result.stdout.splitlines() == ["lu_b_max_um = 19.000", "wide_spacing_violations = 1"]


def garbled(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(bytes(range(256)) * 8)
    return path


def truncated(tmp_path):
    whole = draw(tmp_path / "whole.gds", n_plus(0, 10) + tie(19, 0)).read_bytes()
    path = tmp_path / "truncated.gds"
    path.write_bytes(whole[:len(whole) // 2])
    return path


@pytest.mark.parametrize("make, arguments, message", [
    (lambda tmp: tmp / "missing.gds", [CELL], "cannot read"),
    (garbled, [CELL], "cannot read"),
    (truncated, [CELL], "cannot read"),
    (lambda tmp: draw(tmp / "core.gds", n_plus(0, 10) + tie(19, 0)), ["lna_top"], "no cell"),
    (lambda tmp: draw(tmp / "empty.gds", []), [CELL], "empty"),
    (lambda tmp: draw(tmp / "metal.gds", FAR_METAL1), [CELL], "no Activ"),
    (lambda tmp: draw(tmp / "no_tie.gds", n_plus(0, 10) + [("Metal2", 0, 0, 1, 1)]), [CELL],
     "no contacted substrate tie"),
], ids=["missing", "garbled", "truncated", "no_cell", "empty", "no_activ", "no_tie"])
def test_command_fails(tmp_path, make, arguments, message):
    result = run(make(tmp_path), *arguments)
    assert result.returncode != 0
    assert result.stdout == ""
    assert message in result.stderr


# Under signoff the extracted netlist must be the measured cell's
@pytest.mark.parametrize("text, passes", [
    (f"* extracted\n.subckt {CELL} gin vdd vss\n.ends\n", True),
    (".subckt lna_top gin vdd vss\n.ends\n", False),
    (None, False),
], ids=["same_cell", "other_cell", "missing"])
def test_command_checks_netlist(tmp_path, text, passes):
    netlist = tmp_path / "lna_core.spice"
    if text is not None:
        netlist.write_text(text)
    path = draw(tmp_path / "core.gds", n_plus(0, 10) + tie(19, 0))
    result = run(path, CELL, netlist=netlist)
    assert (result.returncode == 0) == passes
    assert bool(result.stdout) == passes
