import json
from pathlib import Path

import pytest

from termdualband import MeasureError
from termdualband.wakeup_table import (VERSIONS, collect, figure_table, grid, load, main, recommend,
                                       recommendation_text, save, table_rows, write_doc)

ROOT = Path(__file__).resolve().parent.parent

CORNERS = ["tt", "ss_cold"]
ROWS = [{"name": "wakeup_sequenced", "figure": "settle_ns", "max": 1000, "unit": "ns"},
        {"name": "fast_wakeup_sequenced", "figure": "settle_ns", "max": 100, "unit": "ns"},
        {"name": "vcas_at_fc_release_sequenced", "figure": "vcas_step_mv", "max": 20,
         "unit": "mV"}]


def results(table):
    """table: {count: [(settle_ns, vcas_step_mv) at each corner]}."""
    found = []
    for count, cells in table.items():
        for corner, (settle, vcas) in zip(CORNERS, cells):
            found.append({"count": count, "corner": corner, "fc_width_ns": 31.25 * count,
                          "settle_ns": settle, "vcas_before_mv": -vcas, "vcas_after_mv": vcas,
                          "vcas_step_mv": vcas})
    return found


TABLE = {0: [(126.0, 990.0), (213.0, 1001.0)], 1: [(40.0, 60.0), (141.0, 150.0)],
         2: [(64.0, 5.0), (70.0, 8.0)], 3: [(95.0, 1.0), (94.0, 2.0)]}


def line_of(table, count):
    found = [line for line in table.splitlines() if line.startswith(f"| {count} |")]
    assert len(found) == 1
    return [cell.strip() for cell in found[0].strip("|").split("|")]


@pytest.mark.parametrize("order", [1, -1])
@pytest.mark.parametrize("late, want", [(70.0, 2), (98.0, 3)])
def test_recommended_count_has_the_shortest_worst_wakeup(order, late, want):
    table = {**TABLE, 2: [(64.0, 5.0), (late, 8.0)]}
    print(f"count 2 at ss_cold takes {late} ns, count 3 at most 95 ns")
    assert recommend(results(table)[::order], ROWS, [0, 1, 2, 3], CORNERS) == want


def test_count_that_misses_a_row_is_not_recommended():
    table = {**TABLE, 2: [(64.0, 5.0), (70.0, 91.0)]}
    assert recommend(results(table), ROWS, [0, 1, 2, 3], CORNERS) == 3
    line = line_of(figure_table(results(table), ROWS, [0, 1, 2, 3], CORNERS, "vcas_step_mv"), 2)
    assert line[-2:] == ["91 (ss_cold)", "no"]


def test_tie_goes_to_the_lower_count():
    table = {2: [(80.0, 5.0), (90.0, 5.0)], 3: [(90.0, 1.0), (85.0, 1.0)]}
    assert recommend(results(table)[::-1], ROWS, [2, 3], CORNERS) == 2


def test_count_0_shows_each_wakeup_row():
    table = figure_table(results(TABLE), ROWS, [0, 1, 2, 3], CORNERS, "settle_ns")
    assert table.splitlines()[0] == ("| Count | Fast charge | tt | ss_cold | Worst | "
                                     "at most 1000 ns | at most 100 ns |")
    assert line_of(table, 0) == ["0", "0 ns", "126", "213", "213 (ss_cold)", "yes", "no"]
    late = figure_table(results({0: [(126.0, 990.0), (1200.0, 1001.0)]}), ROWS, [0], CORNERS,
                        "settle_ns")
    assert line_of(late, 0)[-2:] == ["no", "no"]


def test_no_count_keeping_every_row_is_said():
    table = {0: TABLE[0], 1: TABLE[1]}
    data = {"results": results(table), "rows": ROWS, "counts": [0, 1], "corners": CORNERS}
    count, text = recommendation_text(data)
    assert count is None and text.startswith("No count")


@pytest.mark.parametrize("change, match", [
    (lambda found: found[:-1], "no result for count 3 at ss_cold"),
    (lambda found: found + found[-1:], "two results at count 3, ss_cold"),
    (lambda found: [{**r, "settle_ns": "95"} if r["count"] == 3 else r for r in found],
     "settle_ns is '95'"),
    (lambda found: [{**r, "vcas_step_mv": float("nan")} if r["count"] == 1 else r
                    for r in found], "vcas_step_mv is nan"),
    (lambda found: [{k: v for k, v in r.items() if k != "settle_ns"} for r in found],
     "settle_ns is None")])
def test_missing_or_garbled_result_fails(change, match):
    with pytest.raises(MeasureError, match=match):
        recommend(change(results(TABLE)), ROWS, [0, 1, 2, 3], CORNERS)


def test_rows_are_taken_from_the_sequenced_bench():
    config = [{"name": "wakeup", "figure": "wakeup.settle_ns", "max": 1000, "unit": "ns"},
              {"name": "seq", "figure": "wakeup_seq.settle_ns", "max": 100, "unit": "ns"}]
    assert table_rows(config) == [{"name": "seq", "figure": "settle_ns", "unit": "ns",
                                   "max": 100}]
    with pytest.raises(MeasureError, match="does not hold"):
        table_rows([{"name": "x", "figure": "wakeup_seq.edge_ns", "max": 1}])
    with pytest.raises(MeasureError, match="no row judges"):
        table_rows(config[:1])


# Run folders

def run_folder(tmp_path, table, ran=None):
    for result in results(table):
        count, corner = result["count"], result["corner"]
        folder = tmp_path / "spec" / "wakeup_seq" / f"{corner}_count_{float(count)}"
        folder.mkdir(parents=True)
        (folder / "run.log").write_text(f"fc_count = {ran if ran is not None else count}\n")
        (folder / "post.log").write_text(
            f"post wakeup_seq: reading {folder}\n" + "".join(
                f"{name} = {result[name]}\n" for name in
                ("settle_ns", "fc_width_ns", "vcas_before_mv", "vcas_after_mv", "vcas_step_mv")))
    return tmp_path


def test_collect_reads_every_count_and_corner(tmp_path):
    got = collect(run_folder(tmp_path, TABLE), [0, 2], CORNERS)
    assert [(r["count"], r["corner"], r["settle_ns"]) for r in got] == \
        [(0, "tt", 126.0), (2, "tt", 64.0), (0, "ss_cold", 213.0), (2, "ss_cold", 70.0)]


def test_collect_of_a_count_the_deck_did_not_take_fails(tmp_path):
    with pytest.raises(MeasureError, match="ran count 10 where 0 was asked"):
        collect(run_folder(tmp_path, TABLE, ran=10), [0, 2], CORNERS)


def test_collect_with_a_missing_run_fails(tmp_path):
    with pytest.raises(MeasureError, match="no wakeup_seq run at tt, count 4"):
        collect(run_folder(tmp_path, TABLE), [0, 4], CORNERS)


def test_collect_with_a_failed_post_step_fails(tmp_path):
    run = run_folder(tmp_path, TABLE)
    (run / "spec" / "wakeup_seq" / "ss_cold_count_2.0" / "post.log").write_text(
        "post wakeup_seq: error: v(fc) never falls through 0.54 V\n")
    with pytest.raises(MeasureError, match="no figures"):
        collect(run, [0, 2], CORNERS)
    (run / "spec" / "wakeup_seq" / "ss_cold_count_2.0" / "post.log").write_text(
        "settle_ns = 70\nfc_width_ns = 62.5\n")
    with pytest.raises(MeasureError, match="printed no vcas_before_mv"):
        collect(run, [0, 2], CORNERS)


# Document and data

FULL = {**TABLE, **{count: [(31.25 * count + 2, 1.0)] * 2 for count in range(4, 16)}}


def data(counts=range(16)):
    return {"generated": "by termdualband/wakeup_table.py; do not edit",
            "command": "make wakeup-table", "run": "build/wakeup_table",
            "config": "signoff/lna.toml", "source": "commit 0000000", "rows": ROWS,
            "counts": list(counts), "corners": CORNERS, "all_corners": CORNERS,
            "results": [r for r in results(FULL) if r["count"] in counts]}


def test_document_names_its_generator_run_and_count(tmp_path):
    write_doc([("lna", data(), "doc/wakeup.json")], tmp_path / "wakeup.md")
    text = (tmp_path / "wakeup.md").read_text()
    assert "generated by `make wakeup-table`" in text
    assert "run folder `build/wakeup_table`" in text
    assert "The recommended count is 2 (62.5 ns of fast charge)" in text
    assert "This run holds" not in text


def test_document_of_a_subset_says_so(tmp_path):
    write_doc([("lna", data(counts=(0, 2)), "doc/wakeup.json")], tmp_path / "wakeup.md")
    assert "This run holds counts 0, 2 at tt, ss_cold only" in (tmp_path / "wakeup.md").read_text()


def test_data_round_trip(tmp_path):
    save(data(), tmp_path / "wakeup.json")
    got = load(tmp_path / "wakeup.json")
    assert recommend(got["results"], got["rows"], got["counts"], got["corners"]) == 2


@pytest.mark.parametrize("text, match", [
    ("", "wakeup.json"), ("[1, 2]", "not a wake-up table"),
    (json.dumps({k: v for k, v in data().items() if k != "results"}), "not a wake-up table"),
    (json.dumps({**data(), "results": data()["results"][1:]}), "no result for count 0 at tt"),
    (json.dumps({**data(), "rows": [{"name": "x", "figure": "settle_ns"}]}), "row x is not read")])
def test_missing_or_garbled_data_fails(tmp_path, text, match):
    (tmp_path / "wakeup.json").write_text(text)
    with pytest.raises(MeasureError, match=match):
        load(tmp_path / "wakeup.json")


def test_missing_data_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="wakeup.json"):
        load(tmp_path / "wakeup.json")


# Current-reuse version: no cascode gate, the wake-up alone

REUSE_ROWS = [{"name": "fast_wakeup_sequenced", "figure": "settle_ns", "max": 100, "unit": "ns"}]
REUSE_TABLE = {0: [123.0, 213.0], 1: [40.0, 72.0], 2: [64.0, 70.0], 3: [95.0, 94.0]}


def reuse_results(table):
    """table: {count: [settle_ns at each corner]}, with no vcas figures."""
    return [{"count": count, "corner": corner, "fc_width_ns": 31.25 * count, "settle_ns": settle}
            for count, cells in table.items() for corner, settle in zip(CORNERS, cells)]


def reuse_data(counts=range(4)):
    return {**data(counts), "config": "signoff/lna_reuse.toml", "run": "build/wakeup_table_reuse",
            "rows": REUSE_ROWS,
            "results": [r for r in reuse_results(REUSE_TABLE) if r["count"] in counts]}


@pytest.mark.parametrize("order", [1, -1])
@pytest.mark.parametrize("late, want", [(70.0, 2), (73.0, 1)])
def test_reuse_count_is_judged_on_the_wakeup_alone(order, late, want):
    table = {**REUSE_TABLE, 2: [64.0, late]}
    print(f"reuse: count 1 worst 72 ns, count 2 worst {late} ns, count 0 misses 100 ns")
    assert recommend(reuse_results(table)[::order], REUSE_ROWS, [0, 1, 2, 3], CORNERS) == want


def test_reuse_results_without_a_wakeup_fail():
    found = reuse_results(REUSE_TABLE)
    del found[3]["settle_ns"]
    with pytest.raises(MeasureError, match="settle_ns is None"):
        recommend(found, REUSE_ROWS, [0, 1, 2, 3], CORNERS)
    with pytest.raises(MeasureError, match="settle_ns is None"):
        grid(found, [0, 1, 2, 3], CORNERS)


def test_grid_by_default_checks_every_figure_the_results_carry():
    found = results(TABLE)
    assert len(grid(reuse_results(REUSE_TABLE), [0, 1, 2, 3], CORNERS)) == 8
    del found[5]["vcas_step_mv"]
    with pytest.raises(MeasureError, match="vcas_step_mv is None"):
        grid(found, [0, 1, 2, 3], CORNERS)
    print("cascode rows on results without vcas must fail")
    with pytest.raises(MeasureError, match="vcas_step_mv is None"):
        recommend(reuse_results(REUSE_TABLE), ROWS, [0, 1, 2, 3], CORNERS)


def test_reuse_table_has_no_cascode_gate():
    with pytest.raises(MeasureError, match="no row judges vcas_step_mv"):
        figure_table(reuse_results(REUSE_TABLE), REUSE_ROWS, [0, 1, 2, 3], CORNERS,
                     "vcas_step_mv")
    table = figure_table(reuse_results(REUSE_TABLE), REUSE_ROWS, [0, 1, 2, 3], CORNERS,
                         "settle_ns")
    assert line_of(table, 0) == ["0", "0 ns", "123", "213", "213 (ss_cold)", "no"]
    assert line_of(table, 2) == ["2", "62.5 ns", "64", "70", "70 (ss_cold)", "yes"]


def test_reuse_data_round_trip(tmp_path):
    save(reuse_data(), tmp_path / "wakeup_reuse.json")
    got = load(tmp_path / "wakeup_reuse.json")
    assert recommendation_text(got)[0] == 2
    broken = {**reuse_data(), "results": reuse_data()["results"][:-1]}
    (tmp_path / "broken.json").write_text(json.dumps(broken))
    with pytest.raises(MeasureError, match="no result for count 3 at ss_cold"):
        load(tmp_path / "broken.json")


def test_existing_cascode_data_still_loads():
    got = load(ROOT / "doc" / "wakeup.json")
    assert got["config"] == "signoff/lna.toml" and len(got["results"]) == 80
    assert all("vcas_step_mv" in result for result in got["results"])


def reuse_run_folder(tmp_path, table, vcas=False):
    for result in reuse_results(table):
        count, corner = result["count"], result["corner"]
        folder = tmp_path / "spec" / "wakeup_seq" / f"{corner}_count_{float(count)}"
        folder.mkdir(parents=True)
        (folder / "run.log").write_text(f"fc_count = {count}\n")
        extra = "vcas_before_mv = 1\nvcas_after_mv = 1\nvcas_step_mv = 1\n" if vcas else ""
        (folder / "post.log").write_text(
            f"post wakeup_seq_reuse: reading {folder}\nsettle_ns = {result['settle_ns']}\n"
            f"settled_gain_db = 15.8\nfc_width_ns = {result['fc_width_ns']}\n" + extra)
    return tmp_path


def test_collect_of_the_reuse_version_takes_its_own_figures(tmp_path):
    run = reuse_run_folder(tmp_path, REUSE_TABLE)
    got = collect(run, [0, 2], CORNERS, VERSIONS["lna_reuse"].figures)
    assert got[1] == {"count": 2, "corner": "tt", "fc_width_ns": 62.5, "settle_ns": 64.0}
    with pytest.raises(MeasureError, match="printed no vcas_before_mv"):
        collect(run, [0, 2], CORNERS)


def test_document_has_a_section_for_each_version(tmp_path):
    write_doc([("lna", data(), "doc/wakeup.json"),
               ("lna_reuse", reuse_data(), "doc/wakeup_reuse.json")], tmp_path / "wakeup.md")
    text = (tmp_path / "wakeup.md").read_text()
    head, cascode, reuse = text.split("\n## ")
    assert "| Cascode version | 2 | 62.5 ns | 70 ns (ss_cold) |" in head
    assert "| Current-reuse version | 2 | 62.5 ns | 70 ns (ss_cold) |" in head
    assert "`doc/wakeup.json`, `doc/wakeup_reuse.json`" in head
    assert cascode.startswith("Cascode version\n") and reuse.startswith("Current-reuse version\n")
    assert "run folder `build/wakeup_table` of `signoff/lna.toml`" in cascode
    assert "run folder `build/wakeup_table_reuse` of `signoff/lna_reuse.toml`" in reuse
    assert "### Cascode gate at the release (mV)" in cascode
    assert "Cascode gate at the release" not in reuse and "vcas" not in reuse
    assert "This run holds counts 0, 1, 2, 3 at tt, ss_cold only" in reuse
    assert "This run holds" not in cascode
    with pytest.raises(MeasureError, match="known version"):
        write_doc([("lna_other", data(), "x.json")], tmp_path / "other.md")


def test_no_reuse_count_is_said_in_the_summary(tmp_path):
    late = {**reuse_data(), "results": reuse_results({c: [150.0, 160.0] for c in range(4)})}
    write_doc([("lna_reuse", late, "doc/wakeup_reuse.json")], tmp_path / "wakeup.md")
    text = (tmp_path / "wakeup.md").read_text()
    assert "| Current-reuse version | none | | |" in text
    assert "No count in the table keeps every row at every corner." in text


# Command line

def test_reuse_table_alone_keeps_the_cascode_data(tmp_path, monkeypatch):
    print("wakeup_table: --only lna_reuse --read on a run folder, cascode from its data file")
    monkeypatch.chdir(ROOT)
    run = reuse_run_folder(tmp_path / "run", REUSE_TABLE)
    docs = tmp_path / "doc"
    docs.mkdir()
    save(data(), docs / "wakeup.json")
    before = (docs / "wakeup.json").read_text()
    assert main(["--only", "lna_reuse", "--read", "--out", str(run), "--counts", "0,1,2,3",
                 "--corners", "tt,ss_cold", "--doc", str(docs / "wakeup.md"),
                 "--data-dir", str(docs)]) == 0
    assert (docs / "wakeup.json").read_text() == before
    got = load(docs / "wakeup_reuse.json")
    assert got["config"] == "signoff/lna_reuse.toml" and got["run"] == str(run)
    assert [row["name"] for row in got["rows"]] == ["fast_wakeup_sequenced"]
    assert recommendation_text(got)[0] == 2
    text = (docs / "wakeup.md").read_text()
    assert "## Cascode version" in text and "## Current-reuse version" in text
    assert "generated by `python -m termdualband.wakeup_table --only lna_reuse --read" in text


def test_reuse_table_without_the_cascode_data_fails(tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    run = reuse_run_folder(tmp_path / "run", REUSE_TABLE)
    docs = tmp_path / "doc"
    docs.mkdir()
    arguments = ["--only", "lna_reuse", "--read", "--out", str(run), "--counts", "0,1,2,3",
                 "--corners", "tt,ss_cold", "--doc", str(docs / "wakeup.md"),
                 "--data-dir", str(docs)]
    assert main(arguments) == 1
    assert not (docs / "wakeup_reuse.json").exists() and not (docs / "wakeup.md").exists()
    save(data(), docs / "wakeup.json")
    assert main(arguments[:-6] + ["--corners", "tt,nowhere"] + arguments[-4:]) == 1
    with pytest.raises(SystemExit) as stopped:
        main(["--out", str(run), "--read"])
    assert stopped.value.code == 2
