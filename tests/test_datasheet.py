import json
import re
import shutil
from datetime import datetime, timezone
from pathlib import Path

import pytest

from termdualband import MeasureError
from termdualband.datasheet import (Compared, Level, Macro, build, choosing, choosing_text,
                                    compression_table, count_table, count_text, fill, main,
                                    plot_counts, plot_model, read_compression, read_counts,
                                    read_near_tones, read_spacing, recommend, rows_table, spacing_at,
                                    spacing_table, spread_table, supply_table, verdict_of)
from termdualband.runs import bench_figures, printed
from signals import CASES
from test_wakeup_table import data as cascode_counts

TEMPLATE = Path(__file__).resolve().parent.parent / "doc" / "datasheet_template.md"
MACROS = ["lna", "lna_reuse"]
CORNERS = {"tt": {"name": "tt", "process": "tt", "vdd": 1.2, "temp": 27},
           "ss_hot": {"name": "ss_hot", "process": "ss", "vdd": 1.08, "temp": 85},
           "ff_hot": {"name": "ff_hot", "process": "ff", "vdd": 1.32, "temp": 85}}
GAIN = {"name": "gain", "figure": "sparam.s21_min_db", "min": 10, "unit": "dB"}
MATCH = {"name": "input_match", "figure": "sparam.s11_max_db", "max": -8, "unit": "dB"}
DESENSE = {"name": "desense", "figure": "tones.desense_db", "min": -0.5, "max": 0.5, "unit": "dB"}
IDD = {"name": "supply_current_mismatch", "figure": "supply.idd_ma", "max": 10, "unit": "mA",
       "samples": 3}
IPD = {"name": "powerdown_current", "figure": "supply.ipd_ua", "max": 2, "unit": "uA"}


def record(row, where, value):
    return {"row": row, "where": where, "value": value, "unit": "dB", "netlist": "schematic"}


def macro(name, run, records=(), locked=(), own=()):
    kind = {"lna": "cascode", "lna_reuse": "current-reuse"}[name]
    return Macro(name, kind, Path(run), f"signoff/{name}.toml", list(locked), list(own),
                 CORNERS, list(records), "PASS", datetime(2026, 1, 1, tzinfo=timezone.utc),
                 {"name": f"{name}_core", "layout": f"build/layout/{name}_core.gds"})


def line_of(table, *starts):
    start = "| " + " | ".join(starts) + " |"
    found = [line for line in table.splitlines() if line.startswith(start)]
    assert len(found) == 1, f"{start} in\n{table}"
    return [cell.strip() for cell in found[0].strip("|").split("|")]


def figures_file(folder, name, figures):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / name).write_text("".join(f"{k} = {v}\n" for k, v in figures.items()))


# Template

def test_fill_replaces_every_name():
    assert fill("a {{one}} b {{two}}", {"one": "1", "two": "2"}) == "a 1 b 2"


def test_fill_with_a_name_without_value_fails():
    with pytest.raises(MeasureError, match="names {{two}}"):
        fill("a {{one}} b {{two}}", {"one": "1"})


def test_fill_with_an_unused_value_fails():
    with pytest.raises(MeasureError, match="does not use two"):
        fill("a {{one}}", {"one": "1", "two": "2"})


def test_template_names_both_macros_and_the_plots():
    text = TEMPLATE.read_text()
    names = set(re.findall(r"\{\{([a-z0-9_]+)\}\}", text))
    assert {"locked_rows", "own_rows", "choosing", "compression", "iip3_spacing",
            "wakeup_count_table", "supply_spread", "layout"} <= names
    for plot in ("datasheet_sparams.png", "datasheet_noise.png", "datasheet_iip3.png",
                 "datasheet_wakeup.png", "datasheet_wakeup_count.png", "datasheet_model.png",
                 "lna_core_layout.png",
                 "lna_reuse_core_layout.png"):
        assert f"]({plot})" in text
    assert "## Choosing a macro" in text


# Printed figures

def test_printed_reads_figures_and_skips_other_lines(write):
    path = write("post.log", "post wakeup: reading run\nsettle_ns = 313.115\n"
                             "gain_db = -1.5e+01\nt_wake              =  2.4e-07\n")
    assert printed(path) == {"settle_ns": 313.115, "gain_db": -15.0}


def test_bench_figures_without_post_log_fail(tmp_path):
    folder = tmp_path / "spec" / "wakeup_seq" / "tt"
    folder.mkdir(parents=True)
    (folder / "run.log").write_text("wake_to_pd_ns = 87.871\n")
    with pytest.raises(MeasureError, match="no post.log or command.log"):
        bench_figures(tmp_path, "wakeup_seq", "tt")


# Rows side by side

@pytest.mark.parametrize("order", [1, -1])
def test_rows_of_both_macros_stand_together_with_their_worst_and_margin(tmp_path, order):
    cascode = [record("gain", "tt", 13.9), record("gain", "ss_hot", 11.8),
               record("gain", "ff_hot", 12.0), record("input_match", "tt", -12.0),
               record("input_match", "ss_hot", -10.2), record("input_match", "ff_hot", -9.4)]
    reuse = [record("gain", "tt", 12.0), record("gain", "ss_hot", 10.5),
             record("gain", "ff_hot", 11.0)]
    macros = [macro("lna", tmp_path, cascode[::order], [GAIN, MATCH]),
              macro("lna_reuse", tmp_path, reuse[::order], [GAIN])]
    table = rows_table(macros, "locked")
    lines = table.splitlines()
    print(table)
    assert lines[0] == ("| Row | Macro | Limit | tt | ss_hot | ff_hot | Worst | Margin | Met "
                        "| View |")
    assert [line.split("|")[1:3] for line in lines[2:]] == [
        [" gain ", " `lna` "], [" gain ", " `lna_reuse` "], [" input_match ", " `lna` "]]
    gain = line_of(table, "gain", "`lna`")
    assert gain[3:6] == ["13.9", "11.8", "12"]
    assert gain[6:9] == ["11.8 dB (ss_hot)", "1.8 dB", "yes"]
    assert line_of(table, "gain", "`lna_reuse`")[6:9] == ["10.5 dB (ss_hot)", "0.5 dB", "yes"]
    assert line_of(table, "input_match", "`lna`")[6:9] == ["-9.4 dB (ff_hot)", "1.4 dB", "yes"]


@pytest.mark.parametrize("order", [1, -1])
def test_worst_of_a_two_sided_row_is_nearest_a_limit(tmp_path, order):
    records = [record("desense", "tt", -0.1), record("desense", "ss_hot", 0.4),
               record("desense", "ff_hot", -0.3)]
    table = rows_table([macro("lna", tmp_path, records[::order], own=[DESENSE])], "own")
    assert line_of(table, "desense", "`lna`")[6:8] == ["0.4 dB (ss_hot)", "0.1 dB"]


@pytest.mark.parametrize("order", [1, -1])
def test_a_miss_is_bold_with_a_negative_margin(tmp_path, order):
    records = [record("gain", "tt sample 1", 13.0), record("gain", "tt sample 2", 9.5),
               record("gain", "tt sample 3", 12.5), record("gain", "ss_hot", 11.0)]
    cells = line_of(rows_table([macro("lna", tmp_path, records[::order], [GAIN])], "locked"),
                    "gain", "`lna`")
    assert cells[3] == "**9.5 (worst of 3 samples)**"
    assert cells[4] == "11" and cells[5] == ""
    assert cells[6:9] == ["**9.5 dB** (tt sample 2)", "-0.5 dB", "**no**"]


def test_view_follows_the_bench(tmp_path):
    rows = [{"name": "model_agreement", "figure": "model.s21_error_db", "max": 1, "unit": "dB"},
            {"name": "iip3_model_low_band", "figure": "two_tone.iip3_model_error_low_db",
             "max": 2, "unit": "dB"},
            {"name": "iip3_low_band", "figure": "two_tone.iip3_low_dbm", "min": -10,
             "unit": "dBm"}]
    records = [record("model_agreement", "tt", 0.05), record("iip3_model_low_band", "tt", 1.0),
               record("iip3_low_band", "tt", -5.6)]
    table = rows_table([macro("lna", tmp_path, records, own=rows)], "own")
    assert line_of(table, "model_agreement", "`lna`")[-1] == "model"
    assert line_of(table, "iip3_model_low_band", "`lna`")[-1] == \
        "model against joined extraction"
    assert line_of(table, "iip3_low_band", "`lna`")[-1] == "joined extraction, transient"


def test_row_without_values_fails(tmp_path):
    with pytest.raises(MeasureError, match="row input_match has no value"):
        rows_table([macro("lna", tmp_path, [record("gain", "tt", 13.9)], [GAIN, MATCH])],
                   "locked")


def test_value_at_an_unknown_corner_fails(tmp_path):
    records = [record("gain", "tt", 13.9), record("gain", "sf_cold", 12.0)]
    with pytest.raises(MeasureError, match="not a corner"):
        rows_table([macro("lna", tmp_path, records, [GAIN])], "locked")


# Currents

def supply_runs(run, corners, supplies, current):
    for corner in corners:
        for vdd in supplies:
            figures_file(run / "spec" / "supply" / f"{corner}_vdd_{vdd:g}", "post.log",
                         {"idd_ma": current(corner, vdd), "ipd_ua": 0.001})


def test_supply_table_puts_each_run_in_its_cell(tmp_path):
    supply_runs(tmp_path, CORNERS, (1.08, 1.32),
                lambda corner, vdd: round(vdd * (10 if corner == "tt" else 7), 3))
    table = supply_table([macro("lna", tmp_path)], (1.08, 1.32))
    assert line_of(table, "`lna`", "tt")[2:] == ["10.8 mA", "13.2 mA"]
    assert line_of(table, "`lna`", "ss_hot")[2:] == ["7.56 mA", "9.24 mA"]


def test_supply_table_with_a_missing_run_fails(tmp_path):
    supply_runs(tmp_path, CORNERS, (1.08,), lambda corner, vdd: 6.8)
    with pytest.raises(MeasureError, match="tt_vdd_1.32: no post.log"):
        supply_table([macro("lna", tmp_path)], (1.08, 1.32))


def sample_runs(run, samples):
    for number, (idd, ipd) in enumerate(samples, 1):
        figures_file(run / "spec" / "supply" / f"tt_sample_{number}", "post.log",
                     {"idd_ma": idd, "ipd_ua": ipd})


def test_spread_gives_mean_sigma_and_the_distance_to_the_limit(tmp_path):
    sample_runs(tmp_path, [(8.0, 0.5), (9.0, 0.25), (7.0, 0.75)])
    table = spread_table([macro("lna", tmp_path, own=[IDD, IPD])])
    print(table)
    assert line_of(table, "`lna`", "Supply current, enabled")[2:] == [
        "3", "8 mA", "1 mA", "7 mA", "9 mA", "at most 10 mA", "2 sigma"]
    assert line_of(table, "`lna`", "Power-down current")[2:] == [
        "3", "0.5 uA", "0.25 uA", "0.25 uA", "0.75 uA", "at most 2 uA", "6 sigma"]


def test_spread_of_one_sample_fails(tmp_path):
    sample_runs(tmp_path, [(8.0, 0.5)])
    with pytest.raises(MeasureError, match="1 mismatch samples at tt, too few"):
        spread_table([macro("lna", tmp_path, own=[IDD, IPD])])


# Readers of the other targets' files

def test_compression_is_read_with_a_level_above_the_sweep():
    found = read_compression(CASES / "compression.json", MACROS)
    cascode = found["lna"]
    assert cascode["run"] == "make compression" and cascode["corner"] == "tt"
    assert cascode["transistors"]["p1db_low_dbm"] == Level(value=-12.5)
    assert cascode["transistors"]["desense_by_low_dbm"] == Level(above=0.0)
    assert cascode["model"]["desense_by_high_dbm"] == Level(value=-14.0)
    assert found["lna_reuse"]["transistors"]["desense_by_high_dbm"] == Level(value=-22.5)


def edited_json(tmp_path, name, change):
    data = json.loads((CASES / name).read_text())
    change(data)
    path = tmp_path / name
    path.write_text(json.dumps(data))
    return path


@pytest.mark.parametrize("change, match", [
    (lambda d: d["lna"].pop("desense_by_low_above_dbm"), "desense_by_low_dbm is None"),
    (lambda d: d["lna_reuse"].update(p1db_high_dbm="-16.5"), "p1db_high_dbm is '-16.5'"),
    (lambda d: d["lna_reuse"].update(p1db_high_dbm=True), "p1db_high_dbm is True"),
    (lambda d: d["lna"]["model"].pop("p1db_low_dbm"), "lna model: p1db_low_dbm is None"),
    (lambda d: d["lna"].pop("model"), "lna has no model figures"),
    (lambda d: d.pop("lna_reuse"), "no entry for lna_reuse"),
    (lambda d: d["lna"].pop("view"), "lna has no view"),
])
def test_garbled_compression_fails(tmp_path, change, match):
    with pytest.raises(MeasureError, match=match):
        read_compression(edited_json(tmp_path, "compression.json", change), MACROS)


def test_missing_compression_names_the_file(tmp_path):
    with pytest.raises(MeasureError, match=r"compression.json is missing; `make compression`"):
        read_compression(tmp_path / "compression.json", MACROS)


def test_near_tones_are_read():
    found = read_near_tones(CASES / "two_tone_4mhz.json", MACROS)
    assert found["lna"]["low"] == -6.25 and found["lna"]["high"] == -2.5
    assert found["lna_reuse"]["low"] == -9.0 and found["lna_reuse"]["run"] == "make two-tone-4mhz"


@pytest.mark.parametrize("change, match", [
    (lambda d: d["lna"].update(spacing_hz=40e6), "not 4e\\+06"),
    (lambda d: d["lna_reuse"].pop("iip3_high_dbm"), "no number in iip3_high_dbm"),
    (lambda d: d["lna"].pop("corner"), "lna has no corner"),
])
def test_garbled_near_tones_fail(tmp_path, change, match):
    with pytest.raises(MeasureError, match=match):
        read_near_tones(edited_json(tmp_path, "two_tone_4mhz.json", change), MACROS)


def test_spacing_curve_is_read_and_interpolated_on_a_log_scale():
    curve = read_spacing(CASES / "iip3_spacing.txt")
    assert list(curve["spacing"]) == [1e6, 2e6, 8e6, 40e6]
    assert spacing_at(curve, 4e6, "low") == pytest.approx(-6.0)
    assert spacing_at(curve, 4e6, "high") == pytest.approx(-3.0)
    assert spacing_at(curve, 40e6, "low") == -4.5 and spacing_at(curve, 1e6, "high") == -4.0
    with pytest.raises(MeasureError, match="outside"):
        spacing_at(curve, 50e6, "low")


@pytest.mark.parametrize("change, match", [
    (lambda lines: ["spacing iip3_low_dbm iip3_high_dbm"] + lines[1:], "header"),
    (lambda lines: lines[:2] + ["2.0e+06 -7.0 nan"] + lines[3:], "line 3 is not three"),
    (lambda lines: lines[:2] + ["2.0e+06 -7.0"] + lines[3:], "line 3 is not three"),
    (lambda lines: [lines[0], lines[2], lines[1]] + lines[3:], "do not rise"),
    (lambda lines: lines[:-1], "not 1e\\+06 to 4e\\+07"),
    (lambda lines: lines[:1], "0 spacings"),
])
def test_garbled_spacing_curve_fails(write, change, match):
    lines = (CASES / "iip3_spacing.txt").read_text().splitlines()
    with pytest.raises(MeasureError, match=match):
        read_spacing(write("iip3_spacing.txt", "\n".join(change(lines)) + "\n"))


def test_missing_spacing_curve_names_the_file(tmp_path):
    with pytest.raises(MeasureError, match="iip3_spacing.txt is missing"):
        read_spacing(tmp_path / "iip3_spacing.txt")


def test_reuse_count_table_without_a_cascode_gate_is_read():
    data = read_counts(CASES / "wakeup_reuse.json")
    assert recommend(data) == 2
    assert data["cells"][1, "ss_cold"]["settle_ns"] == 95.0


@pytest.mark.parametrize("reverse", [False, True])
def test_recommendation_agrees_with_the_wakeup_table(tmp_path, reverse):
    data = cascode_counts()
    if reverse:
        data["results"] = data["results"][::-1]
    path = tmp_path / "wakeup.json"
    path.write_text(json.dumps(data))
    assert recommend(read_counts(path)) == 2


@pytest.mark.parametrize("change, match", [
    (lambda d: d["results"].pop(), "no result for count 3 at ss_cold"),
    (lambda d: d["results"].append(d["results"][0]), "two results at count 0, tt"),
    (lambda d: d["results"][2].update(settle_ns=None), "settle_ns is None"),
    (lambda d: d["rows"].append({"name": "vcas_at_fc_release_sequenced",
                                 "figure": "vcas_step_mv", "max": 20}),
     "vcas_step_mv is None"),
    (lambda d: d["rows"][0].pop("max"), "row fast_wakeup_sequenced is not read"),
    (lambda d: d.pop("results"), "not a wake-up table"),
])
def test_garbled_count_table_fails(tmp_path, change, match):
    with pytest.raises(MeasureError, match=match):
        read_counts(edited_json(tmp_path, "wakeup_reuse.json", change))


def test_missing_count_table_names_the_file(tmp_path):
    with pytest.raises(MeasureError, match="wakeup_reuse.json is missing; `make wakeup-table`"):
        read_counts(tmp_path / "wakeup_reuse.json")


# Linearity and compression tables

def two_tone_run(run, low, high):
    figures_file(run / "spec" / "two_tone" / "tt", "command.log",
                 {"iip3_low_dbm": low, "iip3_low_m25_dbm": low - 1, "im3_slope_low": 3.1,
                  "iip3_high_dbm": high, "iip3_high_m25_dbm": high - 1, "im3_slope_high": 3.2})


def test_spacing_table_puts_each_transistor_run_beside_the_model(tmp_path):
    two_tone_run(tmp_path, -5.5, -2.0)
    macros = [macro("lna", tmp_path)]
    curves = {"lna": {"tt": read_spacing(CASES / "iip3_spacing.txt")}}
    near = read_near_tones(CASES / "two_tone_4mhz.json", ["lna"])
    table = spacing_table(macros, curves, near)
    print(table)
    assert line_of(table, "`lna`", "low", "4 MHz")[3:6] == ["-6.25 dBm", "-6 dBm", "0.25 dB"]
    assert line_of(table, "`lna`", "low", "40 MHz")[3:6] == ["-5.5 dBm", "-4.5 dBm", "1 dB"]
    assert line_of(table, "`lna`", "high", "4 MHz")[3:6] == ["-2.5 dBm", "-3 dBm", "-0.5 dB"]
    assert "make two-tone-4mhz" in line_of(table, "`lna`", "high", "4 MHz")[6]
    assert "two_tone" in line_of(table, "`lna`", "high", "40 MHz")[6]


def test_spacing_table_without_the_40_mhz_run_fails(tmp_path):
    curves = {"lna": {"tt": read_spacing(CASES / "iip3_spacing.txt")}}
    near = read_near_tones(CASES / "two_tone_4mhz.json", ["lna"])
    with pytest.raises(MeasureError, match="two_tone/tt: no post.log or command.log"):
        spacing_table([macro("lna", tmp_path)], curves, near)


def test_compression_table_gives_model_less_transistors(tmp_path):
    folder = tmp_path / "spec" / "model" / "tt"
    folder.mkdir(parents=True)
    shutil.copyfile(CASES / "model_command.log", folder / "command.log")
    compression = read_compression(CASES / "compression.json", MACROS)
    table = compression_table([macro("lna", tmp_path)], compression)
    print(table)
    assert line_of(table, "`lna`", "Input P1dB, 2.44 GHz")[2:] == [
        "-12.5 dBm", "-11.5 dBm", "1 dB", "-11.5 dBm"]
    assert line_of(table, "`lna`", "Input P1dB, 5.25 GHz")[4] == "-0.5 dB"
    assert line_of(table, "`lna`", "2.44 GHz tone for 1 dB less gain at 5.25 GHz")[2:5] == [
        "above 0 dBm", "-4 dBm", "not reached in a sweep"]


def test_compression_table_without_the_model_prints_fails(tmp_path):
    figures_file(tmp_path / "spec" / "model" / "tt", "command.log", {"s21_error_db": 0.05})
    compression = read_compression(CASES / "compression.json", MACROS)
    with pytest.raises(MeasureError, match="model/tt: model printed no p1db_model_low_dbm"):
        compression_table([macro("lna", tmp_path)], compression)


# Wake-up against the count

def counts_of_both(tmp_path):
    path = tmp_path / "wakeup.json"
    path.write_text(json.dumps(cascode_counts()))
    return {"lna": read_counts(path), "lna_reuse": read_counts(CASES / "wakeup_reuse.json")}


def test_count_table_sets_both_macros_side_by_side(tmp_path):
    macros = [macro("lna", tmp_path), macro("lna_reuse", tmp_path)]
    table = count_table(macros, counts_of_both(tmp_path))
    print(table)
    assert line_of(table, "0")[1:] == [
        "0 ns", "213 ns (ss_cold)", "misses fast_wakeup_sequenced, vcas_at_fc_release_sequenced",
        "230 ns (ss_cold)", "misses fast_wakeup_sequenced"]
    assert line_of(table, "2")[2:] == ["70 ns (ss_cold)", "all kept", "66 ns (ss_cold)",
                                       "all kept"]
    assert line_of(table, "15")[4] == "not run"


def test_count_text_names_each_recommendation_and_its_run(tmp_path):
    macros = [macro("lna", tmp_path), macro("lna_reuse", tmp_path)]
    text = count_text(macros, counts_of_both(tmp_path),
                      {"lna": "doc/wakeup.json", "lna_reuse": "doc/wakeup_reuse.json"})
    assert "For `lna` set count to 2 (62.5 ns of fast charge)" in text
    assert "For `lna_reuse` set count to 2" in text and "(66 ns at ss_cold)" in text
    assert "`build/wakeup_table_reuse`" in text
    assert "That run holds counts 0, 1, 2, 3 at tt, ss_cold only." in text


def test_count_plot_is_small_and_names_its_runs(tmp_path):
    macros = [macro("lna", tmp_path), macro("lna_reuse", tmp_path)]
    out = tmp_path / "datasheet_wakeup_count.png"
    title = plot_counts(macros, counts_of_both(tmp_path), out)
    size = out.stat().st_size
    print(f"count plot: {size} bytes")
    assert out.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n" and size < 60e3
    assert "joined extraction" in title


# Choosing a macro

@pytest.mark.parametrize("higher_better, first, second, want", [
    (True, 16.4, 13.6, "lna"), (True, 13.6, 16.4, "lna_reuse"),
    (False, 10.3, 5.1, "lna_reuse"), (False, 5.1, 10.3, "lna"), (True, 3.0, 3.0, None)])
def test_leader_follows_the_better_direction(higher_better, first, second, want):
    item = Compared("x", "x", "dB", {"lna": Level(value=first), "lna_reuse": Level(value=second)},
                    higher_better)
    assert item.leader() == want


@pytest.mark.parametrize("reached, want", [(-5.0, "lna"), (3.0, None)])
def test_leader_with_a_level_above_a_sweep(reached, want):
    item = Compared("x", "x", "dBm", {"lna": Level(above=0.0), "lna_reuse": Level(value=reached)},
                    True)
    assert item.leader() == want


def compared(power=(10.3, 5.1)):
    return [Compared("Burst power", "burst power", "mW",
                     {"lna": Level(value=power[0]), "lna_reuse": Level(value=power[1])}, False,
                     "supply bench"),
            Compared("Gain", "gain", "dB",
                     {"lna": Level(value=16.4), "lna_reuse": Level(value=13.6)}, True,
                     "worst corner"),
            Compared("IIP3 at 2.44 GHz", "IIP3 in the low band", "dBm",
                     {"lna": Level(value=-5.6), "lna_reuse": Level(value=-8.8)}, True, "tt")]


def test_choosing_table_names_the_better_macro(tmp_path):
    macros = [macro("lna", tmp_path), macro("lna_reuse", tmp_path)]
    table = choosing(macros, compared())
    print(table)
    assert line_of(table, "Burst power (supply bench)")[1:] == ["10.3 mW", "5.1 mW",
                                                                "`lna_reuse`"]
    assert line_of(table, "Gain (worst corner)")[3] == "`lna`"


def test_choosing_text_follows_what_each_macro_leads(tmp_path):
    macros = [macro("lna", tmp_path, [record("gain", "tt", 13.0)], [GAIN]),
              macro("lna_reuse", tmp_path, [record("gain", "tt", 9.0)], [GAIN])]
    text = choosing_text(macros, compared())
    print(text)
    assert "`lna` does better in gain and IIP3 in the low band." in text
    assert "`lna_reuse` does better in burst power." in text
    assert "Choose `lna_reuse` where the power drawn in each burst sets your budget" in text
    assert "still meet your link budget, and `lna` otherwise." in text
    assert "`lna_reuse` misses the rows gain" in text and "`lna` misses" not in text
    assert "Both macros meet" not in text


def test_choosing_text_of_a_macro_that_leads_everything(tmp_path):
    macros = [macro("lna", tmp_path), macro("lna_reuse", tmp_path)]
    text = choosing_text(macros, compared(power=(5.1, 10.3)))
    assert "`lna` does better in burst power, gain and IIP3 in the low band." in text
    assert "`lna` does better in every figure" in text and "Choose" not in text
    assert "Both macros meet every gating row at every corner." in text


# Whole datasheet: a missing input stops it

def fake_run(tmp_path, name):
    """A run folder with one row at tt and its configuration."""
    limits = tmp_path / f"{name}.limits.toml"
    limits.write_text('[[corner]]\nname = "tt"\nprocess = "tt"\nvdd = 1.2\ntemp = 27\n\n'
                      '[[spec]]\nname = "gain"\nfigure = "sparam.s21_min_db"\nmin = 10\n')
    config = tmp_path / f"{name}.toml"
    config.write_text(f'include = "{limits}"\n\n[[cell]]\nname = "{name}_core"\n'
                      f'layout = "{tmp_path / name}_core.gds"\n')
    run = tmp_path / "runs" / name
    (run / "spec").mkdir(parents=True, exist_ok=True)
    (run / "report.json").write_text(f'{{"name": "{name}", "verdict": "PASS"}}')
    (run / "spec" / "values.csv").write_text("row,where,value,unit,netlist\n"
                                             "gain,tt,13.9,dB,schematic\n")
    return [str(run), str(config)]


@pytest.mark.parametrize("present, missing", [
    ([], "compression.json"),
    (["compression.json"], "two_tone_4mhz.json"),
    (["compression.json", "two_tone_4mhz.json", "wakeup.json"], "wakeup_reuse.json"),
    (["compression.json", "two_tone_4mhz.json", "wakeup.json", "wakeup_reuse.json"],
     "spec/model/tt/iip3_spacing.txt"),
])
def test_datasheet_stops_at_a_missing_input(tmp_path, capsys, present, missing):
    doc = tmp_path / "doc"
    doc.mkdir()
    (doc / "wakeup.json").write_text(json.dumps(cascode_counts()))
    for name in present:
        if not (doc / name).exists():
            shutil.copyfile(CASES / name, doc / name)
    argv = fake_run(tmp_path, "lna") + fake_run(tmp_path, "lna_reuse")
    assert main(argv + ["--doc", str(doc), "--touchstone", str(tmp_path / "s2p")]) == 1
    error = capsys.readouterr().err
    print(error)
    assert missing in error and "datasheet: error:" in error
    assert not (doc / "datasheet.md").exists()


def test_datasheet_takes_one_run_of_each_macro(tmp_path):
    with pytest.raises(MeasureError, match="one run of each"):
        build([fake_run(tmp_path, "lna"), fake_run(tmp_path, "lna")], tmp_path, tmp_path,
              tmp_path / "s2p")


def test_runs_given_in_the_wrong_order_fail(tmp_path):
    cascode, reuse = fake_run(tmp_path, "lna"), fake_run(tmp_path, "lna_reuse")
    with pytest.raises(MeasureError, match="a run of 'lna_reuse', not of lna"):
        build([[reuse[0], cascode[1]], [cascode[0], reuse[1]]], tmp_path, tmp_path,
              tmp_path / "s2p")


def test_run_folder_without_report_fails(tmp_path):
    run, config = fake_run(tmp_path, "lna")
    (Path(run) / "report.json").unlink()
    with pytest.raises(MeasureError, match="report.json: missing"):
        build([[run, config], fake_run(tmp_path, "lna_reuse")], tmp_path, tmp_path,
              tmp_path / "s2p")


# Verdict

def test_verdict_is_read(write):
    assert verdict_of(write("report.json", '{"verdict": "OPEN", "checks": []}')) == "OPEN"


@pytest.mark.parametrize("text", ['{"verdict": "MAYBE"}', '{"checks": []}', "SIGNOFF PASS"])
def test_garbled_report_fails(write, text):
    with pytest.raises(MeasureError):
        verdict_of(write("report.json", text))


# Model plot

def model_run(tmp_path, name, columns=7, iip3=True):
    """A run folder with the model bench's curves at each corner and the two_tone figures at tt;
    the transistor S-parameters are the reader's test network."""
    run = tmp_path / name
    for corner in CORNERS:
        folder = run / "spec" / "model" / corner
        folder.mkdir(parents=True)
        rows = ["frequency s21_db s11_db s22_db s12_db nf_db iip3_dbm"]
        for f in (2e9, 4e9, 6e9):
            rows.append(" ".join([f"{f:e}"] + ["1.0"] * (columns - 1)))
        (folder / "model.txt").write_text("\n".join(rows) + "\n")
        shutil.copyfile(CASES / "twoport.s2p", folder / "tr.s2p")
    figures = {"iip3_low_dbm": -8.5, "iip3_high_dbm": -6.5} if iip3 else {"iip3_low_dbm": -8.5}
    figures_file(run / "spec" / "two_tone" / "tt", "command.log", figures)
    return macro(name, run)


def test_model_plot_of_both_macros(tmp_path):
    out = tmp_path / "datasheet_model.png"
    plot_model([model_run(tmp_path, "lna"), model_run(tmp_path, "lna_reuse")], out)
    assert out.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n" and out.stat().st_size < 150e3


@pytest.mark.parametrize("columns, iip3, message", [(6, True, "6 columns, not 7"),
                                                     (7, False, "printed no iip3_high_dbm")])
def test_model_plot_of_a_garbled_run_fails(tmp_path, columns, iip3, message):
    bad = model_run(tmp_path, "lna_reuse", columns, iip3)
    with pytest.raises(MeasureError, match=message):
        plot_model([model_run(tmp_path, "lna"), bad], tmp_path / "datasheet_model.png")
