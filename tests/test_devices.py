import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from signals import CASES, unequal_steps
from termdualband import MeasureError
from termdualband.devices import BRANCHES, CORES, Device, branch_figures, classify, core_of, \
    leak_deck, m1_figures, m3_figures, number, op_deck, probe, read_raw, transistors
from termdualband.wrdata import Columns

ROOT = Path(__file__).resolve().parent.parent
SCHEMATIC = (CASES / "core_schematic.spice").read_text()
EXTRACTED = (CASES / "core_extracted.spice").read_text()
REUSE = (CASES / "reuse_core_schematic.spice").read_text()
REUSE_CORE = CORES["lna_reuse_core"]
FINGER = "w=4u l=0.13u ng=1 ad=0.76p as=1.36p pd=4.38u ps=8.68u pre_layout=0"


def nmos(name, drain, gate, source, w=4e-6, ng=1, m=1):
    return Device(name, "sg13_lv_nmos", drain, gate, source, "vss", w, ng, m)


@pytest.mark.parametrize("text, value", [("4u", 4e-6), ("0.13U", 0.13e-6), ("130.00n", 130e-9),
                                         ("1e-6", 1e-6), ("2meg", 2e6), ("5m", 5e-3),
                                         ("6.41f", 6.41e-15), ("48", 48.0), ("4um", 4e-6)])
def test_numbers_take_spice_suffixes(text, value):
    assert number(text, "test") == pytest.approx(value, rel=1e-12)


@pytest.mark.parametrize("text", ["4x?", "", "u4", "{w}"])
def test_garbled_number_fails(text):
    with pytest.raises(MeasureError, match="not a number"):
        number(text, "test")


def test_schematic_has_one_device_per_class():
    found = classify(transistors(SCHEMATIC))
    names = {key: [d.name for d in chosen] for key, chosen in found.items()}
    assert names == {"m1": ["xm1"], "pulldown_vb": ["xmnvb"], "pulldown_g1": ["xmng1"],
                     "pulldown_vcas": ["xmnvc"], "divider_top": ["xmpdiv"],
                     "reference": ["xmpref"]}
    m1 = found["m1"][0]
    assert (m1.fingers, m1.width) == (48, pytest.approx(192e-6, rel=1e-12))
    assert found["reference"][0].width == pytest.approx(40e-6, rel=1e-12)


def reuse_devices(text=REUSE):
    return classify(transistors(text, "lna_reuse_core"), REUSE_CORE)


def test_reuse_schematic_has_one_device_per_class():
    names = {key: [d.name for d in chosen] for key, chosen in reuse_devices().items()}
    assert names == {"m1": ["xm1"], "m3": ["xm3"], "pulldown_vb": ["xmnvb"],
                     "pulldown_g1": ["xmng1"], "reference": ["xmpref"]}


def test_reuse_m3_found_with_drain_and_source_swapped():
    text = REUSE.replace("xm3 y g3 vdd vdd", "xm3 vdd g3 y vdd")
    m3 = reuse_devices(text)["m3"]
    assert [(d.name, d.drain, d.source) for d in m3] == [("xm3", "vdd", "y")]


@pytest.mark.parametrize("old, new, missing", [
    ("xm3 y g3 vdd vdd sg13_lv_pmos", "xm3 y g3 vdd vdd sg13_lv_nmos", "m3"),
    ("xm1 d1 g1 src", "xm1 mid g1 src", "m1"),
    ("xmpref ref pd vdd", "xmpref ref fc vdd", "reference")])
def test_reuse_missing_class_fails(old, new, missing):
    with pytest.raises(MeasureError, match=f"no device for {missing} in lna_reuse_core"):
        reuse_devices(REUSE.replace(old, new))


def test_each_core_refuses_the_other_netlist():
    with pytest.raises(MeasureError, match="no subcircuit lna_core"):
        transistors(REUSE)
    with pytest.raises(MeasureError, match="no subcircuit lna_reuse_core"):
        transistors(SCHEMATIC, "lna_reuse_core")


def test_cascode_classes_miss_on_the_reuse_core():
    text = REUSE.replace("lna_reuse_core", "lna_core")
    with pytest.raises(MeasureError, match="pulldown_vcas, divider_top"):
        classify(transistors(text))


@pytest.mark.parametrize("argv, name", [([], "lna_core"), (["lna_core"], "lna_core"),
                                        (["lna_reuse_core"], "lna_reuse_core")])
def test_core_from_the_command(argv, name):
    assert core_of(argv).name == name


@pytest.mark.parametrize("argv", [["nocore"], ["lna_core", "lna_reuse_core"], ["LNA_CORE"]])
def test_unknown_core_fails(argv):
    with pytest.raises(MeasureError, match="core"):
        core_of(argv)


def test_extracted_sums_every_finger_of_m1():
    found = classify(transistors(EXTRACTED))
    m1 = found["m1"]
    assert len(m1) == 48
    assert sum(d.fingers for d in m1) == 48
    assert sum(d.width for d in m1) == pytest.approx(192e-6, rel=1e-12)
    assert sum(d.drain == "src" for d in m1) == 16
    assert {"x0", "x$5", "xm1#f11", "x_a_17", "x1:23", "xunnamed_40"} <= {d.name for d in m1}
    assert all(d.gate == "g1" and d.w == pytest.approx(4e-6) for d in m1)


def test_extracted_keeps_cascode_and_switches_apart():
    found = classify(transistors(EXTRACTED))
    chosen = {d.name for key in found for d in found[key]}
    assert not chosen & {f"x{100 + k}" for k in range(24)}
    assert not chosen & {"x139", "x140", "x141", "x142"}
    assert [d.name for d in found["pulldown_vb"]] == ["x134"]
    assert found["pulldown_vb"][0].drain == "vss"
    reference = found["reference"]
    assert [d.name for d in reference] == ["x130", "x131"]
    assert sum(d.width for d in reference) == pytest.approx(40e-6, rel=1e-12)


def test_cascode_fingers_count_ng():
    cascode = [d for d in transistors(EXTRACTED) if d.gate == "vcas"]
    assert sum(d.fingers for d in cascode) == 48
    assert sum(d.width for d in cascode) == pytest.approx(192e-6, rel=1e-12)


def test_missing_m1_fails():
    text = "\n".join(line for line in SCHEMATIC.splitlines() if not line.startswith("xm1 "))
    with pytest.raises(MeasureError, match="no device for m1 in lna_core"):
        classify(transistors(text))


def test_missing_branch_fails():
    text = EXTRACTED.replace("X133 DIVP PD VDD", "X133 DIVP FC VDD")
    with pytest.raises(MeasureError, match="divider_top"):
        classify(transistors(text))


@pytest.mark.parametrize("text, message", [
    (SCHEMATIC.replace("lna_core", "lna_core_old"), "no subcircuit lna_core"),
    (SCHEMATIC.replace(".ends lna_core", ""), "has no .ends"),
    ("", "no subcircuit lna_core")])
def test_missing_cell_fails(text, message):
    with pytest.raises(MeasureError, match=message):
        transistors(text)


@pytest.mark.parametrize("line", [
    f"X17 MID G1 SRC sg13_lv_nmos {FINGER}",
    f"X17 MID G1 SRC VSS sg13_lv_nmos_w=4u l=0.13u",
    "X17 MID G1 SRC VSS sg13_lv_nmos w=4x? l=0.13u",
    "X17 MID G1 SRC VSS sg13_lv_nmos w= l=0.13u",
    "X17 MID G1 SRC VSS sg13_lv_nmos l=0.13u ng=1",
    "X17 MID G1 SRC VSS sg13_lv_nmos w=4u ng=1.5",
    f"M17 MID G1 SRC VSS sg13_lv_nmos {FINGER}"])
def test_garbled_transistor_fails(line):
    finger = f"X36 MID G1 SRC VSS sg13_lv_nmos {FINGER}"
    where = EXTRACTED.splitlines().index(finger) + 1
    with pytest.raises(MeasureError, match=rf"line {where}\b"):
        transistors(EXTRACTED.replace(finger, line))


def test_garbled_line_elsewhere_is_ignored():
    other = ".subckt spare a b\nX1 a b sg13_lv_nmos w=?\n.ends spare\n"
    text = other + EXTRACTED.replace("C0 G1 SRC 6.41f", "C0 G1 SRC ??")
    assert sum(d.fingers for d in classify(transistors(text))["m1"]) == 48


def test_first_definition_is_used():
    text = SCHEMATIC + EXTRACTED
    assert [d.name for d in classify(transistors(text))["m1"]] == ["xm1"]


def test_nested_subcircuit_is_skipped():
    text = SCHEMATIC.replace("* input device and cascode",
                             ".subckt inner a b\nxm9 mid g1 src vss sg13_lv_nmos w=4u\n.ends")
    assert [d.name for d in classify(transistors(text))["m1"]] == ["xm1"]


def op_columns(fingers, values):
    """Operating point vectors of each finger: values maps a quantity to one number per finger."""
    cols = {}
    for k, device in enumerate(fingers):
        for quantity, numbers in values.items():
            cols[probe("xdut.xcore", device, quantity)] = np.array([numbers[k]])
    return Columns("op.raw", cols)


FINGERS = [nmos("x0", "mid", "g1", "src", ng=2, w=8e-6), nmos("x$1", "src", "g1", "mid"),
           nmos("x2", "mid", "g1", "src")]
OP = {"ids": [4e-3, 2e-3, 2e-3], "gm": [30e-3, 15e-3, 15e-3], "cgs": [40e-15, 20e-15, 20e-15],
      "cgsol": [10e-15, 5e-15, 5e-15]}


def test_m1_sums_fingers_and_gives_ft():
    got = m1_figures(op_columns(FINGERS, OP), FINGERS)
    assert got["m1_id_ma"] == pytest.approx(8.0, rel=1e-12)
    assert got["m1_gm_ms"] == pytest.approx(60.0, rel=1e-12)
    assert got["m1_cgs_ff"] == pytest.approx(100.0, rel=1e-12)
    assert got["m1_ft_ghz"] == pytest.approx(0.06 / 100e-15 / (2 * math.pi) / 1e9, rel=1e-12)
    assert got["m1_ft_ghz"] == pytest.approx(95.493, rel=1e-4)
    assert got["m1_fingers"] == 4


def test_m1_missing_vector_fails():
    cols = op_columns(FINGERS, OP)
    del cols["@n.xdut.xcore.x$1.nsg13_lv_nmos[cgsol]"]
    with pytest.raises(MeasureError, match=r"no column '@n.xdut.xcore.x\$1"):
        m1_figures(cols, FINGERS)


@pytest.mark.parametrize("quantity, value, message", [("gm", math.nan, "not one finite"),
                                                      ("ids", -9e-3, "not conducting")])
def test_m1_bad_value_fails(quantity, value, message):
    values = {key: list(numbers) for key, numbers in OP.items()}
    values[quantity][1] = value
    with pytest.raises(MeasureError, match=message):
        m1_figures(op_columns(FINGERS, values), FINGERS)


PMOS = [Device("xm3", "sg13_lv_pmos", "y", "g3", "vdd", "vdd", 96e-6, 24, 1),
        Device("x$3", "sg13_lv_pmos", "vdd", "g3", "y", "vdd", 96e-6, 24, 1)]
M3_OP = {"ids": [2.1e-3, 1.9e-3], "gm": [16e-3, 14e-3], "vds": [0.63, 0.61],
         "vdss": [0.25, 0.27]}


@pytest.mark.parametrize("order", [1, -1])
def test_m3_sums_fingers_and_keeps_the_least_margin(order):
    fingers = PMOS[::order]
    values = {key: numbers[::order] for key, numbers in M3_OP.items()}
    got = m3_figures(op_columns(fingers, values), fingers)
    assert got["m3_id_ma"] == pytest.approx(4.0, rel=1e-12)
    assert got["m3_gm_ms"] == pytest.approx(30.0, rel=1e-12)
    assert got["m3_vsd_v"] == pytest.approx(0.61, rel=1e-12)
    assert got["m3_vdsat_v"] == pytest.approx(0.27, rel=1e-12)
    assert got["m3_vsd_margin_v"] == pytest.approx(0.34, rel=1e-12)
    assert got["m3_fingers"] == 48


def test_m3_current_is_a_magnitude():
    values = {key: list(numbers) for key, numbers in M3_OP.items()}
    values["ids"] = [-2.1e-3, -1.9e-3]
    assert m3_figures(op_columns(PMOS, values), PMOS)["m3_id_ma"] == pytest.approx(4.0)


@pytest.mark.parametrize("quantity, value, message", [
    ("vdss", math.nan, "not one finite"), ("gm", -31e-3, "not conducting"),
    ("vds", -0.1, "not conducting")])
def test_m3_bad_value_fails(quantity, value, message):
    values = {key: list(numbers) for key, numbers in M3_OP.items()}
    values[quantity] = [value, value]
    with pytest.raises(MeasureError, match=message):
        m3_figures(op_columns(PMOS, values), PMOS)


def test_m3_missing_vector_fails():
    cols = op_columns(PMOS, M3_OP)
    del cols["@n.xdut.xcore.x$3.nsg13_lv_pmos[vdss]"]
    with pytest.raises(MeasureError, match=r"no column '@n.xdut.xcore.x\$3"):
        m3_figures(cols, PMOS)


def branch_devices():
    found = {key: [nmos(f"x{key}", "a", "pd", "b")] for key in BRANCHES}
    found["reference"].append(nmos("x$ref2", "b", "pd", "a"))
    return found


def branch_columns(found, currents, stop=2e-6):
    """Each finger carries 1 uA until 70 % of the record, then its current from currents."""
    t = unequal_steps(stop, stop / 300)
    cols = {"time": t}
    for key, values in currents.items():
        for device, value in zip(found[key], values):
            cols[probe("xcore", device, "ids")] = np.where(t < 0.7 * stop, 1e-6, value)
    return Columns("leak.raw", cols)


@pytest.mark.parametrize("order", [1, -1])
def test_branches_take_magnitude_and_largest(order):
    found = branch_devices()
    values = [4e-9, 0.6e-9, -12e-9, 3e-9, 2e-9][::order]
    currents = {key: [value] for key, value in zip(BRANCHES, values)}
    currents["reference"] = [currents["reference"][0], -1.5e-9]
    got = branch_figures(branch_columns(found, currents), found)
    assert got["i_branch_max_na"] == pytest.approx(12.0, rel=1e-9)
    for key, value in zip(BRANCHES, values):
        want = abs(value) * 1e9 + (1.5 if key == "reference" else 0.0)
        assert got[f"i_{key}_na"] == pytest.approx(want, rel=1e-9)


def test_two_fingers_outweigh_a_larger_one():
    found = branch_devices()
    currents = {key: [1e-9] for key in BRANCHES}
    currents["pulldown_vcas"] = [5e-9]
    currents["reference"] = [3e-9, 3e-9]
    got = branch_figures(branch_columns(found, currents), found)
    assert got["i_branch_max_na"] == pytest.approx(6.0, rel=1e-9)


def test_reuse_branches_leave_out_the_divider():
    found = reuse_devices()
    currents = {"pulldown_vb": [2e-9], "pulldown_g1": [7e-9], "reference": [-3e-9]}
    got = branch_figures(branch_columns(found, currents), found,
                         branches=REUSE_CORE.branches)
    assert set(got) == {"i_pulldown_vb_na", "i_pulldown_g1_na", "i_reference_na",
                        "i_branch_max_na"}
    assert got["i_branch_max_na"] == pytest.approx(7.0, rel=1e-9)
    assert got["i_reference_na"] == pytest.approx(3.0, rel=1e-9)


def test_branch_missing_vector_fails():
    found = branch_devices()
    cols = branch_columns(found, {key: [1e-9, 1e-9] for key in BRANCHES})
    del cols["@n.xcore.x$ref2.nsg13_lv_nmos[ids]"]
    with pytest.raises(MeasureError, match="no column"):
        branch_figures(cols, found)


RAW = """Title: * test
Date: today
Plotname: Transient Analysis
Flags: real
No. Variables: 3
No. Points: 3
Variables:
\t0\ttime\ttime
\t1\ti(@n.xcore.x$5.nsg13_lv_nmos[ids])\tcurrent
\t2\t@n.xcore.X7.nsg13_lv_nmos[gm]\tadmittance
Values:
 0\t0.000000000000000e+00
\t1.0e-9
\t2.0e-3
 1\t1.0e-9
\t-3.5e-9
\t2.5e-3
 2\t2.0e-9
\t4.0e-9
\t{last}
"""


def test_raw_file_reads_by_name(write):
    cols = read_raw(write("leak.raw", RAW.format(last="3.0e-3")))
    assert list(cols) == ["time", "@n.xcore.x$5.nsg13_lv_nmos[ids]",
                          "@n.xcore.x7.nsg13_lv_nmos[gm]"]
    assert np.array_equal(cols["@n.xcore.x$5.nsg13_lv_nmos[ids]"], [1e-9, -3.5e-9, 4e-9])
    assert np.array_equal(cols["time"], [0, 1e-9, 2e-9])


@pytest.mark.parametrize("text, message", [
    (RAW.format(last="nan"), "not finite"),
    (RAW.format(last=""), "numbers for 3 points"),
    (RAW.format(last="3.0e-3").replace("Flags: real", "Flags: complex"), "no real values"),
    (RAW.format(last="3.0e-3").replace("No. Points: 3\n", ""), "not an ASCII raw file"),
    (RAW.format(last="3.0e-3").replace("Values:\n", ""), "no real values")])
def test_garbled_raw_file_fails(write, text, message):
    with pytest.raises(MeasureError, match=message):
        read_raw(write("leak.raw", text))


def test_raw_file_drops_v_around_device_quantities_only(write):
    text = RAW.format(last="0.6").replace("@n.xcore.X7.nsg13_lv_nmos[gm]\tadmittance",
                                          "v(@n.xcore.x7.nsg13_lv_pmos[vds])\tvoltage")
    assert "@n.xcore.x7.nsg13_lv_pmos[vds]" in read_raw(write("op.raw", text))
    text = text.replace("v(@n.xcore.x7.nsg13_lv_pmos[vds])", "v(xdut.y)")
    assert "v(xdut.y)" in read_raw(write("op.raw", text))


def test_missing_raw_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="cannot read"):
        read_raw(tmp_path / "op.raw")


def test_reuse_decks_take_the_reuse_amplifier_and_core(given):
    found = reuse_devices()
    text = op_deck(given, found, REUSE_CORE)
    assert "circuits/lna_reuse.spice\n" in text and "circuits/lna.spice" not in text
    assert "\nxdut rfin rfout pd fc vdd 0 lna_reuse\n" in text
    for quantity in ("ids", "gm", "vds", "vdss"):
        assert f".save @n.xdut.xcore.xm3.nsg13_lv_pmos[{quantity}]\n" in text
    assert ".save @n.xdut.xcore.xm1.nsg13_lv_nmos[cgsol]\n" in text
    text = leak_deck(given, found, REUSE_CORE)
    assert "\nxcore gin src d1 m y pd fc vdd 0 lna_reuse_core\n" in text
    assert all(f"\nv{net} {net} 0 {{vdd}}\n" in text for net in ("d1", "m", "y"))
    assert ".save @n.xcore.xmpref.nsg13_lv_pmos[ids]\n" in text
    assert "vcas" not in text and "drn" not in text


def test_cascode_decks_are_unchanged_by_default(given):
    found = classify(transistors(SCHEMATIC))
    text = op_deck(given, found)
    assert "circuits/lna.spice\n" in text and "\nxdut rfin rfout pd fc vdd 0 lna\n" in text
    assert "[vdss]" not in text
    text = leak_deck(given, found)
    assert "\nxcore gin src drn pd fc vdd 0 lna_core\n" in text
    assert "\nvdrn drn 0 {vdd}\n" in text and "\nvm m 0" not in text


def command(*args, **env):
    """Run the bench with only the given SIGNOFF_ variables set."""
    base = {k: v for k, v in os.environ.items()
            if not k.startswith("SIGNOFF_") and k != "SPICE_USERINIT_DIR"}
    return subprocess.run([sys.executable, "-m", "termdualband.devices", *args], cwd=ROOT,
                          capture_output=True, text=True, env={**base, **env})


def test_bench_without_environment_fails():
    result = command()
    assert result.returncode == 1 and result.stdout == ""
    assert "SIGNOFF_DIR" in result.stderr


def run_folder(tmp_path, netlist_name, text):
    (tmp_path / "header.spice").write_text("* header\n")
    (tmp_path / netlist_name).write_text(text)
    return {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_NETLIST": str(tmp_path / netlist_name),
            "SIGNOFF_HEADER": str(tmp_path / "header.spice"),
            "PDK_ROOT": os.environ.get("PDK_ROOT", "/opt/pdk")}


def test_bench_on_netlist_without_m1_fails_before_simulating(tmp_path):
    text = EXTRACTED.replace("G1 SRC VSS sg13_lv_nmos", "G1 SRC VSS sg13_lv_pmos") \
        .replace("G1 MID VSS sg13_lv_nmos", "G1 MID VSS sg13_lv_pmos")
    result = command(**run_folder(tmp_path, "cells.spice", text))
    assert result.returncode == 1 and result.stdout == ""
    assert "no device for m1" in result.stderr
    assert not (tmp_path / "op.sp").exists()


def test_bench_keeps_off_a_netlist_named_like_its_own_files(tmp_path):
    result = command(**run_folder(tmp_path, "op.sp", EXTRACTED))
    assert result.returncode == 1 and result.stdout == ""
    assert "has the name of a file of this bench" in result.stderr
    assert (tmp_path / "op.sp").read_text() == EXTRACTED


def test_bench_on_a_core_it_does_not_know_fails_before_simulating(tmp_path):
    result = command("nocore", **run_folder(tmp_path, "cells.spice", REUSE))
    assert result.returncode == 1 and result.stdout == ""
    assert "no core 'nocore'" in result.stderr
    assert not (tmp_path / "op.sp").exists()


def test_bench_for_the_reuse_core_on_the_cascode_netlist_fails(tmp_path):
    result = command("lna_reuse_core", **run_folder(tmp_path, "cells.spice", EXTRACTED))
    assert result.returncode == 1 and result.stdout == ""
    assert "no subcircuit lna_reuse_core" in result.stderr
    assert not (tmp_path / "op.sp").exists()
