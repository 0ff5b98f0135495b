"""Datasheet of both macros"""
import argparse
import io
import json
import math
import re
import shutil
import statistics
import sys
from dataclasses import dataclass
from datetime import datetime, timezone
from pathlib import Path

import numpy as np

from . import MeasureError, noise, sparam, wakeup, wakeup_table
from .bands import BANDS
from .modelbench import PAIRS, SPACING
from .runs import bench_figures, commit, load
from .tables import limit_text, meets, read_values, sigmas_to_limit
from .wrdata import read

SUPPLIES = (1.08, 1.14, 1.2, 1.26, 1.32)  # V, the at= list of powerdown_current_range
KINDS = {"lna": "cascode", "lna_reuse": "current-reuse"}
COUNT_FILES = {"lna": "wakeup.json", "lna_reuse": "wakeup_reuse.json"}
LAYOUT_PLOTS = {"lna": "lna_core_layout.png", "lna_reuse": "lna_reuse_core_layout.png"}
COLOURS = {"lna": "tab:blue", "lna_reuse": "tab:red"}
PLOT_COLOURS = 128  # palette of the saved PNGs

EXTRACTED = "joined extraction"
VIEWS = {
    "model": "model",
    "sequencer": "RTL in Icarus",
    "sequencer_flow": "routed sequencer",
    "wakeup_seq": "joined extraction, RTL in d_cosim",
    "gate_wiring": "joined extraction, estimated gate wiring",
    "feed_wiring": "joined extraction, estimated feed of m",
}
VIEW_NOTE = ("joined extraction: the core as drawn, with extracted capacitance and the fingers "
             "of each transistor joined, and the matching networks, coils and the kit's buffers "
             "as schematics")

# compression.json and two_tone_4mhz.json
COMPRESSION = ("p1db_low_dbm", "p1db_high_dbm", "desense_by_low_dbm", "desense_by_high_dbm")
COMPRESSION_HEADINGS = {
    "p1db_low_dbm": "Input P1dB, 2.44 GHz",
    "p1db_high_dbm": "Input P1dB, 5.25 GHz",
    "desense_by_low_dbm": "2.44 GHz tone for 1 dB less gain at 5.25 GHz",
    "desense_by_high_dbm": "5.25 GHz tone for 1 dB less gain at 2.44 GHz",
}
MODEL_COMPRESSION = {"p1db_low_dbm": "p1db_model_low_dbm", "p1db_high_dbm": "p1db_model_high_dbm",
                     "desense_by_low_dbm": "desense_model_by_low_dbm",
                     "desense_by_high_dbm": "desense_model_by_high_dbm"}
NEAR_SPACING = 4e6  # Hz, the spacing of make two-tone-4mhz
SPACING_HEADER = ("spacing_hz", "iip3_low_dbm", "iip3_high_dbm")
SPACING_SPAN = (1e6, 40e6)  # Hz
REL = 1e-6


def number(value, unit=""):
    text = f"{value:.4g}" if abs(value) < 1e4 else f"{value:.0f}"
    return f"{text} {unit}".strip()


def quoted(name):
    return f"`{name}`"


# Inputs

@dataclass
class Macro:
    name: str
    kind: str
    run: Path
    config: str
    locked: list
    own: list
    corners: dict
    records: list
    verdict: str
    finished: datetime
    cell: dict

    @property
    def rows(self):
        return self.locked + self.own

    @property
    def command(self):
        return f"signoff run {self.config}"

    def figures(self, bench, corner, names=()):
        """Figures of a bench at a corner, each of names required."""
        found = bench_figures(self.run, bench, corner)
        missing = [name for name in names if name not in found]
        if missing:
            raise MeasureError(f"{self.run / 'spec' / bench / corner}: {bench} printed no "
                               f"{', '.join(missing)}")
        return found


def verdict_of(report, name=None):
    """The run's verdict; with name, the run must be of the configuration of that name."""
    try:
        data = json.loads(Path(report).read_text())
        verdict = data["verdict"]
    except (OSError, KeyError, TypeError, json.JSONDecodeError) as err:
        raise MeasureError(f"{report}: no verdict ({err})") from None
    if verdict not in ("PASS", "OPEN", "FAIL", "PARTIAL", "ERROR"):
        raise MeasureError(f"{report}: verdict {verdict!r} is not read")
    if name is not None and data.get("name") != name:
        raise MeasureError(f"{report}: a run of {data.get('name')!r}, not of {name}")
    return verdict


def load_macro(run, config):
    """One macro's sign-off run folder with the rows and corners of its configuration."""
    run, name = Path(run), Path(config).stem
    if name not in KINDS:
        raise MeasureError(f"{config}: the datasheet knows the configurations "
                           f"{', '.join(KINDS)}, not {name}")
    report = run / "report.json"
    if not report.is_file():
        raise MeasureError(f"{report}: missing, so {run} is not a signoff run folder")
    top = load(config)
    base = load(top["include"]) if "include" in top else {}
    corners = {c["name"]: c for c in base.get("corner", []) + top.get("corner", [])}
    locked, own = base.get("spec", []), top.get("spec", [])
    cells = top.get("cell", [])
    if not corners or not locked + own or len(cells) != 1:
        raise MeasureError(f"{config}: no corners, no [[spec]] rows or not one [[cell]]")
    finished = datetime.fromtimestamp(report.stat().st_mtime, timezone.utc)
    return Macro(name, KINDS[name], run, str(config), locked, own, corners,
                 read_values(run / "spec" / "values.csv"), verdict_of(report, name), finished,
                 cells[0])


def read_json(path, maker):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} is missing; {maker} writes it")
    try:
        data = json.loads(path.read_text())
    except (OSError, json.JSONDecodeError) as err:
        raise MeasureError(f"{path}: {err}") from None
    if not isinstance(data, dict):
        raise MeasureError(f"{path}: not a JSON object")
    return data


def real(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def entry_of(data, path, macro, words):
    """One macro's entry of a shared JSON file, with its run, view and corner."""
    entry = data.get(macro)
    if not isinstance(entry, dict):
        raise MeasureError(f"{path}: no entry for {macro}")
    for key in words:
        if not isinstance(entry.get(key), str) or not entry[key]:
            raise MeasureError(f"{path}: {macro} has no {key}")
    return entry


@dataclass(frozen=True)
class Level:
    """A power level found within a sweep (value), or one above the sweep's top (above)."""
    value: float = None
    above: float = None

    def text(self, unit="dBm"):
        if self.value is None:
            return f"above {number(self.above, unit)}"
        return number(self.value, unit)


def level_of(entry, name, where):
    value = entry.get(name)
    if real(value):
        return Level(value=float(value))
    above_name = name[:-len("_dbm")] + "_above_dbm"
    if value is None and name in entry and real(entry.get(above_name)):
        return Level(above=float(entry[above_name]))
    raise MeasureError(f"{where}: {name} is {value!r}, with no number in {above_name}")


def read_compression(path, macros):
    """{macro: {"run", "view", "corner", "transistors": {figure: Level}, "model": {...}}}."""
    data = read_json(path, "`make compression`")
    found = {}
    for macro in macros:
        entry = entry_of(data, path, macro, ("run", "view", "corner"))
        model = entry.get("model")
        if not isinstance(model, dict):
            raise MeasureError(f"{path}: {macro} has no model figures")
        found[macro] = {
            **{key: entry[key] for key in ("run", "view", "corner")},
            "transistors": {name: level_of(entry, name, f"{path}: {macro}")
                            for name in COMPRESSION},
            "model": {name: level_of(model, name, f"{path}: {macro} model")
                      for name in COMPRESSION}}
    return found


def read_near_tones(path, macros):
    """{macro: {"run", "view", "corner", "low", "high"}} of the 4 MHz two-tone runs."""
    data = read_json(path, "`make two-tone-4mhz`")
    found = {}
    for macro in macros:
        entry = entry_of(data, path, macro, ("run", "view", "corner"))
        if not real(entry.get("spacing_hz")) or abs(entry["spacing_hz"] / NEAR_SPACING - 1) > REL:
            raise MeasureError(f"{path}: {macro} ran tones {entry.get('spacing_hz')!r} Hz apart, "
                               f"not {NEAR_SPACING:g}")
        for band in PAIRS:
            if not real(entry.get(f"iip3_{band}_dbm")):
                raise MeasureError(f"{path}: {macro} has no number in iip3_{band}_dbm")
        found[macro] = {**{key: entry[key] for key in ("run", "view", "corner")},
                        **{band: float(entry[f"iip3_{band}_dbm"]) for band in PAIRS}}
    return found


def read_spacing(path):
    """Spacing (Hz) and the model's IIP3 in each band (dBm) of an iip3_spacing.txt."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as err:
        raise MeasureError(f"{path} is missing or unreadable ({err.strerror}); the model bench "
                           f"writes it") from None
    if not lines or tuple(lines[0].split()) != SPACING_HEADER:
        raise MeasureError(f"{path}: the header is not '{' '.join(SPACING_HEADER)}'")
    table = []
    for count, line in enumerate(lines[1:], 2):
        try:
            values = [float(word) for word in line.split()]
        except ValueError:
            values = []
        if len(values) != 3 or not all(math.isfinite(v) for v in values):
            raise MeasureError(f"{path}: line {count} is not three numbers: {line!r}")
        table.append(values)
    if len(table) < 2:
        raise MeasureError(f"{path}: {len(table)} spacings, too few for a curve")
    spacing, low, high = (np.array(column) for column in zip(*table))
    if np.any(np.diff(spacing) <= 0):
        raise MeasureError(f"{path}: the spacings do not rise")
    lo, hi = SPACING_SPAN
    if abs(spacing[0] / lo - 1) > REL or abs(spacing[-1] / hi - 1) > REL:
        raise MeasureError(f"{path}: spacings {spacing[0]:g} to {spacing[-1]:g} Hz, not "
                           f"{lo:g} to {hi:g}")
    return {"spacing": spacing, "low": low, "high": high}


def spacing_at(curve, spacing, band):
    """The model's IIP3 at a spacing, interpolated on the logarithm of the spacing."""
    grid = curve["spacing"]
    if not grid[0] * (1 - REL) <= spacing <= grid[-1] * (1 + REL):
        raise MeasureError(f"spacing {spacing:g} Hz lies outside the model's curve")
    return float(np.interp(np.log(spacing), np.log(grid), curve[band]))


def spacing_curves(macro):
    return {corner: read_spacing(macro.run / "spec" / "model" / corner / "iip3_spacing.txt")
            for corner in macro.corners}


def read_counts(path):
    """A wake-up table of `make wakeup-table`, and its results by (count, corner). A figure that
    no row judges may be absent, since the current-reuse version has no cascode gate."""
    data = read_json(path, "`make wakeup-table`")
    keys = ("command", "run", "config", "source", "rows", "counts", "corners", "results")
    if any(key not in data for key in keys):
        raise MeasureError(f"{path}: not a wake-up table (keys {', '.join(keys)})")
    try:
        rows, counts, corners = data["rows"], list(data["counts"]), list(data["corners"])
        for row in rows:
            if row["figure"] not in wakeup_table.HEADINGS or not ("min" in row or "max" in row):
                raise MeasureError(f"{path}: row {row['name']} is not read")
        judged = {"settle_ns"} | {row["figure"] for row in rows}
        cells = {}
        for result in data["results"]:
            key = (result["count"], result["corner"])
            if key[0] not in counts or key[1] not in corners:
                raise MeasureError(f"{path}: a result at count {key[0]}, {key[1]} lies outside "
                                   f"the table")
            if key in cells:
                raise MeasureError(f"{path}: two results at count {key[0]}, {key[1]}")
            for name in judged:
                if not real(result.get(name)):
                    raise MeasureError(f"{path}: count {key[0]} at {key[1]}: {name} is "
                                       f"{result.get(name)!r}")
            cells[key] = result
    except (KeyError, TypeError) as err:
        raise MeasureError(f"{path}: garbled ({err!r})") from None
    missing = [f"count {c} at {k}" for c in counts for k in corners if (c, k) not in cells]
    if missing or not counts or not corners:
        raise MeasureError(f"{path}: no result for {', '.join(missing) or 'any count'}")
    return {**data, "counts": counts, "corners": corners, "cells": cells}


def count_keeps(data, count, corner):
    return all(meets(row, data["cells"][count, corner][row["figure"]]) for row in data["rows"])


def worst_wakeup(data, count):
    corner = max(data["corners"], key=lambda k: data["cells"][count, k]["settle_ns"])
    return data["cells"][count, corner]["settle_ns"], corner


def recommend(data):
    """The count with the shortest wake-up at its worst corner among those that keep every row
    at every corner, the lower count on a tie; None where no count keeps them."""
    keeping = [count for count in data["counts"]
               if all(count_keeps(data, count, corner) for corner in data["corners"])]
    if not keeping:
        return None
    return min(keeping, key=lambda count: (worst_wakeup(data, count)[0], count))


# Tables

def margin(row, value):
    """Distance of a value inside its limits; negative outside."""
    sides = []
    if "min" in row:
        sides.append(value - row["min"])
    if "max" in row:
        sides.append(row["max"] - value)
    if not sides:
        raise MeasureError(f"row {row['name']} has no limit")
    return min(sides)


def worst_of(row, records):
    return min(records, key=lambda r: margin(row, r["value"]))


def view_of(row):
    bench, _, figure = row["figure"].partition(".")
    if bench == "two_tone":
        return "model against joined extraction" if "model" in figure else \
            f"{EXTRACTED}, transient"
    return VIEWS.get(bench, EXTRACTED)


def marked(row, value, text):
    return text if margin(row, value) >= 0 else f"**{text}**"


def row_line(macro, row, corners):
    """One row of one macro: the value at each corner (the worst where a corner has samples or
    several runs, in bold where it misses), the worst of all, its margin and the view."""
    name, unit = row["name"], row.get("unit", "")
    found = [r for r in macro.records if r["row"] == name]
    if not found:
        raise MeasureError(f"{macro.run / 'spec' / 'values.csv'}: row {name} has no value")
    unplaced = [r["where"] for r in found if r["where"].split(" ")[0] not in corners]
    if unplaced:
        raise MeasureError(f"row {name} of {macro.name} has values at {', '.join(unplaced)}, "
                           f"not a corner")
    cells = []
    for corner in corners:
        here = [r for r in found if r["where"].split(" ")[0] == corner]
        if not here:
            cells.append("")
            continue
        worst = worst_of(row, here)
        text = number(worst["value"])
        if len(here) > 1 or here[0]["where"] != corner:
            kind = "samples" if any("sample" in r["where"] for r in here) else "runs"
            text += f" (worst of {len(here)} {kind})"
        cells.append(marked(row, worst["value"], text))
    worst = worst_of(row, found)
    gap = margin(row, worst["value"])
    label = name + (" (stretch)" if row.get("stretch") else "")
    limit = f"{limit_text(row)} {unit}".strip()
    return (f"| {label} | {quoted(macro.name)} | {limit} | " + " | ".join(cells)
            + f" | {marked(row, worst['value'], number(worst['value'], unit))} ({worst['where']})"
            + f" | {number(gap, unit)} | {'yes' if gap >= 0 else '**no**'} | {view_of(row)} |")


def shared_corners(macros):
    names = [list(macro.corners) for macro in macros]
    if any(n != names[0] for n in names):
        raise MeasureError("the configurations have different corners: "
                           + "; ".join(f"{m.name} {', '.join(m.corners)}" for m in macros))
    return names[0]


def rows_table(macros, kind):
    """Rows of one kind ("locked" or "own") of every macro, the macros' lines of a row side by
    side."""
    corners = shared_corners(macros)
    order = []
    for macro in macros:
        order += [row["name"] for row in getattr(macro, kind) if row["name"] not in order]
    head = "| Row | Macro | Limit | " + " | ".join(corners) + " | Worst | Margin | Met | View |"
    lines = [head, "|" + "---|" * (len(corners) + 7)]
    for name in order:
        for macro in macros:
            rows = [row for row in getattr(macro, kind) if row["name"] == name]
            if rows:
                lines.append(row_line(macro, rows[0], corners))
    return "\n".join(lines)


def misses(macro):
    """Names of the macro's gating rows with a value outside the limit."""
    return [row["name"] for row in macro.rows if not row.get("stretch")
            and any(r["row"] == row["name"] and margin(row, r["value"]) < 0
                    for r in macro.records)]


def caption(macros, what, view=EXTRACTED):
    runs = " and ".join(f"`{m.command}`" for m in macros)
    return f"Run: {runs}, {what}. View: {view}."


def macro_table(macros, bench, columns, optional=None):
    """Printed figures of a bench for each macro at each corner: columns is
    [(figure, heading, unit)], optional {figure: {macro: text}} where a macro prints none."""
    optional = optional or {}
    head = "| Macro | Corner | " + " | ".join(h for _, h, _ in columns) + " |"
    lines = [head, "|" + "---|" * (len(columns) + 2)]
    for macro in macros:
        needed = [f for f, _, _ in columns if macro.name not in optional.get(f, {})]
        for corner in macro.corners:
            figures = macro.figures(bench, corner, needed)
            cells = [number(figures[f], u) if f in needed else optional[f][macro.name]
                     for f, _, u in columns]
            lines.append(f"| {quoted(macro.name)} | {corner} | " + " | ".join(cells) + " |")
    return "\n".join(lines)


def supply_table(macros, supplies=SUPPLIES):
    """Enabled supply current at each corner against the supply voltage."""
    head = "| Macro | Corner | " + " | ".join(f"{v:.2f} V" for v in supplies) + " |"
    lines = [head, "|" + "---|" * (len(supplies) + 2)]
    for macro in macros:
        for corner in macro.corners:
            cells = [number(macro.figures("supply", f"{corner}_vdd_{vdd:g}", ["idd_ma"])["idd_ma"],
                            "mA") for vdd in supplies]
            lines.append(f"| {quoted(macro.name)} | {corner} | " + " | ".join(cells) + " |")
    return "\n".join(lines)


def samples_of(macro, bench, figure, corner="tt"):
    """A figure of every mismatch sample of a bench, in sample order."""
    folders = {}
    for folder in (macro.run / "spec" / bench).glob(f"{corner}_sample_*"):
        text = folder.name[len(f"{corner}_sample_"):]
        if text.isdigit():
            folders[int(text)] = folder.name
    if len(folders) < 2:
        raise MeasureError(f"{macro.run / 'spec' / bench}: {len(folders)} mismatch samples at "
                           f"{corner}, too few for a spread")
    return [macro.figures(bench, folders[k], [figure])[figure] for k in sorted(folders)]


def row_named(macro, name):
    found = [row for row in macro.rows if row["name"] == name]
    if not found:
        raise MeasureError(f"{macro.config} has no row {name}")
    return found[0]


SPREAD = (("idd_ma", "Supply current, enabled", "mA", "supply_current_mismatch"),
          ("ipd_ua", "Power-down current", "uA", "powerdown_current"))


def spread_table(macros):
    """Mean, sigma and range of the supply bench's currents over the mismatch samples at tt,
    and the distance from the mean to the row's limit in sigmas."""
    head = ("| Macro | Figure | Samples | Mean | Sigma | Lowest | Highest | Limit "
            "| Mean to limit |")
    lines = [head, "|" + "---|" * 9]
    for macro in macros:
        for figure, label, unit, name in SPREAD:
            row = row_named(macro, name)
            values = samples_of(macro, "supply", figure)
            mean, sigma = statistics.fmean(values), statistics.stdev(values)
            lines.append(f"| {quoted(macro.name)} | {label} | {len(values)} | "
                         f"{number(mean, unit)} | {number(sigma, unit)} | "
                         f"{number(min(values), unit)} | {number(max(values), unit)} | "
                         f"{limit_text(row)} {unit} | "
                         f"{sigmas_to_limit(row, mean, sigma):.3g} sigma |")
    return "\n".join(lines)


def wakeup_figures(macros):
    columns = [("fc_count", "count", ""), ("wake_to_pd_ns", "wake to pd", "ns"),
               ("fc_width_ns", "fc width", "ns"), ("settle_ns", "settled after pd", "ns"),
               ("vcas_step_mv", "vcas at release", "mV")]
    optional = {"vcas_step_mv": {m.name: "no cascode" for m in macros if m.kind != "cascode"}}
    return macro_table(macros, "wakeup_seq", columns, optional)


def two_tone_table(macros, corner="tt"):
    """The transistors' IIP3 of the two-tone bench at both tone levels in each band."""
    head = "| Macro | Band | Tones | -35 dBm tones | -25 dBm tones | IM3 slope |"
    lines = [head, "|" + "---|" * 6]
    for macro in macros:
        for band, f1 in PAIRS.items():
            names = [f"iip3_{band}_dbm", f"iip3_{band}_m25_dbm", f"im3_slope_{band}"]
            figures = macro.figures("two_tone", corner, names)
            tones = f"{f1 / 1e9:g} and {(f1 + SPACING) / 1e9:g} GHz"
            lines.append(f"| {quoted(macro.name)} | {band} | {tones} | "
                         f"{number(figures[names[0]], 'dBm')} | "
                         f"{number(figures[names[1]], 'dBm')} | {number(figures[names[2]])} |")
    return "\n".join(lines)


def transistor_iip3(macro, near, corner="tt"):
    """{spacing: {band: IIP3}} of the transistors: 4 MHz from make two-tone-4mhz, 40 MHz from
    the two-tone bench of the sign-off run."""
    far = macro.figures("two_tone", corner, [f"iip3_{band}_dbm" for band in PAIRS])
    return {NEAR_SPACING: {band: near[band] for band in PAIRS},
            SPACING: {band: far[f"iip3_{band}_dbm"] for band in PAIRS}}


def spacing_table(macros, curves, near):
    """Transistors against the model at 4 and 40 MHz, at the corner of the transistor runs."""
    head = ("| Macro | Band | Spacing | Transistors | Model | Model less transistors "
            "| Transistor run |")
    lines = [head, "|" + "---|" * 7]
    for macro in macros:
        corner = near[macro.name]["corner"]
        if corner != "tt":
            raise MeasureError(f"the 4 MHz run of {macro.name} is at {corner}, and the two-tone "
                               f"bench's at tt")
        measured = transistor_iip3(macro, near[macro.name])
        runs = {NEAR_SPACING: f"`{near[macro.name]['run']}`, {near[macro.name]['view']}",
                SPACING: f"`{macro.command}`, two_tone, {EXTRACTED}"}
        for band in PAIRS:
            for spacing in (NEAR_SPACING, SPACING):
                tr = measured[spacing][band]
                model = spacing_at(curves[macro.name][corner], spacing, band)
                lines.append(f"| {quoted(macro.name)} | {band} | {spacing / 1e6:g} MHz | "
                             f"{number(tr, 'dBm')} | {number(model, 'dBm')} | "
                             f"{number(model - tr, 'dB')} | {runs[spacing]} |")
    return "\n".join(lines)


def spacing_corner_table(macros, curves):
    """The model's IIP3 at 4 and 40 MHz at every corner."""
    head = "| Macro | Corner | " + " | ".join(
        f"{band} band, {s / 1e6:g} MHz" for band in PAIRS for s in (NEAR_SPACING, SPACING)) + " |"
    lines = [head, "|" + "---|" * 6]
    for macro in macros:
        for corner, curve in curves[macro.name].items():
            cells = [number(spacing_at(curve, s, band), "dBm")
                     for band in PAIRS for s in (NEAR_SPACING, SPACING)]
            lines.append(f"| {quoted(macro.name)} | {corner} | " + " | ".join(cells) + " |")
    return "\n".join(lines)


def model_compression(macro, corner):
    figures = macro.figures("model", corner, list(MODEL_COMPRESSION.values()))
    return {name: figures[printed] for name, printed in MODEL_COMPRESSION.items()}


def distance_text(model, transistors):
    if model.value is None or transistors.value is None:
        return "not reached in a sweep"
    return number(model.value - transistors.value, "dB")


def compression_table(macros, compression):
    """Transistors against the model for each figure of make compression, with the sign-off
    run's model bench at the same corner beside them."""
    head = ("| Macro | Figure | Transistors | Model | Model less transistors "
            "| Model, sign-off run |")
    lines = [head, "|" + "---|" * 6]
    for macro in macros:
        entry = compression[macro.name]
        if entry["corner"] not in macro.corners:
            raise MeasureError(f"compression of {macro.name} ran at {entry['corner']}, not a "
                               f"corner of {macro.config}")
        bench = model_compression(macro, entry["corner"])
        for name in COMPRESSION:
            tr, model = entry["transistors"][name], entry["model"][name]
            lines.append(f"| {quoted(macro.name)} | {COMPRESSION_HEADINGS[name]} | {tr.text()} | "
                         f"{model.text()} | {distance_text(model, tr)} | "
                         f"{number(bench[name], 'dBm')} |")
    return "\n".join(lines)


def compression_corner_table(macros):
    head = "| Macro | Corner | " + " | ".join(COMPRESSION_HEADINGS.values()) + " |"
    lines = [head, "|" + "---|" * (len(COMPRESSION) + 2)]
    for macro in macros:
        for corner in macro.corners:
            figures = model_compression(macro, corner)
            lines.append(f"| {quoted(macro.name)} | {corner} | "
                         + " | ".join(number(figures[n], "dBm") for n in COMPRESSION) + " |")
    return "\n".join(lines)


def compression_caption(macros, compression):
    runs = []
    for macro in macros:
        entry = compression[macro.name]
        text = f"`{entry['run']}` at {entry['corner']} on the {entry['view']}"
        if text not in runs:
            runs.append(text)
    benches = " and ".join(f"`{m.command}`" for m in macros)
    return (f"Run: {' and '.join(runs)} for the transistors and the model beside them, and the "
            f"model bench of {benches} at the same corner for the last column. View: "
            f"transistors on the {EXTRACTED}, and the model on its operating point.")


def count_table(macros, counts):
    """Worst wake-up over the corners at each count of each macro, and the rows a count misses."""
    numbers = sorted({c for data in counts.values() for c in data["counts"]})
    head = "| Count | Fast charge | " + " | ".join(
        f"{quoted(m.name)} wake-up | {quoted(m.name)} rows" for m in macros) + " |"
    lines = [head, "|" + "---|" * (2 + 2 * len(macros))]
    for count in numbers:
        cells = []
        for macro in macros:
            data = counts[macro.name]
            if count not in data["counts"]:
                cells += ["not run", ""]
                continue
            value, corner = worst_wakeup(data, count)
            missed = [row["name"] for row in data["rows"]
                      if not all(meets(row, data["cells"][count, k][row["figure"]])
                                 for k in data["corners"])]
            cells += [f"{number(value)} ns ({corner})",
                      "all kept" if not missed else "misses " + ", ".join(missed)]
        lines.append(f"| {count} | {count * wakeup_table.CLOCK_NS:g} ns | " + " | ".join(cells)
                     + " |")
    return "\n".join(lines)


def count_text(macros, counts, names):
    """The recommended count of each macro and where each table comes from."""
    parts = []
    for macro in macros:
        data = counts[macro.name]
        count = recommend(data)
        subset = ""
        if list(data["counts"]) != list(wakeup_table.COUNTS) or \
                data["corners"] != list(macro.corners):
            subset = (f" That run holds counts {', '.join(str(c) for c in data['counts'])} at "
                      f"{', '.join(data['corners'])} only.")
        source = (f"`{data['command']}` wrote its table (`{names[macro.name]}`) from the run "
                  f"folder `{data['run']}` of `{data['config']}` at {data['source']}, "
                  f"view {EXTRACTED} with the RTL in d_cosim.{subset}")
        if count is None:
            parts.append(f"For {quoted(macro.name)} no count keeps every row at every corner. "
                         + source)
            continue
        value, corner = worst_wakeup(data, count)
        parts.append(f"For {quoted(macro.name)} set count to {count} "
                     f"({count * wakeup_table.CLOCK_NS:g} ns of fast charge). It gives the "
                     f"shortest wake-up at the worst corner ({number(value)} ns at {corner}) "
                     f"among the counts that keep every row at every corner. {source}")
    return "\n\n".join(parts)


def gds_size(path):
    """Width and height (um) of the top cell's bounding box."""
    import klayout.db as db
    if not Path(path).is_file():
        raise MeasureError(f"{path} is missing; `make layout` draws it")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as err:
        raise MeasureError(f"{path}: {err}") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise MeasureError(f"{path}: {len(tops)} top cells, not one")
    box = tops[0].dbbox()
    return box.width(), box.height()


def layout_table(macros, sizes):
    lines = ["| Macro | Core | Width | Height | Area |", "|---|---|---|---|---|"]
    for macro in macros:
        width, height = sizes[macro.name]
        lines.append(f"| {quoted(macro.name)} | {quoted(macro.cell['name'])} | {width:.1f} um | "
                     f"{height:.1f} um | {width * height:,.0f} um2 |")
    return "\n".join(lines)


def runs_table(macros):
    lines = ["| Macro | Core | Command | Run folder | Finished | Verdict |",
             "|---|---|---|---|---|---|"]
    for m in macros:
        lines.append(f"| {quoted(m.name)} ({m.kind}) | {quoted(m.cell['name'])} | "
                     f"`{m.command}` | `{m.run}` | {m.finished:%Y-%m-%d %H:%M} UTC | "
                     f"SIGNOFF {m.verdict} |")
    return "\n".join(lines)


def corner_table(macros):
    corners = macros[0].corners
    for macro in macros[1:]:
        for name, corner in macro.corners.items():
            if corner != corners[name]:
                raise MeasureError(f"corner {name} of {macro.config} differs from "
                                   f"{macros[0].config}'s")
    lines = ["| Corner | MOS | Supply | Temperature | Passives |", "|---|---|---|---|---|"]
    for name, c in corners.items():
        passives = c.get("res", "typical")
        lines.append(f"| {name} | {c['process']} | {c['vdd']:g} V | {c['temp']:g} C | "
                     f"{passives} |")
    return "\n".join(lines)


# Choosing a macro

@dataclass
class Compared:
    label: str
    topic: str
    unit: str
    values: dict  # macro: Level
    higher_better: bool
    where: str = ""

    def leader(self):
        """The macro that does better, or None on a tie or where a sweep leaves it open."""
        (a, first), (b, second) = self.values.items()
        if first.value is None and second.value is None:
            return None
        if first.value is None or second.value is None:
            reached, open_name = (b, a) if first.value is None else (a, b)
            top = self.values[open_name].above
            if self.values[reached].value < top and self.higher_better:
                return open_name
            return None
        if number(first.value) == number(second.value):
            return None
        return a if (first.value > second.value) == self.higher_better else b


def worst_row(macro, name):
    row = row_named(macro, name)
    found = [r for r in macro.records if r["row"] == name]
    if not found:
        raise MeasureError(f"{macro.run / 'spec' / 'values.csv'}: row {name} has no value")
    return Level(value=worst_of(row, found)["value"])


def lower_level(levels):
    """The lower of two levels; a level above a sweep's top counts as that top."""
    reached = [level for level in levels if level.value is not None]
    if reached:
        return min(reached, key=lambda level: level.value)
    return min(levels, key=lambda level: level.above)


def comparisons(macros, counts, compression, sizes, corner="tt"):
    """The figures that tell the macros apart, each with the macro that does better."""
    found = []

    def add(label, topic, unit, values, higher_better, where=""):
        found.append(Compared(label, topic, unit, values, higher_better, where))

    vdd = macros[0].corners[corner]["vdd"]
    add(f"Burst power at {corner}, {vdd:g} V", "burst power", "mW",
        {m.name: Level(value=vdd * m.figures("supply", corner, ["idd_ma"])["idd_ma"])
         for m in macros}, False, "supply bench")
    for name, label, topic, higher in (
            ("gain", "Gain, lowest S21 over both bands", "gain", True),
            ("noise_figure", "Noise figure, highest over both bands", "noise figure", False),
            ("input_match", "S11, highest over both bands", "input match", False),
            ("powerdown_current", "Power-down current", "power-down current", False)):
        add(label, topic, row_named(macros[0], name).get("unit", ""),
            {m.name: worst_row(m, name) for m in macros}, higher, "worst corner")
    for band, text in (("low", "2.44 and 2.48 GHz"), ("high", "5.24 and 5.28 GHz")):
        add(f"IIP3, tones at {text}", f"IIP3 in the {band} band", "dBm",
            {m.name: Level(value=m.figures("two_tone", corner, [f"iip3_{band}_dbm"])
                           [f"iip3_{band}_dbm"]) for m in macros}, True,
            f"transistors, {corner}")
    add("Input P1dB, lower of both bands", "compression", "dBm",
        {m.name: lower_level([compression[m.name]["transistors"][n]
                              for n in ("p1db_low_dbm", "p1db_high_dbm")]) for m in macros},
        True, f"transistors, {compression[macros[0].name]['corner']}")
    add("Blocker for 1 dB of desense, lower of both bands", "desense", "dBm",
        {m.name: lower_level([compression[m.name]["transistors"][n]
                              for n in ("desense_by_low_dbm", "desense_by_high_dbm")])
         for m in macros}, True, f"transistors, {compression[macros[0].name]['corner']}")
    wake = {}
    for m in macros:
        count = recommend(counts[m.name])
        if count is None:
            raise MeasureError(f"no count keeps every wake-up row of {m.name}, so the macros' "
                               f"wake-up cannot be compared")
        wake[m.name] = Level(value=worst_wakeup(counts[m.name], count)[0])
    add("Wake-up at the recommended count", "wake-up", "ns", wake, False, "worst corner")
    add("Core area", "core area", "um2",
        {m.name: Level(value=sizes[m.name][0] * sizes[m.name][1]) for m in macros}, False,
        "drawn layout")
    return found


def listed(items):
    return items[0] if len(items) == 1 else ", ".join(items[:-1]) + " and " + items[-1]


def choosing(macros, compared):
    """The figures that tell the macros apart, side by side, and which one does better."""
    head = "| Figure | " + " | ".join(f"{quoted(m.name)}" for m in macros) + " | Better |"
    lines = [head, "|" + "---|" * (len(macros) + 2)]
    for item in compared:
        leader = item.leader()
        lines.append(f"| {item.label} ({item.where}) | "
                     + " | ".join(item.values[m.name].text(item.unit) for m in macros)
                     + f" | {quoted(leader) if leader else 'neither'} |")
    return "\n".join(lines)


def choosing_text(macros, compared, power="burst power"):
    """Which macro suits which case, from the figures that each one leads."""
    leads = {m.name: [item.topic for item in compared if item.leader() == m.name]
             for m in macros}
    text = [f"{quoted(m.name)} does better in {listed(leads[m.name])}." for m in macros
            if leads[m.name]]
    saver = [item.leader() for item in compared if item.topic == power]
    others = [m.name for m in macros if m.name not in saver and leads[m.name]]
    if saver and saver[0] and others:
        text.append(f"Choose {quoted(saver[0])} where the power drawn in each burst sets your "
                    f"budget and its other figures still meet your link budget, and "
                    f"{quoted(others[0])} otherwise.")
    elif saver and saver[0]:
        text.append(f"{quoted(saver[0])} does better in every figure that tells the macros "
                    f"apart.")
    missed = {m.name: misses(m) for m in macros}
    if not any(missed.values()):
        text.append("Both macros meet every gating row at every corner.")
    for name, rows in missed.items():
        if rows:
            text.append(f"{quoted(name)} misses the rows {', '.join(rows)} (Electrical "
                        f"characteristics).")
    return " ".join(text)


# Curves

def pyplot():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    return plt


def save(figure, path, dpi=80):
    """Save a figure as a palette PNG, which keeps it a few tens of kB."""
    from PIL import Image
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png", dpi=dpi)
    pyplot().close(figure)
    buffer.seek(0)
    image = Image.open(buffer).convert("RGB")
    image.quantize(colors=PLOT_COLOURS, dither=Image.Dither.NONE).save(path, optimize=True)


def shade(axis):
    for lo, hi in BANDS:
        axis.axvspan(lo / 1e9, hi / 1e9, color="0.92")


def run_names(macros):
    return ", ".join(m.command for m in macros)


def plot_sparams(macros, out):
    plt = pyplot()
    figure, axes = plt.subplots(3, len(macros), figsize=(8, 6.6), sharex=True, sharey="row")
    for column, macro in zip(axes.T, macros):
        for corner in macro.corners:
            f, s = sparam.read(macro.run / "spec" / "sparam" / corner / "lna.s2p")
            keep = f <= 8e9
            for axis, (i, j) in zip(column, ((1, 0), (0, 0), (1, 1))):
                axis.plot(f[keep] / 1e9, sparam.db(s[keep, i, j]), label=corner, linewidth=0.8)
        for axis, name, limits in zip(column, ("S21", "S11", "S22"),
                                      ((-40, 25), (-30, 0), (-30, 0))):
            shade(axis)
            axis.set_ylim(*limits)
            axis.grid(True, linewidth=0.3)
            if macro is macros[0]:
                axis.set_ylabel(f"{name} (dB)")
        column[0].axhline(10, color="k", linewidth=0.6, linestyle="--")
        column[1].axhline(-8, color="k", linewidth=0.6, linestyle="--")
        column[0].set_title(f"{macro.name} ({macro.kind})", fontsize=9)
        column[-1].set_xlabel("Frequency (GHz)")
    axes[1, 0].legend(ncol=2, fontsize=7, loc="lower left")
    figure.suptitle(f"S-parameters over the corners, {EXTRACTED} (dashed: the limits)\n"
                    f"{run_names(macros)}", fontsize=8)
    figure.tight_layout()
    save(figure, out)


def plot_noise(macros, out):
    plt = pyplot()
    figure, axes = plt.subplots(1, len(macros), figsize=(8, 3.2), sharey=True)
    for axis, macro in zip(axes, macros):
        for corner, settings in macro.corners.items():
            cols = read(macro.run / "spec" / "noise" / corner / "noise.txt")
            factor = noise.noise_factor(cols["inoise_spectrum"], settings["temp"] + 273.15)
            axis.plot(cols["frequency"] / 1e9, 10 * np.log10(factor), label=corner,
                      linewidth=0.8)
        shade(axis)
        axis.axhline(5.0, color="k", linewidth=0.6, linestyle="--")
        axis.set_ylim(0, 8)
        axis.set_xlabel("Frequency (GHz)")
        axis.grid(True, linewidth=0.3)
        axis.set_title(f"{macro.name} ({macro.kind})", fontsize=9)
    axes[0].set_ylabel("Noise figure (dB)")
    axes[0].legend(ncol=3, fontsize=7)
    figure.suptitle(f"Noise figure over the corners, {EXTRACTED} (dashed: the limit)\n"
                    f"{run_names(macros)}", fontsize=8)
    figure.tight_layout()
    save(figure, out)


def plot_model(macros, out, corner="tt"):
    """S21 of the model (solid) against the transistors (dotted) at every corner, and the model's
    IIP3 against frequency with the transistor figures of the two_tone bench at corner."""
    plt = pyplot()
    figure, axes = plt.subplots(2, len(macros), figsize=(8, 5.6), sharex=True, sharey="row")
    for column, macro in enumerate(macros):
        top, bottom = axes[0][column], axes[1][column]
        colours = {}
        for name in macro.corners:
            folder = macro.run / "spec" / "model" / name
            table = np.loadtxt(folder / "model.txt", skiprows=1, ndmin=2)
            if table.shape[1] != 7:
                raise MeasureError(f"{folder / 'model.txt'}: {table.shape[1]} columns, not 7")
            line, = top.plot(table[:, 0] / 1e9, table[:, 1], linewidth=0.8, label=name)
            colours[name] = line.get_color()
            f_tr, s_tr = sparam.read(folder / "tr.s2p")
            top.plot(f_tr / 1e9, sparam.db(s_tr[:, 1, 0]), linestyle=":", linewidth=1.2,
                     color=line.get_color())
            bottom.plot(table[:, 0] / 1e9, table[:, 6], linewidth=0.8, color=line.get_color())
        measured = bench_figures(macro.run, "two_tone", corner)
        for band, f1 in PAIRS.items():
            name = f"iip3_{band}_dbm"
            if name not in measured:
                raise MeasureError(f"{macro.run}: two_tone at {corner} printed no {name}")
            bottom.plot(f1 / 1e9, measured[name], marker="o", linestyle="none",
                        color=colours.get(corner, "k"),
                        label=f"{corner} transistors" if band == "low" else None)
        for axis in (top, bottom):
            shade(axis)
            axis.grid(True, linewidth=0.3)
        top.set_ylim(-40, 25)
        top.set_title(f"{macro.name} ({macro.kind})", fontsize=9)
        bottom.axhline(-10, color="k", linewidth=0.6, linestyle="--")
        bottom.set_xlabel("Frequency (GHz)")
        bottom.legend(fontsize=7)
    axes[0][0].set_ylabel("S21 (dB)")
    axes[1][0].set_ylabel("Model IIP3 (dBm)")
    axes[0][0].legend(ncol=2, fontsize=7)
    figure.suptitle("Model (solid) against the transistors on the joined extraction (dotted), and "
                    f"the model's IIP3 with the transistors at {corner} (points)\n"
                    f"{run_names(macros)}", fontsize=8)
    figure.tight_layout()
    save(figure, out)


def plot_spacing(macros, curves, near, out, corner="tt"):
    """The model's IIP3 against the tone spacing at tt, the corners' spread shaded, and the
    transistors at 4 and 40 MHz."""
    plt = pyplot()
    figure, axes = plt.subplots(1, len(PAIRS), figsize=(8, 3.4), sharey=True)
    for axis, band in zip(axes, PAIRS):
        for macro in macros:
            colour = COLOURS[macro.name]
            spacing = curves[macro.name][corner]["spacing"] / 1e6
            every = np.array([curve[band] for curve in curves[macro.name].values()])
            axis.fill_between(spacing, every.min(axis=0), every.max(axis=0), color=colour,
                              alpha=0.15, linewidth=0)
            axis.plot(spacing, curves[macro.name][corner][band], color=colour, linewidth=1,
                      label=f"{macro.name} model")
            measured = transistor_iip3(macro, near[macro.name], corner)
            axis.plot([s / 1e6 for s in measured], [measured[s][band] for s in measured],
                      marker="o", linestyle="none", color=colour,
                      label=f"{macro.name} transistors")
        axis.set_xscale("log")
        axis.set_xticks([1, 2, 4, 10, 20, 40], ["1", "2", "4", "10", "20", "40"])
        axis.axhline(-10, color="k", linewidth=0.6, linestyle="--")
        axis.set_xlabel("Tone spacing (MHz)")
        axis.set_title(f"{band} band, lower tone {PAIRS[band] / 1e9:g} GHz", fontsize=9)
        axis.grid(True, linewidth=0.3)
    axes[0].set_ylabel("IIP3 (dBm)")
    axes[0].legend(fontsize=7)
    figure.suptitle(f"IIP3 at {corner}: model (lines; shaded: the five corners) and "
                    f"transistors on the {EXTRACTED} (points)\n{run_names(macros)}; "
                    f"make two-tone-4mhz", fontsize=8)
    figure.tight_layout()
    save(figure, out)


def envelope_db(path, vdd):
    """Time after the core's pd edge and the 2.44 GHz gain envelope (dB) of a wake-up record."""
    cols = read(path)
    t, v = cols["time"], cols["v(rfout)"]
    t_edge = wakeup.edge(t, cols["v(pdcore)"], vdd, str(path))
    mid, amp = wakeup.envelope(t, v, t_edge, t[-1], what=str(path))
    return np.asarray(mid) - t_edge, 20 * np.log10(np.asarray(amp) / (wakeup.SOURCE_PK / 2))


def sequenced_count(macro, bench="wakeup_seq"):
    """The one count that the deck ran at every corner."""
    counts = {macro.figures(bench, corner, ["fc_count"])["fc_count"] for corner in macro.corners}
    if len(counts) != 1:
        raise MeasureError(f"{bench} of {macro.name} ran counts {sorted(counts)} over the "
                           f"corners, not one")
    return round(counts.pop())


def plot_wakeup(macros, out, bench="wakeup_seq"):
    plt = pyplot()
    figure, axes = plt.subplots(1, len(macros), figsize=(8, 3.2), sharey=True)
    for axis, macro in zip(axes, macros):
        for corner, settings in macro.corners.items():
            t, gain = envelope_db(macro.run / "spec" / bench / corner / "wakeup.txt",
                                  settings["vdd"])
            keep = t <= 400e-9
            axis.plot(t[keep] * 1e9, gain[keep], label=corner, linewidth=0.8)
        count = sequenced_count(macro, bench)
        axis.axvline(100, color="k", linewidth=0.6, linestyle="--")
        axis.set_ylim(-20, 25)
        axis.set_xlabel("Time after the core's pd edge (ns)")
        axis.grid(True, linewidth=0.3)
        axis.set_title(f"{macro.name}, count {count} "
                       f"({count * wakeup_table.CLOCK_NS:g} ns of fast charge)", fontsize=9)
    axes[0].set_ylabel("Gain at 2.44 GHz (dB)")
    axes[0].legend(ncol=2, fontsize=7, loc="lower right")
    figure.suptitle(f"Wake-up with the sequencer in d_cosim, {EXTRACTED} (dashed: 100 ns)\n"
                    f"{run_names(macros)}, bench {bench}", fontsize=8)
    figure.tight_layout()
    save(figure, out)


def plot_counts(macros, counts, out):
    """Worst wake-up against the count at each corner; an open marker misses a row there.
    Returns the title."""
    plt = pyplot()
    figure, axes = plt.subplots(1, len(macros), figsize=(8, 3.4), sharey=True)
    for axis, macro in zip(axes, macros):
        data = counts[macro.name]
        for corner in data["corners"]:
            settle = [data["cells"][c, corner]["settle_ns"] for c in data["counts"]]
            line, = axis.plot(data["counts"], settle, linewidth=0.8, label=corner)
            for count, value in zip(data["counts"], settle):
                filled = count_keeps(data, count, corner)
                axis.plot(count, value, marker="o", markersize=3.5, color=line.get_color(),
                          markerfacecolor=line.get_color() if filled else "white")
        count = recommend(data)
        if count is not None:
            axis.axvline(count, color="0.5", linewidth=0.8, linestyle=":")
        axis.set_xticks(data["counts"][::3])
        axis.set_xlabel("Count (cycles of 31.25 ns)")
        axis.set_ylim(bottom=0)
        axis.grid(True, linewidth=0.3)
        # the command is in the datasheet's text; the title names the run folder and commit
        axis.set_title(f"{macro.name}: run {data['run']}\nat {data['source']}", fontsize=7)
    axes[0].set_ylabel("Wake-up (ns)")
    axes[0].legend(ncol=2, fontsize=7)
    title = f"Wake-up against the sequencer's count, {EXTRACTED} with the RTL in d_cosim"
    figure.suptitle(title, fontsize=8)
    figure.tight_layout()
    save(figure, out)
    return title


# Assembly

def fill(template, values):
    """Replace every {{name}} of the template; a name without a value is an error."""
    def one(match):
        if match[1] not in values:
            raise MeasureError(f"the template names {{{{{match[1]}}}}}, which has no value")
        return values[match[1]]
    text = re.sub(r"\{\{([a-z0-9_]+)\}\}", one, template)
    unused = set(values) - set(re.findall(r"\{\{([a-z0-9_]+)\}\}", template))
    if unused:
        raise MeasureError(f"the template does not use {', '.join(sorted(unused))}")
    return text


def copy_touchstone(macros, folder):
    """Copy each macro's Touchstone file of each corner to folder/MACRO/MACRO_CORNER.s2p."""
    copied = []
    for macro in macros:
        target = Path(folder) / macro.name
        target.mkdir(parents=True, exist_ok=True)
        for corner in macro.corners:
            source = macro.run / "spec" / "sparam" / corner / "lna.s2p"
            if not source.is_file():
                raise MeasureError(f"{source} is missing")
            shutil.copyfile(source, target / f"{macro.name}_{corner}.s2p")
            copied.append(target / f"{macro.name}_{corner}.s2p")
    return copied


def touchstone_text(macros, folder):
    names = ", ".join(f"`{Path(folder) / m.name / (m.name + '_CORNER.s2p')}`" for m in macros)
    return (f"`make datasheet` copies the Touchstone file of each macro at each corner to "
            f"{names} (2-port, 50 ohm reference, from the `sparam` bench of the sign-off run "
            f"named above). They are not committed.")


def build(pairs, doc, out, touchstone):
    """Write out/datasheet.md and its plots from the (run, config) pairs of both macros and the
    tables that other make targets left in doc."""
    doc, out = Path(doc), Path(out)
    macros = [load_macro(run, config) for run, config in pairs]
    if sorted(m.name for m in macros) != sorted(KINDS):
        raise MeasureError(f"the datasheet takes one run of each of {', '.join(KINDS)}")
    macros.sort(key=lambda m: list(KINDS).index(m.name))
    names = [m.name for m in macros]
    print(f"datasheet: runs {', '.join(str(m.run) for m in macros)}", file=sys.stderr)

    # read the other targets' files before drawing anything
    compression = read_compression(doc / "compression.json", names)
    near = read_near_tones(doc / "two_tone_4mhz.json", names)
    counts = {m.name: read_counts(doc / COUNT_FILES[m.name]) for m in macros}
    curves = {m.name: spacing_curves(m) for m in macros}
    sizes = {m.name: gds_size(m.cell["layout"]) for m in macros}
    template = (doc / "datasheet_template.md").read_text()

    # copy the Touchstone files and draw the curves
    out.mkdir(parents=True, exist_ok=True)
    copied = copy_touchstone(macros, touchstone)
    print(f"datasheet: copied {len(copied)} Touchstone files to {touchstone}", file=sys.stderr)
    plot_sparams(macros, out / "datasheet_sparams.png")
    plot_noise(macros, out / "datasheet_noise.png")
    plot_spacing(macros, curves, near, out / "datasheet_iip3.png")
    plot_wakeup(macros, out / "datasheet_wakeup.png")
    plot_counts(macros, counts, out / "datasheet_wakeup_count.png")
    plot_model(macros, out / "datasheet_model.png")
    print(f"datasheet: drew 6 plots in {out}", file=sys.stderr)

    compared = comparisons(macros, counts, compression, sizes)
    sparam_columns = [
        ("s21_2g44_db", "S21 2.44 GHz", "dB"), ("s21_5g25_db", "S21 5.25 GHz", "dB"),
        ("s11_2g44_db", "S11 2.44 GHz", "dB"), ("s11_5g25_db", "S11 5.25 GHz", "dB"),
        ("s22_2g44_db", "S22 2.44 GHz", "dB"), ("s22_5g25_db", "S22 5.25 GHz", "dB"),
        ("mu_min", "mu, lowest", "")]
    model_columns = [
        ("s21_model_2g44_db", "S21 2.44 model", "dB"), ("s21_tr_2g44_db", "transistors", "dB"),
        ("s21_model_5g25_db", "S21 5.25 model", "dB"), ("s21_tr_5g25_db", "transistors", "dB"),
        ("nf_model_2g44_db", "NF 2.44 model", "dB"), ("nf_tr_2g44_db", "transistors", "dB")]
    values = {
        "runs": runs_table(macros),
        "source": commit(),
        "choosing": choosing(macros, compared),
        "choosing_text": choosing_text(macros, compared),
        "choosing_source": caption(macros, "with `make compression` for P1dB and desense and "
                                           "`make wakeup-table` for the wake-up",
                                   f"{EXTRACTED}; core area from the drawn layout"),
        "corners": corner_table(macros),
        "locked_rows": rows_table(macros, "locked"),
        "own_rows": rows_table(macros, "own"),
        "rows_source": caption(macros, "every bench at every corner", "the column View"),
        "sparam": macro_table(macros, "sparam", sparam_columns),
        "sparam_source": caption(macros, "bench sparam"),
        "touchstone": touchstone_text(macros, touchstone),
        "supply_range": supply_table(macros),
        "supply_source": caption(macros, "bench supply at each supply of the row "
                                         "powerdown_current_range"),
        "supply_spread": spread_table(macros),
        "spread_source": caption(macros, "bench supply over the mismatch samples at tt of the "
                                         "row supply_current_mismatch"),
        "wakeup": wakeup_figures(macros),
        "wakeup_source": caption(macros, "bench wakeup_seq",
                                 f"{EXTRACTED} with the sequencer's RTL in d_cosim"),
        "wakeup_count": count_text(macros, counts,
                                   {m.name: f"doc/{COUNT_FILES[m.name]}" for m in macros}),
        "wakeup_count_table": count_table(macros, counts),
        "two_tone": two_tone_table(macros),
        "two_tone_source": caption(macros, "bench two_tone at tt", f"{EXTRACTED}, transient"),
        "iip3_spacing": spacing_table(macros, curves, near),
        "iip3_corners": spacing_corner_table(macros, curves),
        "iip3_corners_source": caption(macros, "iip3_spacing.txt of the model bench at each "
                                               "corner", "model"),
        "compression": compression_table(macros, compression),
        "compression_source": compression_caption(macros, compression),
        "compression_corners": compression_corner_table(macros),
        "compression_corners_source": caption(macros, "bench model at each corner", "model"),
        "model": macro_table(macros, "model", model_columns),
        "model_source": caption(macros, "bench model at each corner",
                                f"model, and transistors on the {EXTRACTED}"),
        "layout": layout_table(macros, sizes),
        "layout_source": "Source: " + " and ".join(f"`{m.cell['layout']}`" for m in macros)
                         + ", the bounding box of the top cell (`make layout`). View: drawn "
                           "layout.",
        "iip3_spacing_source": caption(
            macros, "iip3_spacing.txt of the model bench at tt for the model, and the transistor "
                    "run that the last column names",
            f"model, and transistors on the {EXTRACTED}"),
        "view_note": VIEW_NOTE,
    }
    text = fill(template, values)
    (out / "datasheet.md").write_text(text)
    print(f"datasheet: wrote {out / 'datasheet.md'}", file=sys.stderr)
    return text


def main(argv):
    parser = argparse.ArgumentParser(prog="python -m termdualband.datasheet")
    parser.add_argument("runs", nargs=4, metavar="RUN CONFIG",
                        help="run folder and configuration of lna, then of lna_reuse")
    parser.add_argument("--doc", default="doc",
                        help="folder of the template and the other targets' tables")
    parser.add_argument("--out", help="folder of datasheet.md and its plots, default --doc")
    parser.add_argument("--touchstone", default="build/datasheet",
                        help="folder of the copied Touchstone files")
    args = parser.parse_args(argv)
    pairs = list(zip(args.runs[0::2], args.runs[1::2]))
    try:
        build(pairs, args.doc, args.out or args.doc, args.touchstone)
    except MeasureError as err:
        print(f"datasheet: error: {err}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
