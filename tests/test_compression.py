import json
import math
import re

import numpy as np
import pytest

from signals import CASES
from termdualband import MeasureError, compression
from termdualband.compression import (LEVELS, MODEL, REFERENCE, SWEEPS, Sweep, collect, deck,
                                      document, one_db_point, probe_linearity, settle_check,
                                      sweep_figures, tones_of, used_records, version_entry)

ROOT = CASES.parent.parent
RATIO = 10 ** (-1 / 20)
K1 = 5.0
K3 = -250.0
WEIGHTS = {2.44e9: 1.0, 5.25e9: 0.5}


def cubic_p1db(k1=K1, k3=K3, weight=1.0):
    """Available power in dBm where y = k1 x + k3 x^3 compresses one tone by 1 dB, with x the
    matched input voltage times weight: the fundamental is k1 A (1 + 3/4 (k3 / k1) A^2)."""
    amplitude2 = (1 - RATIO) * 4 / 3 * k1 / abs(k3) / weight**2
    return 10 * math.log10(amplitude2 / (2 * 50) / 1e-3)


def cubic_desense(probe_dbm, k1=K1, k3=K3, weight=1.0, probe_weight=1.0):
    """Strong-tone power in dBm that takes 1 dB off a probe: the probe's fundamental is
    k1 a (1 + 3/2 (k3 / k1) B^2 + 3/4 (k3 / k1) a^2)."""
    probe2 = 2 * 50 * 10 ** (probe_dbm / 10) * 1e-3 * probe_weight**2
    own = 1 - 0.75 * abs(k3) / k1 * probe2
    amplitude2 = (1 - RATIO) * own / (1.5 * abs(k3) / k1) / weight**2
    return 10 * math.log10(amplitude2 / (2 * 50) / 1e-3)


def fake_ngspice(step=4e-12, k1=K1, k3=K3, weights=WEIGHTS, ran=None):
    """A stand-in for run_deck: the deck's tones through y = k1 x + k3 x^3, with each tone
    weighted by its frequency before the cubic, written where the deck's wrdata says."""
    def run(folder, name, text, bench):
        sources = re.findall(r"^vt\d \S+ \S+ 0 sin\(0 (\S+) (\S+)\)$", text, re.M)
        stop, start = map(float, re.search(r"^tran 1p (\S+) (\S+) ", text, re.M).groups())
        record = re.search(r"^wrdata (\S+) v\(rfout\)$", text, re.M)[1]
        assert record == f"{name}.txt"
        t = np.arange(start, stop + step / 2, step)
        x = sum(weights[float(freq)] * float(emf) / 2 * np.sin(2 * np.pi * float(freq) * t + 0.4)
                for emf, freq in sources)
        y = 0.3 + k1 * x + k3 * x**3
        np.savetxt(folder / record, np.column_stack([t, y]), header="time v(rfout)",
                   comments="")
        if ran is not None:
            ran.append(name)
    return run


@pytest.fixture
def bench(tmp_path, monkeypatch):
    """A run folder with the cascode core's netlist and the ngspice stand-in."""
    netlist = tmp_path / "cells.spice"
    netlist.write_text((CASES / "core_schematic.spice").read_text())
    (tmp_path / "header.spice").write_text("* header\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("PDK_ROOT", "/unused")
    monkeypatch.setattr(compression, "spiceinit", lambda: "* start-up\n")
    monkeypatch.setattr(compression, "buffer_cells", lambda root: "* buffers\n")
    ran = []
    monkeypatch.setattr(compression, "run_deck", fake_ngspice(ran=ran))
    return tmp_path, ran


def test_closed_forms_of_the_cubic():
    print(f"p1db {cubic_p1db():.3f} dBm, desense {cubic_desense(REFERENCE):.3f} dBm")
    assert cubic_p1db() == pytest.approx(-15.376, abs=1e-3)
    assert cubic_p1db() - cubic_desense(-100.0) == pytest.approx(10 * math.log10(2), abs=1e-6)


def test_bench_on_a_known_cubic(bench):
    folder, ran = bench
    result = compression.measure(["lna_core"])
    print({name: round(value, 3) for name, value in result.items()})

    # each band's gain and 1 dB point; the high band has half the drive into the cubic
    assert result["gain_low_db"] == pytest.approx(20 * math.log10(K1), abs=0.01)
    assert result["gain_high_db"] == pytest.approx(20 * math.log10(K1 / 2), abs=0.01)
    assert result["p1db_low_dbm"] == pytest.approx(cubic_p1db(), abs=0.02)
    assert result["p1db_high_dbm"] == pytest.approx(cubic_p1db(weight=0.5), abs=0.02)
    assert result["desense_by_low_dbm"] == pytest.approx(
        cubic_desense(REFERENCE, probe_weight=0.5), abs=0.02)
    assert result["desense_by_high_dbm"] == pytest.approx(
        cubic_desense(REFERENCE, weight=0.5), abs=0.02)

    # the probe is small-signal, and a memoryless cubic does not care about settling
    assert 0 < result["probe_linearity_low_db"] < 0.1
    assert result["probe_linearity_high_db"] < result["probe_linearity_low_db"] / 3
    assert result["settle_shift_db"] < 0.01 and result["settle_gain_shift_db"] < 0.01
    assert result["p1db_low_long_dbm"] == pytest.approx(result["p1db_low_dbm"], abs=0.01)

    # each sweep stops at its first level past 1 dB
    assert "low_m14" in ran and "low_m12" not in ran
    assert "high_m8" in ran and "high_m6" not in ran
    assert "low_m14_long" in ran and "low_m16_long" in ran and "low_m40_long" in ran
    assert "low_m18_long" not in ran
    table = (folder / "compression.txt").read_text().splitlines()
    assert table[0] == "record gain_db" and len(table) == len(ran) + 1


def test_bench_records_a_figure_above_the_sweep(bench, monkeypatch):
    folder, ran = bench
    monkeypatch.setattr(compression, "run_deck", fake_ngspice(k3=-0.5, ran=ran))
    result = compression.measure(["lna_core"])
    for sweep in SWEEPS:
        assert f"{sweep.figure}_dbm" not in result
        assert result[f"{sweep.figure}_above_dbm"] == LEVELS[-1] == 0
    assert "low_m0_long" in ran and "high_by_low_m0_long" in ran
    assert result["settle_shift_db"] == 0


def test_probe_that_is_not_small_signal_fails(bench, monkeypatch):
    monkeypatch.setattr(compression, "run_deck", fake_ngspice(k3=-5000.0))
    with pytest.raises(MeasureError, match="not small-signal"):
        compression.measure(["lna_core"])


def test_garbled_record_fails(bench, monkeypatch):
    folder, _ = bench
    good = fake_ngspice()

    def garbled(run, name, text, bench_name):
        good(run, name, text, bench_name)
        if name == "high_by_low_m30":
            (run / f"{name}.txt").write_text("time v(rfout)\n0 0.1\n1e-9 garbled\n")
    monkeypatch.setattr(compression, "run_deck", garbled)
    with pytest.raises(MeasureError, match="high_by_low_m30"):
        compression.measure(["lna_core"])


def test_missing_record_fails(bench, monkeypatch):
    def silent(run, name, text, bench_name):
        pass
    monkeypatch.setattr(compression, "run_deck", silent)
    with pytest.raises(MeasureError, match="low_m40.txt"):
        compression.measure(["lna_core"])


def test_short_record_fails(bench, monkeypatch):
    original = compression.deck
    monkeypatch.setattr(compression, "deck", lambda *args: original(*args).replace(
        "tran 1p 1.5e-07", "tran 1p 1.2e-07"))
    with pytest.raises(MeasureError, match="outside the record"):
        compression.measure(["lna_core"])


def test_one_db_point_of_a_cubic_is_exact():
    # r = 1 - c P in mW reaches the ratio of 1 dB at (1 - RATIO) / c
    c = 2.0
    sweep = [(level, 17.0 + 20 * math.log10(1 - c * 10 ** (level / 10)))
             for level in (-30.0, -20.0, -10.0, -5.0)]
    found = one_db_point((0.0, 17.0), sweep)
    assert found == pytest.approx(10 * math.log10((1 - RATIO) / c), abs=1e-9)
    assert found == pytest.approx(-12.646, abs=1e-3)

    # from a reference at -40 dBm the ratio is taken against that level's own gain
    found = one_db_point((1e-4, 17.0 + 20 * math.log10(1 - c * 1e-4)), sweep)
    assert found == pytest.approx(10 * math.log10((1 - RATIO * (1 - c * 1e-4)) / c), abs=1e-9)


def test_one_db_point_takes_the_first_fall_after_expansion():
    sweep = [(-30.0, 10.5), (-20.0, 8.5), (-10.0, 10.2), (0.0, 7.0)]
    found = one_db_point((0.0, 10.0), sweep)
    assert -30.0 < found < -20.0
    assert one_db_point((0.0, 10.0), [(-30.0, 9.5), (-20.0, 9.2)]) is None


def test_one_db_point_on_a_level():
    assert one_db_point((0.0, 10.0), [(-30.0, 9.5), (-20.0, 9.0), (-10.0, 5.0)]) == \
        pytest.approx(-20.0, abs=1e-9)


@pytest.mark.parametrize("sweep", [[], [(-20.0, 9.0), (-30.0, 8.0)], [(-20.0, float("nan"))],
                                   [(-20.0, 9.0), (-20.0, 8.0)]])
def test_one_db_point_of_a_garbled_sweep_fails(sweep):
    with pytest.raises(MeasureError):
        one_db_point((0.0, 10.0), sweep)


def test_one_db_point_below_the_reference_fails():
    with pytest.raises(MeasureError):
        one_db_point((1.0, 10.0), [(-10.0, 8.0)])


def gains_of(sweep, reference, fall):
    """{record: gain}: the reference and the sweep's levels, falling by fall(level) dB."""
    gains = {sweep.reference(): reference}
    for level in LEVELS:
        gains[sweep.record(level)] = reference - fall(level)
        if fall(level) >= 1:
            break
    return gains


def test_sweep_figures_and_their_records():
    sweep = Sweep("desense_by_low", "low", "high")
    gains = gains_of(sweep, 14.0, lambda level: 0.0 if level < -20 else 3.0)
    assert sweep.reference() == "high_m40.txt"
    found = sweep_figures(gains, sweep)
    assert -22.0 < found["desense_by_low_dbm"] < -20.0
    assert used_records(gains, sweep) == ["high_m40.txt", "high_by_low_m22.txt",
                                          "high_by_low_m20.txt"]


def test_sweep_that_stops_short_of_the_top_fails():
    sweep = Sweep("p1db_high", "high", None)
    gains = {"high_m40.txt": 14.0, "high_m34.txt": 14.0, "high_m32.txt": 13.9}
    with pytest.raises(MeasureError, match="short of 0 dBm"):
        sweep_figures(gains, sweep)


def test_probe_linearity_of_each_band():
    gains = {"low_m40.txt": 19.6, "low_m34.txt": 19.55, "high_m40.txt": 16.8,
             "high_m34.txt": 16.82}
    found = probe_linearity(gains)
    assert found["probe_linearity_low_db"] == pytest.approx(0.05, abs=1e-9)
    assert found["probe_linearity_high_db"] == pytest.approx(0.02, abs=1e-9)


def all_gains(falls):
    gains = {}
    for sweep in SWEEPS:
        gains.update(gains_of(sweep, 15.0, falls[sweep.figure]))
    return gains


FALLS = {"p1db_low": lambda level: max(0.0, (level + 20) / 3),
         "p1db_high": lambda level: max(0.0, (level + 14) / 3),
         "desense_by_low": lambda level: max(0.0, (level + 26) / 3),
         "desense_by_high": lambda level: max(0.0, (level + 22) / 3)}


@pytest.mark.parametrize("order", [1, -1])
def test_settle_check_reports_the_largest_move(order):
    gains = all_gains(FALLS)
    moves = {"low_m16.txt": 0.3, "high_by_low_m22.txt": -0.1}
    names = list(dict.fromkeys(n for sweep in SWEEPS for n in used_records(gains, sweep)))
    long_gains = {name.replace(".txt", "_long.txt"): gains[name] + moves.get(name, 0.0)
                  for name in names[::order]}
    found = settle_check(gains, long_gains)
    assert found["settle_gain_shift_db"] == pytest.approx(0.3, abs=1e-9)
    shifts = {sweep.figure: abs(found[f"{sweep.figure}_long_dbm"]
                                - sweep_figures(gains, sweep)[f"{sweep.figure}_dbm"])
              for sweep in SWEEPS}
    assert shifts["p1db_high"] == 0 and shifts["desense_by_high"] == 0
    assert shifts["p1db_low"] > shifts["desense_by_low"] > 0
    assert found["settle_shift_db"] == pytest.approx(shifts["p1db_low"], abs=1e-12)


def test_settle_check_without_reruns_fails():
    with pytest.raises(MeasureError):
        settle_check(all_gains(FALLS), {})


def test_names_and_tones_of_the_records():
    assert Sweep("p1db_low", "low", None).record(0.0) == "low_m0.txt"
    assert tones_of("high_by_low_m24_long.txt") == [("low", -24.0), ("high", REFERENCE)]
    assert tones_of("low_m40.txt") == [("low", -40.0)]


def test_deck_of_a_probe_and_a_strong_tone(given):
    text = deck(given, "lna_reuse", [("low", -10.0), ("high", -40.0)], 50e-9, "x.txt")
    assert "\nvt1 sig tone1 0 sin(0 0.2 2.44e+09)\n" in text
    assert "\nvt2 tone1 0 0 sin(0 0.00632456 5.25e+09)\n" in text
    assert "\ntran 1p 1.5e-07 4.9e-08 2e-12\n" in text
    assert "\nxdut rfin rfout pd fc vdd 0 lna_reuse\n" in text
    assert "/circuits/lna_reuse.spice\n" in text and "wrdata x.txt v(rfout)" in text


# Document

def bench_log(figures):
    return "".join(f"{name} = {value}\n" for name, value in figures.items())


TRANSISTORS = {"gain_low_db": 19.6, "gain_high_db": 16.8, "probe_linearity_low_db": 0.02,
               "probe_linearity_high_db": 0.01, "settle_shift_db": 0.004,
               "settle_gain_shift_db": 0.003, "settle_ns": 50, "settle_long_ns": 100,
               "p1db_low_dbm": -15.2, "p1db_high_dbm": -11.0, "desense_by_low_dbm": -19.5,
               "desense_by_high_above_dbm": 0}
MODEL_FIGURES = {"p1db_model_low_dbm": -14.7, "p1db_model_high_dbm": -11.4,
                 "desense_model_by_low_dbm": -18.9, "desense_model_by_high_dbm": 1.5}


def write_runs(root, transistors=TRANSISTORS, model=MODEL_FIGURES):
    for version in ("lna", "lna_reuse"):
        folder = root / version / "spec" / "compression" / "tt"
        folder.mkdir(parents=True)
        (folder / "command.log").write_text(bench_log(transistors))
        folder = root / f"{version}_model" / "spec" / "model" / "tt"
        folder.mkdir(parents=True)
        (folder / "command.log").write_text(bench_log({"s21_error_db": 0.05, **model}))


def test_entry_of_a_version():
    entry = version_entry(TRANSISTORS, MODEL_FIGURES, "lna")
    assert entry["run"] == "make compression" and entry["view"] == "joined extraction"
    assert entry["corner"] == "tt"
    assert entry["p1db_low_dbm"] == -15.2 and entry["desense_by_low_dbm"] == -19.5
    assert entry["desense_by_high_dbm"] is None and entry["desense_by_high_above_dbm"] == 0
    assert "p1db_low_above_dbm" not in entry
    assert entry["model"] == {"p1db_low_dbm": -14.7, "p1db_high_dbm": -11.4,
                              "desense_by_low_dbm": -18.9, "desense_by_high_dbm": 1.5}


def test_documents_from_runs(tmp_path):
    write_runs(tmp_path)
    data, checks = collect(tmp_path)
    text = json.dumps(data)
    assert json.loads(text)["lna_reuse"]["desense_by_high_dbm"] is None
    page = document(data, checks, "commit abc1234")
    line = next(row for row in page.splitlines() if row.startswith("| Input 1 dB compression, "
                                                                    "one tone at 2.44"))
    assert "-15.20 dBm | -14.70 dBm | 0.50 dB |" in line
    line = next(row for row in page.splitlines() if row.startswith("| 5.25 GHz tone"))
    assert "not reached up to 0 dBm | 1.50 dBm |  |" in line
    assert "make compression" in page and "commit abc1234" in page
    assert "not reached, the gain had not fallen" in page and "at most 0.004 dB" in page


@pytest.mark.parametrize("name", list(MODEL.values()))
def test_missing_model_figure_fails(tmp_path, name):
    write_runs(tmp_path, model={k: v for k, v in MODEL_FIGURES.items() if k != name})
    with pytest.raises(MeasureError, match=name):
        collect(tmp_path)


@pytest.mark.parametrize("change", [{"p1db_low_above_dbm": 0}, {"p1db_low_dbm": None}])
def test_both_or_neither_transistor_figure_fails(tmp_path, change):
    figures = {k: v for k, v in {**TRANSISTORS, **change}.items() if v is not None}
    write_runs(tmp_path, transistors=figures)
    with pytest.raises(MeasureError, match="p1db_low"):
        collect(tmp_path)


@pytest.mark.parametrize("garbled, message", [("-11.4 dBm", "p1db_model_high_dbm"),
                                               ("-11.4.2", "-11.4.2")])
def test_garbled_or_missing_run_fails(tmp_path, garbled, message):
    write_runs(tmp_path)
    log = tmp_path / "lna_model" / "spec" / "model" / "tt" / "command.log"
    log.write_text(log.read_text().replace("p1db_model_high_dbm = -11.4",
                                           f"p1db_model_high_dbm = {garbled}"))
    with pytest.raises(MeasureError, match=message):
        collect(tmp_path)
    log.unlink()
    with pytest.raises(MeasureError, match="command.log"):
        collect(tmp_path)


def test_missing_check_figure_fails(tmp_path):
    write_runs(tmp_path, transistors={k: v for k, v in TRANSISTORS.items()
                                      if k != "settle_shift_db"})
    with pytest.raises(MeasureError, match="settle_shift_db"):
        collect(tmp_path)
