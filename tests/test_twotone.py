import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from signals import CASES
from termdualband import MeasureError
from termdualband.twotone import (RECORDS, arguments, deck, distances, emf, figures, intercept,
                                  records, window)

ROOT = Path(__file__).resolve().parent.parent
F1, F2 = 2.44e9, 2.48e9


def record(p_in, k1=5.0, k3=-50.0, extra=None, step=1e-12, stop=75e-9):
    """Output of y = k1 x + k3 x^3 for two tones of available power p_in (dBm) each, whose
    intercept is A^2 = 4 k1 / (3 |k3|) across 50 ohm: 1.249 dBm for the defaults."""
    t = np.arange(0, stop + step / 2, step)
    a = math.sqrt(2 * 50 * 10 ** (p_in / 10) * 1e-3)
    x = a * (np.sin(2 * np.pi * F1 * t) + np.sin(2 * np.pi * F2 * t))
    y = k1 * x + k3 * x**3
    if extra:
        freq, amp = extra
        y = y + amp * np.sin(2 * np.pi * freq * t)
    return t, y


EXPECT = 10 * math.log10(4 * 5.0 / (3 * 50.0) / 100 / 1e-3)


def test_intercept_of_a_known_cubic():
    t, y = record(-25.0)
    iip3, p1, p3 = intercept(t, y, F1, F2, -25.0)
    assert EXPECT == pytest.approx(1.249, abs=1e-3)
    # the tones' own compression, (9/4) k3 a^3, takes 0.03 dB off
    assert iip3 == pytest.approx(EXPECT - 0.031, abs=0.01)
    assert p1 == pytest.approx(-25.0 + 20 * math.log10(5.0) - 0.062, abs=0.01)


def test_a_stronger_product_on_either_side_sets_the_figure():
    t, y = record(-25.0)
    _, _, p3 = intercept(t, y, F1, F2, -25.0)
    amp = 10 ** ((p3 + 12) / 20) * math.sqrt(2 * 50 * 1e-3)  # 12 dB over the cubic's product
    for freq in (2 * F1 - F2, 2 * F2 - F1):
        t, y = record(-25.0, extra=(freq, amp))
        iip3, _, _ = intercept(t, y, F1, F2, -25.0)
        assert iip3 < EXPECT - 4.0  # at least 9.5 dB more product, whatever its phase


def test_tones_out_of_order_fail():
    t, y = record(-25.0)
    with pytest.raises(MeasureError):
        intercept(t, y, F2, F1, -25.0)


def test_records_of_a_run(tmp_path):
    for name, (f1, f2, p_in) in RECORDS.items():
        t = np.arange(0, 75e-9 + 0.5e-12, 1e-12)
        a = math.sqrt(2 * 50 * 10 ** (p_in / 10) * 1e-3)
        x = a * (np.sin(2 * np.pi * f1 * t) + np.sin(2 * np.pi * f2 * t))
        y = 5.0 * x - 50.0 * x**3
        np.savetxt(tmp_path / name, np.column_stack([t, y]), header="time v(rfout)",
                   comments="")
    result = figures(tmp_path)
    for band in ("low", "high"):
        assert result[f"iip3_{band}_dbm"] == pytest.approx(EXPECT, abs=0.05)
        assert result[f"im3_slope_{band}"] == pytest.approx(3.0, abs=0.05)
    (tmp_path / "high_m25.txt").write_text("time v(rfout)\n0 0.1\n1e-9 garbled\n")
    with pytest.raises(MeasureError):
        figures(tmp_path)
    (tmp_path / "high_m25.txt").unlink()
    with pytest.raises(MeasureError):
        figures(tmp_path)


def write_records(folder, spacing, k3=-50.0, step=2e-12):
    for name, (f1, f2, p_in) in records(spacing).items():
        t = np.arange(0, 20e-9 + window(spacing) + step / 2, step)
        a = math.sqrt(2 * 50 * 10 ** (p_in / 10) * 1e-3)
        x = a * (np.sin(2 * np.pi * f1 * t) + np.sin(2 * np.pi * f2 * t))
        np.savetxt(folder / name, np.column_stack([t, 5.0 * x + k3 * x**3]),
                   header="time v(rfout)", comments="")


def test_window_is_one_period_of_the_beat():
    assert window() == pytest.approx(25e-9, rel=1e-12)
    assert window(4e6) == pytest.approx(250e-9, rel=1e-12)
    for name, (f1, f2, _) in records(4e6).items():
        assert f2 - f1 == pytest.approx(4e6, rel=1e-9)
    assert records() == RECORDS


@pytest.mark.parametrize("spacing", [3e6, 0.0, -4e6, 2e9])
def test_spacing_without_whole_periods_fails(spacing):
    with pytest.raises(MeasureError):
        window(spacing)


def test_records_four_mhz_apart(tmp_path):
    # a quarter of the cubic gives the intercept 6 dB higher, read from 250 ns windows
    write_records(tmp_path, 4e6, k3=-12.5)
    result = figures(tmp_path, 4e6)
    for band in ("low", "high"):
        assert result[f"iip3_{band}_dbm"] == pytest.approx(EXPECT + 6.02, abs=0.05)
        assert result[f"im3_slope_{band}"] == pytest.approx(3.0, abs=0.05)

    # records 40 MHz apart read as 4 MHz apart have no tones at 4 MHz spacing
    write_records(tmp_path, 40e6)
    with pytest.raises(MeasureError):
        figures(tmp_path, 4e6)


def test_deck_at_four_mhz(given):
    text = deck(given, "lna_reuse", 4e6)
    assert "alter vt2 sin = [ 0 0.0112468 2.444e+09 ]" in text
    assert "alter vt2 sin = [ 0 0.0112468 5.244e+09 ]" in text
    assert text.count("\ntran 1p 2.7e-07 1.9e-08 2e-12\n") == 4


@pytest.mark.parametrize("argv, env, expect", [
    (["lna_reuse_core"], None, (["lna_reuse_core"], 40e6)),
    (["lna_reuse_core", "--spacing", "4e6"], None, (["lna_reuse_core"], 4e6)),
    (["lna_reuse_core"], "4e6", (["lna_reuse_core"], 4e6)),
    (["--spacing", "8e6"], "4e6", ([], 8e6)),
])
def test_spacing_from_the_command_or_the_environment(monkeypatch, argv, env, expect):
    monkeypatch.delenv("SIGNOFF_SPACING", raising=False)
    if env:
        monkeypatch.setenv("SIGNOFF_SPACING", env)
    assert arguments(argv) == expect


@pytest.mark.parametrize("argv", [["--spacing", "4 MHz"], ["--spacing"], ["--spaced", "4e6"],
                                  ["--spacing", "3e6"]])
def test_garbled_spacing_fails(monkeypatch, argv):
    monkeypatch.delenv("SIGNOFF_SPACING", raising=False)
    with pytest.raises(MeasureError):
        arguments(argv)


def test_source_amplitude_of_each_level():
    # -35 dBm available from 50 ohm: 11.25 mV open-circuit peak; 10 dB more is 3.162 times that
    assert emf(-35.0) == pytest.approx(11.247e-3, rel=1e-4)
    assert emf(-25.0) / emf(-35.0) == pytest.approx(10 ** 0.5, rel=1e-12)


@pytest.mark.parametrize("sign", [1, -1])
def test_distance_of_the_model_on_either_side(sign):
    transistors = {"iip3_low_dbm": -5.6, "iip3_high_dbm": -2.2}
    model = {"iip3_model_low_dbm": -5.6 + sign * 0.9, "iip3_model_high_dbm": -2.2 - sign * 1.7}
    result = distances(transistors, model)
    assert result["iip3_model_error_low_db"] == pytest.approx(0.9, abs=1e-12)
    assert result["iip3_model_error_high_db"] == pytest.approx(1.7, abs=1e-12)


def test_distance_without_a_band_fails():
    with pytest.raises(MeasureError):
        distances({"iip3_low_dbm": -5.6}, {"iip3_model_low_dbm": -4.7,
                                             "iip3_model_high_dbm": -1.2})


@pytest.mark.parametrize("top", ["lna", "lna_reuse"])
def test_deck_takes_the_amplifier_of_its_core(given, top):
    text = deck(given, top)
    assert f"/circuits/{top}.spice\n" in text
    assert text.count("/circuits/") == 1
    assert f"\nxdut rfin rfout pd fc vdd 0 {top}\n" in text


def test_deck_writes_every_record_at_its_level(given):
    text = deck(given)
    for name, (f1, f2, p_in) in RECORDS.items():
        block = text.split(f"wrdata {name} v(rfout)")[0].rsplit("wrdata", 1)[-1]
        assert f"alter vt1 sin = [ 0 {emf(p_in):.6g} {f1:g} ]" in block
        assert f"alter vt2 sin = [ 0 {emf(p_in):.6g} {f2:g} ]" in block
    assert text.count("\ntran ") == len(RECORDS) == 4


def command(*args, netlist, **extra):
    """Run the bench on a run folder whose netlist is the given text."""
    run = netlist.parent
    (run / "header.spice").write_text("* header\n")
    env = {k: v for k, v in os.environ.items()
           if not k.startswith("SIGNOFF_") and k != "SPICE_USERINIT_DIR"}
    env.update(SIGNOFF_DIR=str(run), SIGNOFF_NETLIST=str(netlist),
               SIGNOFF_HEADER=str(run / "header.spice"), SIGNOFF_TEMP="27",
               PDK_ROOT=os.environ.get("PDK_ROOT", "/opt/pdk"), **extra)
    return subprocess.run([sys.executable, "-m", "termdualband.twotone", *args], cwd=ROOT,
                          capture_output=True, text=True, env=env)


@pytest.mark.parametrize("args, case, message", [
    (["lna_reuse_core"], "core_schematic.spice", "no subcircuit lna_reuse_core"),
    (["lna_reuse_core"], "reuse_core_schematic.spice", "no M3 in lna_reuse_core"),
    (["nocore"], "reuse_core_schematic.spice", "no core 'nocore'"),
    (["--spacing", "0"], "core_schematic.spice", "outside 0 to 1 GHz"),
    (["lna_reuse_core", "--spacing", "3e6"], "reuse_core_schematic.spice", "not a whole number")])
def test_bench_fails_before_simulating(tmp_path, args, case, message):
    text = (CASES / case).read_text()
    if case.startswith("reuse"):
        text = text.replace("xm3 y g3 vdd vdd", "xm3 y g1 vdd vdd")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(text)
    result = command(*args, netlist=netlist)
    assert result.returncode == 1 and result.stdout == ""
    assert message in result.stderr
    assert not (tmp_path / "two_tone.sp").exists()


def test_spacing_from_the_environment_reaches_the_bench(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text((CASES / "core_schematic.spice").read_text())
    result = command(netlist=netlist, SIGNOFF_SPACING="3e6")
    assert result.returncode == 1 and result.stdout == ""
    assert "at 3 MHz spacing" in result.stderr
    assert not (tmp_path / "two_tone.sp").exists()
