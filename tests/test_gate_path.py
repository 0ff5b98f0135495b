"""Tests of the drawn gate path estimate"""
import copy
import json
import subprocess
import sys

import klayout.db as db
import pytest

from termdualband import MeasureError
from termdualband.gate_path import LAYERS, description_of, g1_resistance, main

CELL = "lna_core"

# A small path: TopMetal1, four TopVia1, a Metal2 riser, three Via1, a strap of Metal1 with Metal2
# over its first 4 um, and two fingers fed from a gate bar below them
SHAPES = [
    ("TopMetal1", 0, 10, 12, 12),
    ("Metal5", 10, 10, 12, 12),
    *(("TopVia1", x, y, x + 0.42, y + 0.42) for x in (10.2, 11.2) for y in (10.2, 11.2)),
    ("Metal2", 0, 5, 5, 5.5),
    ("Metal1", 5, 5, 7, 5.5), ("Metal2", 5, 5, 7, 5.5),
    *(("Via1", x, 5.15, x + 0.19, 5.34) for x in (5.1, 5.6, 6.1)),
    ("Metal1", 10, 5, 16, 5.5), ("Metal2", 10, 5, 14, 6),
    ("Activ", 0, 0.2, 2.2, 2.2),
    ("GatPoly", 0.1, -0.5, 2.0, 0), ("GatPoly", 0.3, 0, 0.8, 2.4), ("GatPoly", 1.3, 0, 1.8, 2.4),
    ("Cont", 0.47, -0.4, 0.63, -0.24), ("Cont", 1.47, -0.4, 1.63, -0.24),
    ("Metal1", 0.1, -0.5, 2.0, -0.1),
]
PATH = {"cell": CELL, "parts": [
    {"name": "TopMetal1", "kind": "metal", "flow": "+x", "segments": [{"TopMetal1": [0, 10, 10, 12]}]},
    {"name": "TopVia1", "kind": "cuts", "layer": "TopVia1", "boxes": [[10, 10, 12, 12]]},
    {"name": "riser", "kind": "metal", "flow": "-x", "segments": [{"Metal2": [0, 5, 5, 5.5]}]},
    {"name": "Via1", "kind": "cuts", "layer": "Via1", "boxes": [[5, 5, 7, 5.5]]},
    {"name": "strap", "kind": "line", "flow": "+x", "segments": [
        {"Metal1": [10, 5, 14, 5.5], "Metal2": [10, 5, 14, 6]}, {"Metal1": [14, 5, 16, 5.5]}]},
    {"name": "gate", "kind": "fingers", "flow": "+y", "box": [0, 0, 2.2, 2.4], "bar": [0.1, -0.5, 2.0, 0]},
]}


def by_hand(temp):
    """Each part worked from the sheet and cut values, with the temperature factors written out"""
    rise = temp - 27
    poly = 1 + 3100e-6 * rise + 0.3e-6 * rise ** 2
    metal1, metal2, top = 1 + 3400e-6 * rise, 1 + 3500e-6 * rise, 1 + 3700e-6 * rise
    strap_both = 1 / (0.5 / (0.110 * metal1) + 1.0 / (0.088 * metal2))
    strap_one = 0.110 * metal1 / 0.5
    # strap of 6 um, first 4 um weighted 2 (1 - 1/27), last 2 um weighted 2 / 27
    strap = strap_both * 2 * 26 / 27 + strap_one * 2 / 27
    # squares: channel 2 / 0.5 / 3, out to the bar 0.2 / 0.5, bar to the contact 0.24 / 0.16
    finger = 7.0 * poly * (4 / 3 + 0.4 + 1.5) + 15.0 * poly
    return {"TopMetal1": 0.018 * top * 10 / 2, "TopVia1": 2.2 * top / 4, "riser": 0.088 * metal2 * 5 / 0.5,
            "Via1": 9.0 * metal2 / 3, "strap": strap, "gate": finger / 2}


def write_case(folder, shapes=SHAPES, path=PATH):
    gds = folder / "core.gds"
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(CELL)
    for layer, *box in shapes:
        top.shapes(layout.layer(*LAYERS[layer])).insert(db.DBox(*box))
    layout.write(str(gds))
    description_of(gds).write_text(json.dumps(path))
    return gds


def estimate(gds, temp):
    parts = g1_resistance(gds, temp)
    for name, _, ohms, what in parts:
        print(f"gate_path: {name} {ohms:.6f} ohm ({what})")
    return {name: ohms for name, _, ohms, _ in parts}


@pytest.mark.parametrize("temp", [27.0, 85.0, -40.0])
def test_small_path_by_hand(tmp_path, temp):
    print(f"gate_path: small path at {temp} C")
    found = estimate(write_case(tmp_path), temp)
    expected = by_hand(temp)
    assert list(found) == list(expected)
    for name, ohms in expected.items():
        assert found[name] == pytest.approx(ohms, rel=1e-9), name
    assert sum(found.values()) == pytest.approx(sum(expected.values()), rel=1e-9)


def test_hot_path_is_higher(tmp_path):
    print("gate_path: every part rises with temperature")
    gds = write_case(tmp_path)
    cold, hot = estimate(gds, 27.0), estimate(gds, 85.0)
    assert all(hot[name] > cold[name] for name in cold)


def test_left_out_cut_counts(tmp_path):
    print("gate_path: one Via1 fewer")
    shapes = [shape for shape in SHAPES if shape[:2] != ("Via1", 6.1)]
    found = estimate(write_case(tmp_path, shapes), 27.0)
    assert found["Via1"] == pytest.approx(9.0 / 2, rel=1e-9)


def test_command_line(tmp_path):
    print("gate_path: command line at 85 C")
    gds = write_case(tmp_path)
    result = subprocess.run([sys.executable, "-m", "termdualband.gate_path", str(gds), "--temp", "85"],
                            capture_output=True, text=True, timeout=60)
    print(result.stdout, result.stderr)
    assert result.returncode == 0
    last = result.stdout.splitlines()[-1]
    assert last.startswith("g1_resistance_ohm = ")
    assert float(last.split("=")[1]) == pytest.approx(sum(by_hand(85.0).values()), rel=1e-4)


def broken(part, key, value):
    path = copy.deepcopy(PATH)
    target = next(entry for entry in path["parts"] if entry["name"] == part)
    if value is None:
        del target[key]
    else:
        target[key] = value
    return path


@pytest.mark.parametrize("shapes, path, message", [
    (SHAPES, broken("Via1", "boxes", None), "has no boxes"),
    (SHAPES, broken("gate", "bar", None), "has no bar"),
    (SHAPES, broken("strap", "segments", [{"Metal1": [10, 5, 16]}]), "not a box"),
    (SHAPES, broken("riser", "segments", [{"Metal2": [0, 5, 5, 5.6]}]), "does not cover"),
    (SHAPES, broken("strap", "segments", [{"Metal1": [10, 5, 16, 5.5], "Metal2": [10, 5, 16, 6]}]),
     "Metal2 does not cover"),
    (SHAPES, broken("Via1", "boxes", [[0, 5, 5, 5.5]]), "no Via1 cut"),
    (SHAPES, broken("TopVia1", "layer", "Metal2"), "not a cut layer"),
    (SHAPES, broken("riser", "flow", "up"), "flow"),
    (SHAPES, broken("gate", "kind", "diode"), "no known kind"),
    ([shape for shape in SHAPES if shape[:2] != ("Cont", 1.47)], PATH, "has 0 contacts"),
    ([shape for shape in SHAPES if shape[0] != "Metal5"], PATH, "not all on Metal5"),
    (SHAPES, {"cell": "lna_top", "parts": PATH["parts"]}, "no cell lna_top"),
    (SHAPES, {"cell": CELL, "parts": []}, "lists no parts"),
], ids=["no_cut_boxes", "no_bar", "short_box", "uncovered", "uncovered_second_layer", "no_cuts",
        "not_cut", "bad_flow", "bad_kind", "finger_without_contact", "cut_off_metal", "no_cell",
        "no_parts"])
def test_broken_case_fails(tmp_path, shapes, path, message):
    print(f"gate_path: broken case, expecting '{message}'")
    gds = write_case(tmp_path, shapes, path)
    with pytest.raises(MeasureError, match=message):
        g1_resistance(gds)


def test_missing_and_garbled_files_fail(tmp_path):
    print("gate_path: missing and garbled files")
    gds = write_case(tmp_path)
    with pytest.raises(MeasureError, match="cannot read"):
        g1_resistance(tmp_path / "missing.gds")
    description_of(gds).write_text('{"cell": "lna_core", "parts": [')
    with pytest.raises(MeasureError, match="cannot read the path description"):
        g1_resistance(gds)
    description_of(gds).write_text(json.dumps(PATH))
    gds.write_bytes(bytes(range(256)) * 8)
    with pytest.raises(MeasureError, match="cannot read"):
        g1_resistance(gds)


def test_command_line_fails_on_missing_description(tmp_path, capsys):
    print("gate_path: command line without a description")
    gds = write_case(tmp_path)
    description_of(gds).unlink()
    assert main([str(gds)]) == 1
    captured = capsys.readouterr()
    assert "g1_resistance_ohm" not in captured.out
    assert "cannot read the path description" in captured.err
