"""Wake-up against the sequencer's count"""
import argparse
import json
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

from . import MeasureError, wakeup
from .runs import bench_figures, commit, config_rows
from .tables import limit_text, meets

BENCH = "wakeup_seq"
COUNTS = tuple(range(16))
CLOCK_NS = 31.25
FIGURES = ("fc_width_ns", "settle_ns", "vcas_before_mv", "vcas_after_mv", "vcas_step_mv")
HEADINGS = {"settle_ns": "Wake-up after the core's pd edge",
            "vcas_step_mv": "Cascode gate from its final value at the release"}
UNITS = {"settle_ns": "ns", "vcas_step_mv": "mV"}
TITLES = {"settle_ns": "Wake-up", "vcas_step_mv": "Cascode gate at the release"}


@dataclass(frozen=True)
class Version:
    title: str
    config: str
    out: str
    data: str
    figures: tuple


# The current-reuse core has no cascode gate, so its post step prints no vcas figures.
VERSIONS = {
    "lna": Version("Cascode version", "signoff/lna.toml", "build/wakeup_table", "wakeup.json",
                   FIGURES),
    "lna_reuse": Version("Current-reuse version", "signoff/lna_reuse.toml",
                         "build/wakeup_table_reuse", "wakeup_reuse.json",
                         ("fc_width_ns", "settle_ns"))}


def shown(rows):
    """The figures of the table: the wake-up and every other figure that a row judges."""
    return [figure for figure in HEADINGS
            if figure == "settle_ns" or any(row["figure"] == figure for row in rows)]


def held(results):
    """The wake-up and every other figure of HEADINGS that the results carry."""
    return [figure for figure in HEADINGS
            if figure == "settle_ns" or any(figure in result for result in results)]


def table_rows(rows):
    """The rows judged on the wakeup_seq bench, with the figure named without the bench."""
    found = []
    for row in rows:
        bench, _, figure = row["figure"].partition(".")
        if bench == BENCH:
            if figure not in HEADINGS:
                raise MeasureError(f"row {row['name']} judges {row['figure']}, which the table "
                                   f"does not hold")
            found.append({"name": row["name"], "figure": figure, "unit": row.get("unit", ""),
                          **{key: row[key] for key in ("min", "max") if key in row}})
    if not found:
        raise MeasureError(f"no row judges the {BENCH} bench")
    return found


# Simulation

def simulate(config, counts, corners, jobs, out):
    command = ["signoff", "sim", str(config), BENCH, "--corner", ",".join(corners),
               "--at", "count=" + ",".join(str(c) for c in counts), "-j", str(jobs),
               "--out", str(out)]
    print(f"wakeup_table: {len(counts) * len(corners)} runs: {' '.join(command)}", file=sys.stderr)
    # signoff exits non-zero whenever a count misses a row, as count 0 always does, so the exit
    # code is left alone and a run that gave no figures is caught by collect()
    try:
        subprocess.run(command, check=False)
    except OSError as err:
        raise MeasureError(f"cannot run signoff ({err.strerror})") from None


def run_folders(run, corner):
    """Run folders of one corner by count; signoff names them CORNER_count_VALUE."""
    folders = {}
    for folder in (Path(run) / "spec" / BENCH).glob(f"{corner}_count_*"):
        text = folder.name[len(corner) + len("_count_"):]
        try:
            value = float(text)
        except ValueError:
            continue
        if value != round(value):
            raise MeasureError(f"{folder}: count {text} is not a whole number")
        folders[round(value)] = folder.name
    return folders


def collect(run, counts, corners, figures=FIGURES):
    """Figures of each count at each corner; the count that the deck ran must be the one asked."""
    results = []
    for corner in corners:
        folders = run_folders(run, corner)
        for count in counts:
            if count not in folders:
                raise MeasureError(f"{run}: no {BENCH} run at {corner}, count {count}")
            printed = bench_figures(run, BENCH, folders[count])
            missing = [name for name in ("fc_count",) + tuple(figures) if name not in printed]
            if missing:
                raise MeasureError(f"{BENCH} at {corner}, count {count} printed no "
                                   f"{', '.join(missing)}")
            if printed["fc_count"] != count:
                raise MeasureError(f"{BENCH} at {corner} ran count {printed['fc_count']:g} "
                                   f"where {count} was asked")
            result = {"count": count, "corner": corner,
                      **{name: printed[name] for name in figures}}
            results.append(result)
            values = ", ".join(f"{result[name]:.4g} {UNITS[name]}" for name in held([result]))
            print(f"wakeup_table: {corner} count {count}: {values}", file=sys.stderr)
    return results


# Judgement

def grid(results, counts, corners, figures=None):
    """{(count, corner): result}; a missing, repeated or unknown cell is an error, as is a cell
    without a number for one of the figures (by default those that any result carries)."""
    figures = held(results) if figures is None else figures
    cells = {}
    for result in results:
        key = (result["count"], result["corner"])
        if key not in {(c, k) for c in counts for k in corners}:
            raise MeasureError(f"a result at count {key[0]}, {key[1]} lies outside the table")
        if key in cells:
            raise MeasureError(f"two results at count {key[0]}, {key[1]}")
        for name in figures:
            value = result.get(name)
            if not isinstance(value, (int, float)) or value != value:
                raise MeasureError(f"count {key[0]} at {key[1]}: {name} is {value!r}")
        cells[key] = result
    missing = [f"count {c} at {k}" for c in counts for k in corners if (c, k) not in cells]
    if missing:
        raise MeasureError(f"no result for {', '.join(missing)}")
    return cells


def kept(cells, rows, count, corners):
    """{row name: whether the count meets it at every corner}."""
    return {row["name"]: all(meets(row, cells[count, corner][row["figure"]])
                             for corner in corners) for row in rows}


def worst(cells, count, corners, figure="settle_ns"):
    corner = max(corners, key=lambda k: cells[count, k][figure])
    return cells[count, corner][figure], corner


def recommend(results, rows, counts, corners):
    """The count with the shortest wake-up at its worst corner among those that keep every row
    at every corner, the lower count on a tie; None where no count keeps every row."""
    cells = grid(results, counts, corners, shown(rows))
    keeping = [c for c in counts if all(kept(cells, rows, c, corners).values())]
    if not keeping:
        return None
    return min(keeping, key=lambda c: (worst(cells, c, corners)[0], c))


# Document

def number(value):
    return f"{value:.4g}" if abs(value) < 1e4 else f"{value:.0f}"


def figure_table(results, rows, counts, corners, figure):
    """One line a count: the figure at each corner, the worst, and whether each row on the
    figure holds at every corner."""
    if figure not in shown(rows):
        raise MeasureError(f"no row judges {figure}, so the table does not show it")
    cells = grid(results, counts, corners, shown(rows))
    judged = [row for row in rows if row["figure"] == figure]
    head = (["Count", "Fast charge"] + list(corners) + ["Worst"]
            + [f"{limit_text(row)} {row['unit']}".strip() for row in judged])
    lines = ["| " + " | ".join(head) + " |", "|" + "---|" * len(head)]
    for count in counts:
        value, corner = worst(cells, count, corners, figure)
        meets_rows = kept(cells, judged, count, corners)
        line = ([str(count), f"{count * CLOCK_NS:g} ns"]
                + [number(cells[count, k][figure]) for k in corners]
                + [f"{number(value)} ({corner})"]
                + ["yes" if meets_rows[row["name"]] else "no" for row in judged])
        lines.append("| " + " | ".join(line) + " |")
    return "\n".join(lines)


def recommendation_text(data):
    counts, corners, rows = data["counts"], data["corners"], data["rows"]
    count = recommend(data["results"], rows, counts, corners)
    if count is None:
        return None, "No count in the table keeps every row at every corner."
    cells = grid(data["results"], counts, corners, shown(rows))
    value, corner = worst(cells, count, corners)
    return count, (f"The recommended count is {count} ({count * CLOCK_NS:g} ns of fast charge). "
                   f"It gives the shortest wake-up at the worst corner ({number(value)} ns at "
                   f"{corner}) among the counts that keep every row at every corner.")


def summary_line(version, data):
    count, _ = recommendation_text(data)
    if count is None:
        return f"| {version.title} | none | | |"
    value, corner = worst(grid(data["results"], data["counts"], data["corners"],
                               shown(data["rows"])), count, data["corners"])
    return (f"| {version.title} | {count} | {count * CLOCK_NS:g} ns | "
            f"{number(value)} ns ({corner}) |")


def cascode_text():
    final = [1e6 * t for t in wakeup.FINAL_SPAN]
    high, low = 100 * wakeup.RELEASE_HIGH, 100 * wakeup.RELEASE_LOW
    delay = 1e9 * wakeup.AFTER_DELAY
    return (f"In this version a count that is too short releases the bias before the cascode gate "
            f"(vcas) has charged, so the table gives vcas at the release as well. The cascode-gate "
            f"figure is the larger of two distances from vcas averaged over {final[0]:g} to "
            f"{final[1]:g} us after the enable edge. The first is vcas averaged over "
            f"{wakeup.HOLD_PERIODS} periods of the tone up to the point where fc falls through "
            f"{high:g}% of vdd, and the second is vcas averaged over {wakeup.HOLD_PERIODS} periods "
            f"from {delay:g} ns after fc has fallen through {low:g}%, so that the charge injected "
            f"by the opening gates is counted. At count 0 fc never rises, and the enable edge on "
            f"pd is taken as the release.")


def section(version, data):
    """The lines of one version's section."""
    corners, counts, rows = data["corners"], data["counts"], data["rows"]
    figures = shown(rows)
    _, recommendation = recommendation_text(data)
    subset = ""
    if data["all_corners"] != corners or list(counts) != list(COUNTS):
        subset = (f" This run holds counts {', '.join(str(c) for c in counts)} at "
                  f"{', '.join(corners)} only, and the recommendation covers only those.")
    about = cascode_text() if "vcas_step_mv" in figures else (
        "This version has no cascode gate, so only its wake-up rows judge the count.")
    lines = [f"## {version.title}", "",
             f"The data come from `{data['command']}` in the run folder `{data['run']}` of "
             f"`{data['config']}` at {data['source']}.{subset}", "", about, "",
             "### Recommended count", "",
             f"{recommendation} The rows that a count must keep are these:", "",
             "| Row | Figure | Limit |", "|---|---|---|"]
    lines += [f"| {row['name']} | {BENCH}.{row['figure']} | {limit_text(row)} {row['unit']} |"
              for row in rows]
    for figure in figures:
        lines += ["", f"### {TITLES[figure]} ({UNITS[figure]})", "",
                  figure_table(data["results"], rows, counts, corners, figure)]
    return lines


def write_doc(tables, path, command="make wakeup-table"):
    """tables: (version key, data, data file) of each version, in the order of the sections."""
    unknown = [key for key, _, _ in tables if key not in VERSIONS]
    if unknown or not tables:
        raise MeasureError(f"no wake-up table of a known version ({', '.join(unknown)})")
    files = ", ".join(f"`{data_path}`" for _, _, data_path in tables)
    lines = ["# Wake-up against the sequencer's count", "",
             f"The sequencer holds fc high for `count` cycles of its {CLOCK_NS:g} ns clock from "
             "the enable edge. While fc is high, the gain sits below its final value. Where it "
             f"sits more than {wakeup.BAND_DB:g} dB below, the wake-up ends no earlier than the "
             "fall of fc, and a wake-up shorter than the fast charge marks a corner where the "
             f"gain with fc high is already within {wakeup.BAND_DB:g} dB of its final value. "
             "The tables give the wake-up of each "
             f"version at each count and corner, from its `{BENCH}` bench with the sequencer in "
             "d_cosim and the amplifier on the joined extraction of its core.", "",
             "The wake-up is counted from the fall of the core's pd pin until the 2.44 GHz output "
             f"tone stays within {wakeup.BAND_DB:g} dB of its settled amplitude. The recommended "
             "count of a version gives the shortest wake-up at the worst corner among the counts "
             "that keep every row of the version at every corner, and the lower count on a tie. "
             "Set the count of your version on the sequencer's count[3:0] pins.", "",
             "| Version | Recommended count | Fast charge | Wake-up at the worst corner |",
             "|---|---|---|---|"]
    lines += [summary_line(VERSIONS[key], data) for key, data, _ in tables]
    lines += ["", f"This file is generated by `{command}` (`termdualband/wakeup_table.py`) from "
              f"{files}, and each section names the run that its data come from. Do not edit it."]
    for key, data, _ in tables:
        lines += [""] + section(VERSIONS[key], data)
    Path(path).write_text("\n".join(lines) + "\n")


# Data for the datasheet

def save(data, path):
    Path(path).write_text(json.dumps(data, indent=1) + "\n")


def load(path):
    """The table's data as save() wrote it; a missing file, key or cell is an error."""
    try:
        data = json.loads(Path(path).read_text())
    except (OSError, json.JSONDecodeError) as err:
        raise MeasureError(f"{path}: {err}") from None
    keys = ("generated", "command", "run", "config", "source", "rows", "counts", "corners",
            "all_corners", "results")
    if not isinstance(data, dict) or any(key not in data for key in keys):
        raise MeasureError(f"{path}: not a wake-up table (keys {', '.join(keys)})")
    try:
        grid(data["results"], data["counts"], data["corners"], shown(data["rows"]))
        for row in data["rows"]:
            if row["figure"] not in HEADINGS or not ("min" in row or "max" in row):
                raise MeasureError(f"{path}: row {row['name']} is not read")
    except (KeyError, TypeError) as err:
        raise MeasureError(f"{path}: garbled ({err!r})") from None
    return data


def parse_list(text, kind):
    items = [item.strip() for item in text.split(",") if item.strip()]
    if not items:
        raise argparse.ArgumentTypeError(f"no {kind} in {text!r}")
    if kind == "counts":
        if not all(re.fullmatch(r"\d+", item) and int(item) in COUNTS for item in items):
            raise argparse.ArgumentTypeError(f"counts are whole numbers 0 to 15, not {text!r}")
        return sorted({int(item) for item in items})
    return items


def prepare(version, counts, corners):
    """The rows and corners of a version's table, checked before anything is simulated."""
    rows, all_corners = config_rows(version.config)
    chosen = corners or list(all_corners)
    unknown = [corner for corner in chosen if corner not in all_corners]
    if unknown:
        raise MeasureError(f"{version.config} has no corner {', '.join(unknown)}")
    return {"rows": table_rows(rows), "counts": counts, "corners": chosen,
            "all_corners": list(all_corners)}


def main(argv):
    parser = argparse.ArgumentParser(prog="python -m termdualband.wakeup_table")
    parser.add_argument("--only", choices=list(VERSIONS),
                        help="make this version's table and take the other's from its data file")
    parser.add_argument("--counts", type=lambda text: parse_list(text, "counts"),
                        default=list(COUNTS), help="counts with commas, default 0 to 15")
    parser.add_argument("--corners", type=lambda text: parse_list(text, "corners"),
                        help="corners with commas, default every corner of the configuration")
    parser.add_argument("-j", "--jobs", type=int, default=8, help="simulations at a time")
    parser.add_argument("--out", help="run folder, with --only; by default "
                        + " and ".join(version.out for version in VERSIONS.values()))
    parser.add_argument("--read", action="store_true",
                        help="read the run folders as they are, without simulating")
    parser.add_argument("--doc", default="doc/wakeup.md")
    parser.add_argument("--data-dir", default="doc",
                        help="folder of " + " and ".join(v.data for v in VERSIONS.values()))
    args = parser.parse_args(argv)
    if args.out and not args.only:
        parser.error("--out needs --only, because each version has its own run folder")
    command = " ".join(["python -m termdualband.wakeup_table"] + argv) if argv \
        else "make wakeup-table"

    try:
        # check every configuration before the first simulation
        made = {key: prepare(version, args.counts, args.corners)
                for key, version in VERSIONS.items() if args.only in (None, key)}
        tables = []
        for key, version in VERSIONS.items():
            data_path = Path(args.data_dir) / version.data
            if key not in made:
                data = load(data_path)
                print(f"wakeup_table: {version.title} from {data_path}, run {data['run']}",
                      file=sys.stderr)
            else:
                out = args.out or version.out
                if not args.read:
                    simulate(version.config, args.counts, made[key]["corners"], args.jobs, out)
                data = {"generated": "by termdualband/wakeup_table.py; do not edit",
                        "command": command, "run": out, "config": version.config,
                        "source": commit(), **made[key],
                        "results": collect(out, args.counts, made[key]["corners"],
                                           version.figures)}
            tables.append((key, data, data_path))
            print(f"wakeup_table: {version.title}: {recommendation_text(data)[1]}",
                  file=sys.stderr)

        # write the data only once every table has been read
        write_doc(tables, args.doc, command)
        for key, data, data_path in tables:
            if key in made:
                save(data, data_path)
                print(f"wakeup_table: wrote {data_path}", file=sys.stderr)
    except MeasureError as err:
        print(f"wakeup_table: error: {err}", file=sys.stderr)
        return 1
    print(f"wakeup_table: wrote {args.doc}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
