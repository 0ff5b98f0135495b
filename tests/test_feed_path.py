"""Tests of the feed loop estimate"""
import json

import klayout.db as db
import pytest

from termdualband import MeasureError
from termdualband.feed_path import LAYERS, description_of, estimate, main
from termdualband.gate_path import LAYERS as NUMBERS

CELL = "lna_reuse_core"
# 100 um of TopMetal1 10 um wide over Metal5 of the same width, h = 1.34 um, worked by hand:
# mu0 / (10/1.34 + 1.393 + 0.667 ln(10/1.34 + 1.444)) = 1.2566e-6 / 10.3143 H/m
STRIP_PH = 12.18346
STRIP_OHM = 100 * (0.018 / 10 + 0.088 / 10)


def write_case(folder, feed=(0, 0, 100, 10), returns=((0, 0, 100, 10),), drawn=None,
               pin=0.0, centre=100.0, flow="+x"):
    gds = folder / "core.gds"
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(CELL)
    shapes = drawn if drawn is not None else [("TopMetal1", feed)] + [("Metal5", r) for r in returns]
    for layer, box in shapes:
        top.shapes(layout.layer(*NUMBERS[layer])).insert(db.DBox(*box))
    layout.write(str(gds))
    description = {"cell": CELL, "flow": flow, "pin": pin, "centre": centre,
                   "feed": {LAYERS[0]: list(feed)}, "returns": [{LAYERS[1]: list(r)} for r in returns]}
    description_of(gds).write_text(json.dumps(description))
    return gds


def test_straight_strip_by_hand(tmp_path):
    print("feed_path: 100 um strip 10 um wide over its return")
    henry, ohms, rows = estimate(write_case(tmp_path), 27.0)
    assert henry * 1e12 == pytest.approx(STRIP_PH, rel=1e-4)
    assert ohms == pytest.approx(STRIP_OHM, rel=1e-9)
    assert rows == [(100, 10, 10)]


def test_twice_as_long_is_twice_and_hot_is_higher(tmp_path):
    print("feed_path: 200 um, and at 85 C")
    henry, ohms, _ = estimate(write_case(tmp_path, (0, 0, 200, 10), ((0, 0, 200, 10),),
                                         centre=200.0), 27.0)
    assert henry * 1e12 == pytest.approx(2 * STRIP_PH, rel=1e-4)
    assert ohms == pytest.approx(2 * STRIP_OHM, rel=1e-9)
    _, hot, _ = estimate(write_case(tmp_path), 85.0)
    assert hot == pytest.approx(100 * (0.018 * (1 + 3700e-6 * 58) + 0.088 * (1 + 3500e-6 * 58)) / 10,
                                rel=1e-9)


# the return counts only as wide as it lies beneath the feed
@pytest.mark.parametrize("top, bottom, ohms", [(10, 5, 100 * (0.018 / 10 + 0.088 / 5)),
                                               (5, 10, 100 * (0.018 / 5 + 0.088 / 5))])
def test_narrower_strip_sets_the_inductance(tmp_path, top, bottom, ohms):
    print(f"feed_path: {top} um feed over {bottom} um return")
    henry, found, _ = estimate(write_case(tmp_path, (0, 0, 100, top), ((0, 0, 100, bottom),)), 27.0)
    (tmp_path / "narrow").mkdir()
    narrow, _, _ = estimate(write_case(tmp_path / "narrow", (0, 0, 100, 5), ((0, 0, 100, 5),)), 27.0)
    assert henry == pytest.approx(narrow, rel=1e-9)
    assert henry > 1.5 * STRIP_PH * 1e-12
    assert found == pytest.approx(ohms, rel=1e-9)


def test_flow_against_x_with_two_returns(tmp_path):
    print("feed_path: flow -x, return in two pieces of unequal width")
    gds = write_case(tmp_path, (0, 0, 100, 10), ((0, 0, 40, 10), (40, 2, 100, 8)), pin=100.0,
                     centre=0.0, flow="-x")
    henry, ohms, rows = estimate(gds, 27.0)
    assert sorted(rows) == [(40, 10, 10), (60, 10, 6)]
    assert ohms == pytest.approx(100 * 0.018 / 10 + 0.088 * (40 / 10 + 60 / 6), rel=1e-9)
    assert henry > STRIP_PH * 1e-12


@pytest.mark.parametrize("case, message", [
    ({"returns": ((0, 0, 60, 10),)}, "no return beneath"),
    ({"returns": ((0, 20, 100, 30),)}, "does not lie beneath"),
    ({"drawn": [("TopMetal1", (0, 0, 100, 10)), ("Metal5", (0, 0, 50, 10))]}, "does not cover"),
    ({"pin": 100.0, "centre": 0.0}, "not downstream"),
    ({"centre": 150.0}, "does not run from the pin"),
    ({"feed": (0, 0, 100, 1), "returns": ((0, 0, 100, 1),)}, "outside the formula"),
])
def test_bad_feed_fails(tmp_path, case, message):
    print(f"feed_path: {case}")
    with pytest.raises(MeasureError, match=message):
        estimate(write_case(tmp_path, **case), 27.0)


def test_garbled_description_fails(tmp_path):
    print("feed_path: a description with no returns, a wrong layer and no file")
    gds = write_case(tmp_path)
    good = json.loads(description_of(gds).read_text())
    for change in ({"returns": []}, {"feed": {"Metal5": [0, 0, 100, 10]}}, {"flow": None}):
        description_of(gds).write_text(json.dumps({**good, **change}))
        with pytest.raises(MeasureError):
            estimate(gds, 27.0)
    description_of(gds).unlink()
    with pytest.raises(MeasureError, match="cannot read"):
        estimate(gds, 27.0)


def test_command_line(tmp_path, capsys):
    print("feed_path: main prints both figures, and fails on a missing GDS")
    assert main([str(write_case(tmp_path))]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[-2] == f"feed_inductance_ph = {STRIP_PH:.3f}"  # 12.183
    assert lines[-1] == f"feed_resistance_ohm = {STRIP_OHM:.4f}"
    assert main([str(tmp_path / "none.gds")]) == 1
