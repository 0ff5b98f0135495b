"""Wake-up against the sequencer's count"""
import argparse
import json
import re
import subprocess
import sys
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


def collect(run, counts, corners):
    """Figures of each count at each corner; the count that the deck ran must be the one asked."""
    results = []
    for corner in corners:
        folders = run_folders(run, corner)
        for count in counts:
            if count not in folders:
                raise MeasureError(f"{run}: no {BENCH} run at {corner}, count {count}")
            figures = bench_figures(run, BENCH, folders[count])
            missing = [name for name in ("fc_count",) + FIGURES if name not in figures]
            if missing:
                raise MeasureError(f"{BENCH} at {corner}, count {count} printed no "
                                   f"{', '.join(missing)}")
            if figures["fc_count"] != count:
                raise MeasureError(f"{BENCH} at {corner} ran count {figures['fc_count']:g} "
                                   f"where {count} was asked")
            results.append({"count": count, "corner": corner,
                            **{name: figures[name] for name in FIGURES}})
            print(f"wakeup_table: {corner} count {count}: {figures['settle_ns']:.1f} ns, "
                  f"{figures['vcas_step_mv']:.2f} mV", file=sys.stderr)
    return results


# Judgement

def grid(results, counts, corners):
    """{(count, corner): result}; a missing, repeated or unknown cell is an error."""
    cells = {}
    for result in results:
        key = (result["count"], result["corner"])
        if key not in {(c, k) for c in counts for k in corners}:
            raise MeasureError(f"a result at count {key[0]}, {key[1]} lies outside the table")
        if key in cells:
            raise MeasureError(f"two results at count {key[0]}, {key[1]}")
        for name in ("settle_ns", "vcas_step_mv"):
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
    cells = grid(results, counts, corners)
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
    cells = grid(results, counts, corners)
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
    cells = grid(data["results"], counts, corners)
    value, corner = worst(cells, count, corners)
    return count, (f"The recommended count is {count} ({count * CLOCK_NS:g} ns of fast charge). "
                   f"It gives the shortest wake-up at the worst corner ({number(value)} ns at "
                   f"{corner}) among the counts that keep every row at every corner.")


def write_doc(data, path):
    corners, counts = data["corners"], data["counts"]
    count, recommendation = recommendation_text(data)
    if count is not None:
        recommendation += " Set it on the sequencer's count[3:0] pins."
    subset = ""
    if data["all_corners"] != corners or list(counts) != list(COUNTS):
        subset = (f" This run holds counts {', '.join(str(c) for c in counts)} at "
                  f"{', '.join(corners)} only, and the recommendation covers only those.")
    rows = "\n".join(f"| {row['name']} | {BENCH}.{row['figure']} | "
                     f"{limit_text(row)} {row['unit']} |" for row in data["rows"])
    final = [1e6 * t for t in wakeup.FINAL_SPAN]
    high, low = 100 * wakeup.RELEASE_HIGH, 100 * wakeup.RELEASE_LOW
    delay = 1e9 * wakeup.AFTER_DELAY
    text = f"""# Wake-up against the sequencer's count

The sequencer holds fc high for `count` cycles of its 31.25 ns clock from the enable edge. While fc is high, the gain sits below its final value, so the wake-up ends no earlier than the fall of fc, and a count that is too short releases the bias before the cascode gate (vcas) has charged. The tables give both at each count and corner, from the `{BENCH}` bench with the sequencer in d_cosim and the amplifier on the extracted core.

The wake-up is counted from the fall of the core's pd pin until the 2.44 GHz output tone stays within {wakeup.BAND_DB:g} dB of its settled amplitude. The cascode-gate figure is the larger of two distances from vcas averaged over {final[0]:g} to {final[1]:g} us after the enable edge. The first is vcas averaged over {wakeup.HOLD_PERIODS} periods of the tone up to the point where fc falls through {high:g}% of vdd, and the second is vcas averaged over {wakeup.HOLD_PERIODS} periods from {delay:g} ns after fc has fallen through {low:g}%, so that the charge injected by the opening gates is counted. At count 0 fc never rises, and the enable edge on pd is taken as the release.

This file is generated by `{data['command']}` (`termdualband/wakeup_table.py`) from the run folder `{data['run']}` of `{data['config']}` at {data['source']}. Do not edit it.{subset}

## Recommended count

{recommendation} The rows that a count must keep are these:

| Row | Figure | Limit |
|---|---|---|
{rows}

## Wake-up (ns)

{figure_table(data['results'], data['rows'], counts, corners, 'settle_ns')}

## Cascode gate at the release (mV)

{figure_table(data['results'], data['rows'], counts, corners, 'vcas_step_mv')}
"""
    Path(path).write_text(text)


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
        grid(data["results"], data["counts"], data["corners"])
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


def main(argv):
    parser = argparse.ArgumentParser(prog="python -m termdualband.wakeup_table")
    parser.add_argument("--config", default="signoff/lna.toml")
    parser.add_argument("--counts", type=lambda text: parse_list(text, "counts"),
                        default=list(COUNTS), help="counts with commas, default 0 to 15")
    parser.add_argument("--corners", type=lambda text: parse_list(text, "corners"),
                        help="corners with commas, default every corner of the configuration")
    parser.add_argument("-j", "--jobs", type=int, default=8, help="simulations at a time")
    parser.add_argument("--out", default="build/wakeup_table", help="run folder")
    parser.add_argument("--reuse", action="store_true",
                        help="read the run folder as it is, without simulating")
    parser.add_argument("--doc", default="doc/wakeup.md")
    parser.add_argument("--data", default="doc/wakeup.json")
    args = parser.parse_args(argv)
    command = " ".join(["python -m termdualband.wakeup_table"] + argv) if argv \
        else "make wakeup-table"
    try:
        rows, all_corners = config_rows(args.config)
        corners = args.corners or list(all_corners)
        unknown = [corner for corner in corners if corner not in all_corners]
        if unknown:
            raise MeasureError(f"{args.config} has no corner {', '.join(unknown)}")
        judged = table_rows(rows)
        if not args.reuse:
            simulate(args.config, args.counts, corners, args.jobs, args.out)
        data = {"generated": "by termdualband/wakeup_table.py; do not edit",
                "command": command, "run": args.out, "config": args.config, "source": commit(),
                "rows": judged, "counts": args.counts, "corners": corners,
                "all_corners": list(all_corners),
                "results": collect(args.out, args.counts, corners)}
        write_doc(data, args.doc)
        save(data, args.data)
    except MeasureError as err:
        print(f"wakeup_table: error: {err}", file=sys.stderr)
        return 1
    print(f"wakeup_table: {recommendation_text(data)[1]}", file=sys.stderr)
    print(f"wakeup_table: wrote {args.doc} and {args.data}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
