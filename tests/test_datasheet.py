import re
from pathlib import Path

import pytest

from termdualband import MeasureError
from termdualband.datasheet import (count_values, fill, iip3_table, plot_wakeup_count,
                                    pulse_titles, rows_table, supply_table, verdict_of)
from termdualband.runs import bench_figures, printed
from test_wakeup_table import data as count_data

TEMPLATE = Path(__file__).resolve().parent.parent / "doc" / "datasheet_template.md"

CORNERS = ["tt", "ss_hot", "ff_hot"]
GAIN = {"name": "gain", "figure": "sparam.s21_min_db", "min": 10, "unit": "dB"}
MATCH = {"name": "input_match", "figure": "sparam.s11_max_db", "max": -8, "unit": "dB"}
DESENSE = {"name": "desense", "figure": "tones.desense_db", "min": -0.5, "max": 0.5, "unit": "dB"}


def record(row, where, value):
    return {"row": row, "where": where, "value": value, "unit": "dB", "netlist": "schematic"}


def line_of(table, name):
    found = [line for line in table.splitlines() if line.startswith(f"| {name} ")]
    assert len(found) == 1
    return [cell.strip() for cell in found[0].strip("|").split("|")]


# Template

def test_fill_replaces_every_name():
    assert fill("a {{one}} b {{two}}", {"one": "1", "two": "2"}) == "a 1 b 2"


def test_fill_takes_names_with_digits():
    assert fill("{{iip3}} and {{s21}}", {"iip3": "-5", "s21": "16"}) == "-5 and 16"


def test_fill_with_a_name_without_value_fails():
    with pytest.raises(MeasureError, match="names {{two}}"):
        fill("a {{one}} b {{two}}", {"one": "1"})


def test_fill_with_an_unused_value_fails():
    with pytest.raises(MeasureError, match="does not use two"):
        fill("a {{one}}", {"one": "1", "two": "2"})


# Printed figures

def test_printed_reads_figures_and_skips_other_lines(write):
    path = write("post.log", "post wakeup: reading run\nsettle_ns = 313.115\n"
                             "gain_db = -1.5e+01\nt_wake              =  2.4e-07\n")
    assert printed(path) == {"settle_ns": 313.115, "gain_db": -15.0}


def test_printed_without_figures_fails(write):
    with pytest.raises(MeasureError, match="no figures"):
        printed(write("post.log", "Traceback (most recent call last):\nsettle_ns: 313\n"))


def test_printed_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="cannot read"):
        printed(tmp_path / "post.log")


def test_bench_figures_merge_the_deck_and_the_post_script(tmp_path):
    folder = tmp_path / "spec" / "wakeup_seq" / "tt"
    folder.mkdir(parents=True)
    (folder / "run.log").write_text("wake_to_pd_ns = 8.7871e+01\nfc_count = 1.0e+01\n")
    (folder / "post.log").write_text("settle_ns = 313.115\n")
    got = bench_figures(tmp_path, "wakeup_seq", "tt")
    assert got == {"wake_to_pd_ns": 87.871, "fc_count": 10.0, "settle_ns": 313.115}


def test_bench_figures_without_post_log_fail(tmp_path):
    folder = tmp_path / "spec" / "wakeup_seq" / "tt"
    folder.mkdir(parents=True)
    (folder / "run.log").write_text("wake_to_pd_ns = 87.871\n")
    with pytest.raises(MeasureError, match="no post.log or command.log"):
        bench_figures(tmp_path, "wakeup_seq", "tt")


# Rows table

@pytest.mark.parametrize("order", [1, -1])
def test_worst_is_lowest_for_a_lower_limit_and_highest_for_an_upper_one(order):
    records = [record("gain", "tt", 13.9), record("gain", "ss_hot", 11.8),
               record("gain", "ff_hot", 12.0), record("input_match", "tt", -12.0),
               record("input_match", "ss_hot", -10.2), record("input_match", "ff_hot", -9.4)]
    table = rows_table(records[::order], [GAIN, MATCH], CORNERS)
    gain = line_of(table, "gain")
    assert gain[2:5] == ["13.9", "11.8", "12"]
    assert gain[5] == "11.8 dB (ss_hot)" and gain[6] == "yes"
    match = line_of(table, "input_match")
    assert match[5] == "-9.4 dB (ff_hot)" and match[6] == "yes"


@pytest.mark.parametrize("order", [1, -1])
def test_worst_of_a_two_sided_row_is_nearest_a_limit(order):
    records = [record("desense", "tt", -0.1), record("desense", "ss_hot", 0.4),
               record("desense", "ff_hot", -0.3)]
    assert line_of(rows_table(records[::order], [DESENSE], CORNERS), "desense")[5] \
        == "0.4 dB (ss_hot)"


@pytest.mark.parametrize("order", [1, -1])
def test_samples_give_their_worst_and_a_miss_is_marked(order):
    records = [record("gain", "tt sample 1", 13.0), record("gain", "tt sample 2", 9.5),
               record("gain", "tt sample 3", 12.5)]
    cells = line_of(rows_table(records[::order], [GAIN], CORNERS), "gain")
    assert cells[2] == "9.5 (worst of 3 samples)"
    assert cells[3] == "" and cells[4] == ""
    assert cells[5] == "9.5 dB (tt sample 2)" and cells[6] == "no"


def test_row_without_values_fails():
    with pytest.raises(MeasureError, match="row input_match has no value"):
        rows_table([record("gain", "tt", 13.9)], [GAIN, MATCH], CORNERS)


def test_value_at_an_unknown_corner_fails():
    with pytest.raises(MeasureError, match="not a corner"):
        rows_table([record("gain", "tt", 13.9), record("gain", "sf_cold", 12.0)], [GAIN],
                   CORNERS)


# Supply table

def supply_runs(tmp_path, corners, supplies, current):
    for corner in corners:
        for vdd in supplies:
            folder = tmp_path / "spec" / "supply" / f"{corner}_vdd_{vdd:g}"
            folder.mkdir(parents=True)
            (folder / "post.log").write_text(f"idd_ma = {current(corner, vdd)}\nipd_ua = 0.001\n")


def test_supply_table_puts_each_run_in_its_cell(tmp_path):
    supply_runs(tmp_path, ["tt", "ss_hot"], (1.08, 1.32),
                lambda corner, vdd: round(vdd * (10 if corner == "tt" else 7), 3))
    table = supply_table(tmp_path, ["tt", "ss_hot"], (1.08, 1.32))
    assert "| tt | 10.8 mA | 13.2 mA |" in table
    assert "| ss_hot | 7.56 mA | 9.24 mA |" in table


def test_supply_table_with_a_missing_run_fails(tmp_path):
    supply_runs(tmp_path, ["tt"], (1.08,), lambda corner, vdd: 6.8)
    with pytest.raises(MeasureError, match="no post.log"):
        supply_table(tmp_path, ["tt"], (1.08, 1.32))


# IIP3 table

TWO_TONE = {"iip3_low_dbm": -5.64, "iip3_low_m25_dbm": -6.34, "im3_slope_low": 3.11,
            "iip3_model_low_dbm": -4.71, "iip3_model_error_low_db": 0.93,
            "iip3_high_dbm": -2.17, "iip3_high_m25_dbm": -3.48, "im3_slope_high": 3.25,
            "iip3_model_high_dbm": -1.17, "iip3_model_error_high_db": 1.0}


def two_tone_run(tmp_path, figures):
    folder = tmp_path / "spec" / "two_tone" / "tt"
    folder.mkdir(parents=True)
    (folder / "command.log").write_text("".join(f"{k} = {v}\n" for k, v in figures.items()))


def test_iip3_table_puts_the_model_beside_the_transistors(tmp_path):
    two_tone_run(tmp_path, TWO_TONE)
    table = iip3_table(tmp_path)
    assert "| low | 2.44 and 2.48 GHz | -5.64 dBm | -6.34 dBm | 3.11 | -4.71 dBm | 0.93 dB |" \
        in table
    assert "| high | 5.24 and 5.28 GHz | -2.17 dBm | -3.48 dBm | 3.25 | -1.17 dBm | 1 dB |" \
        in table


def test_iip3_table_without_the_model_fails(tmp_path):
    two_tone_run(tmp_path, {k: v for k, v in TWO_TONE.items() if k != "iip3_model_high_dbm"})
    with pytest.raises(MeasureError, match="iip3_model_high_dbm"):
        iip3_table(tmp_path)


# Verdict

def test_verdict_is_read(write):
    assert verdict_of(write("report.json", '{"verdict": "OPEN", "checks": []}')) == "OPEN"


@pytest.mark.parametrize("text", ['{"verdict": "MAYBE"}', '{"checks": []}', "SIGNOFF PASS"])
def test_garbled_report_fails(write, text):
    with pytest.raises(MeasureError):
        verdict_of(write("report.json", text))


# Wake-up plots and the count table

def wakeup_runs(tmp_path, counts):
    for bench in ("wakeup", "wakeup_seq"):
        for corner, count in counts.items():
            folder = tmp_path / "spec" / bench / corner
            folder.mkdir(parents=True)
            (folder / "run.log").write_text(f"fc_count = {count}\n")
            (folder / "post.log").write_text(f"settle_ns = 63.9\nfc_width_ns = {31.25 * count}\n")
    return tmp_path


def test_wakeup_titles_give_the_count_of_the_run(tmp_path):
    titles = pulse_titles(wakeup_runs(tmp_path, {"tt": 2, "ss_hot": 2}), ["tt", "ss_hot"])
    assert titles["wakeup"] == "Wake-up, fc pulsed by the bench for 2 cycles of 31.25 ns"
    assert titles["wakeup_seq"].endswith("fc for 2 cycles of 31.25 ns")


def test_wakeup_titles_with_unequal_counts_fail(tmp_path):
    with pytest.raises(MeasureError, match="not one"):
        pulse_titles(wakeup_runs(tmp_path, {"tt": 2, "ss_hot": 3}), ["tt", "ss_hot"])


def test_count_plot_is_small_and_names_its_run(tmp_path):
    out = tmp_path / "datasheet_wakeup_count.png"
    title = plot_wakeup_count(count_data(), out)
    size = out.stat().st_size
    print(f"count plot: {size} bytes")
    assert out.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n" and size < 200e3
    assert "extracted core" in title and "build/wakeup_table" in title
    assert "commit 0000000" in title


def test_count_values_give_the_recommended_count_and_both_tables():
    values = count_values(count_data())
    assert values["wakeup_count"].startswith("The recommended count is 2 (62.5 ns")
    assert "`make wakeup-table`" in values["wakeup_count"]
    assert "only" not in values["wakeup_count"]
    tables = values["wakeup_count_tables"]
    assert "Wake-up after the core's pd edge (ns):" in tables
    assert "Cascode gate from its final value at the release (mV):" in tables
    assert "| 0 | 0 ns | 126 | 213 | 213 (ss_cold) | yes | no |" in tables


def test_count_values_of_a_subset_say_so():
    assert "That run holds counts 0, 2 at tt, ss_cold only." in \
        count_values(count_data(counts=(0, 2)))["wakeup_count"]


def test_template_takes_the_count_table():
    names = set(re.findall(r"\{\{([a-z0-9_]+)\}\}", TEMPLATE.read_text()))
    assert {"wakeup", "wakeup_count", "wakeup_count_tables"} <= names
    assert "datasheet_wakeup_count.png" in TEMPLATE.read_text()
