"""Datasheet of the LNA from one signoff run: python -m termdualband.datasheet RUN CONFIG OUT

RUN is the run folder of `signoff run signoff/lna.toml` (build/signoff/lna), CONFIG the
configuration, OUT the documents folder. It fills the template datasheet_template.md of OUT
with the tables of the run and the count table that `make wakeup-table` left in OUT/wakeup.json,
draws the datasheet's curves into OUT and copies the Touchstone file of each corner to
build/datasheet.
"""
import json
import re
import shutil
import sys
from datetime import datetime, timezone
from pathlib import Path

import numpy as np

from . import MeasureError, noise, sparam, wakeup, wakeup_table
from .bands import BANDS
from .modelbench import PAIRS, SPACING
from .runs import bench_figures, commit, config_rows
from .tables import limit_text, meets, read_values
from .wrdata import read

TOUCHSTONE = Path("build/datasheet")
SUPPLIES = (1.08, 1.14, 1.2, 1.26, 1.32)  # V, the at= list of powerdown_current_range

# where each row's figure comes from, by bench
SOURCE = {
    "model": "model, on the extracted core's operating point",
    "sequencer": "RTL in Icarus",
    "sequencer_flow": "routed sequencer, OpenROAD",
    "wakeup_seq": "extracted core with the RTL in d_cosim",
    "devices": "extracted core",
    "two_tone": "extracted core, transient, and the model at the same corner",
}
TWO_TONE_CORNER = "tt"  # the only corner of the two-tone rows
EXTRACTED = "extracted core"


def number(value, unit=""):
    text = f"{value:.4g}" if abs(value) < 1e4 else f"{value:.0f}"
    return f"{text} {unit}".strip()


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


def rows_table(records, rows, corners):
    """One line a row: limit, the value at each corner (the worst where a corner has mismatch
    samples or several supplies), the worst of all, whether every value meets the limit and
    what was simulated."""
    head = "| Row | Limit | " + " | ".join(corners) + " | Worst | Met | From |"
    lines = [head, "|" + "---|" * (len(corners) + 5)]
    for row in rows:
        name, unit = row["name"], row.get("unit", "")
        found = [r for r in records if r["row"] == name]
        if not found:
            raise MeasureError(f"row {name} has no value in the run")
        cells = []
        for corner in corners:
            here = [r for r in found if r["where"].split(" ")[0] == corner]
            if not here:
                cells.append("")
            elif len(here) == 1 and here[0]["where"] == corner:
                cells.append(number(here[0]["value"]))
            else:
                kind = "samples" if any("sample" in r["where"] for r in here) else "runs"
                cells.append(f"{number(worst_of(row, here)['value'])} (worst of {len(here)} {kind})")
        unplaced = [r["where"] for r in found if r["where"].split(" ")[0] not in corners]
        if unplaced:
            raise MeasureError(f"row {name} has values at {', '.join(unplaced)}, not a corner")
        worst = worst_of(row, found)
        ok = all(margin(row, r["value"]) >= 0 for r in found)
        bench = row["figure"].split(".")[0]
        source = SOURCE.get(bench, EXTRACTED)
        label = name + (" (stretch)" if row.get("stretch") else "")
        limit = f"{limit_text(row)} {unit}".strip()
        lines.append(f"| {label} | {limit} | " + " | ".join(cells)
                     + f" | {number(worst['value'], unit)} ({worst['where']}) | "
                     + f"{'yes' if ok else 'no'} | {source} |")
    return "\n".join(lines)


def supply_table(run, corners, supplies):
    """Enabled supply current at each corner against the supply voltage, from the supply
    bench's runs at each supply."""
    head = "| Corner | " + " | ".join(f"{v:.2f} V" for v in supplies) + " |"
    lines = [head, "|" + "---|" * (len(supplies) + 1)]
    for corner in corners:
        cells = []
        for vdd in supplies:
            figures = bench_figures(run, "supply", f"{corner}_vdd_{vdd:g}")
            if "idd_ma" not in figures:
                raise MeasureError(f"supply at {corner}, {vdd:g} V printed no idd_ma")
            cells.append(number(figures["idd_ma"], "mA"))
        lines.append(f"| {corner} | " + " | ".join(cells) + " |")
    return "\n".join(lines)


def figure_table(run, bench, corners, columns):
    """Printed figures of one bench at each corner: columns is [(figure, heading, unit)]."""
    head = "| Corner | " + " | ".join(h for _, h, _ in columns) + " |"
    lines = [head, "|" + "---|" * (len(columns) + 1)]
    for corner in corners:
        figures = bench_figures(run, bench, corner)
        missing = [f for f, _, _ in columns if f not in figures]
        if missing:
            raise MeasureError(f"{bench} at {corner} printed no {', '.join(missing)}")
        lines.append(f"| {corner} | " + " | ".join(number(figures[f], u) for f, _, u in columns)
                     + " |")
    return "\n".join(lines)


def iip3_table(run, corner=TWO_TONE_CORNER):
    """Transistor IIP3 in each band from the two-tone bench, with the model's for the same
    tones at the same corner beside it."""
    figures = bench_figures(run, "two_tone", corner)
    head = ("| Band | Tones | Transistors, -35 dBm | Transistors, -25 dBm | IM3 slope | Model "
            "| Distance |")
    lines = [head, "|" + "---|" * 7]
    for band, f1 in PAIRS.items():
        tones = f"{f1 / 1e9:g} and {(f1 + SPACING) / 1e9:g} GHz"
        names = [f"iip3_{band}_dbm", f"iip3_{band}_m25_dbm", f"im3_slope_{band}",
                 f"iip3_model_{band}_dbm", f"iip3_model_error_{band}_db"]
        missing = [name for name in names if name not in figures]
        if missing:
            raise MeasureError(f"two_tone at {corner} printed no {', '.join(missing)}")
        tr, tr_high, slope, model, error = (figures[name] for name in names)
        lines.append(f"| {band} | {tones} | {number(tr, 'dBm')} | {number(tr_high, 'dBm')} | "
                     f"{number(slope)} | {number(model, 'dBm')} | {number(error, 'dB')} |")
    return "\n".join(lines)


# Curves

def pyplot():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    return plt


def shade(axis):
    for lo, hi in BANDS:
        axis.axvspan(lo / 1e9, hi / 1e9, color="0.92")


def plot_sparams(run, corners, out):
    plt = pyplot()
    figure, axes = plt.subplots(3, 1, figsize=(7, 8), sharex=True)
    for corner in corners:
        f, s = sparam.read(Path(run) / "spec" / "sparam" / corner / "lna.s2p")
        keep = f <= 8e9
        for axis, (i, j) in zip(axes, ((1, 0), (0, 0), (1, 1))):
            axis.plot(f[keep] / 1e9, sparam.db(s[keep, i, j]), label=corner, linewidth=1)
    for axis, name, limits in zip(axes, ("S21", "S11", "S22"), ((-40, 25), (-30, 0), (-30, 0))):
        shade(axis)
        axis.set_ylabel(f"{name} (dB)")
        axis.set_ylim(*limits)
        axis.grid(True, linewidth=0.3)
    axes[0].axhline(10, color="k", linewidth=0.6, linestyle="--")
    axes[1].axhline(-8, color="k", linewidth=0.6, linestyle="--")
    axes[0].legend(ncol=5, fontsize=8, loc="lower center")
    axes[-1].set_xlabel("Frequency (GHz)")
    axes[0].set_title("S-parameters over the corners, extracted core (dashed: the limits)")
    figure.tight_layout()
    figure.savefig(out, dpi=90)
    plt.close(figure)


def plot_noise(run, corners, out):
    plt = pyplot()
    figure, axis = plt.subplots(figsize=(7, 3.6))
    for corner in corners:
        cols = read(Path(run) / "spec" / "noise" / corner / "noise.txt")
        factor = noise.noise_factor(cols["inoise_spectrum"], corners[corner]["temp"] + 273.15)
        axis.plot(cols["frequency"] / 1e9, 10 * np.log10(factor), label=corner, linewidth=1)
    shade(axis)
    axis.axhline(5.0, color="k", linewidth=0.6, linestyle="--")
    axis.set_ylim(0, 8)
    axis.set_xlabel("Frequency (GHz)")
    axis.set_ylabel("Noise figure (dB)")
    axis.grid(True, linewidth=0.3)
    axis.legend(ncol=5, fontsize=8)
    axis.set_title("Noise figure over the corners, extracted core (dashed: the limit)")
    figure.tight_layout()
    figure.savefig(out, dpi=90)
    plt.close(figure)


def envelope_db(path, vdd):
    """Time after the core's pd edge and the 2.44 GHz gain envelope (dB) of a wake-up record."""
    cols = read(path)
    t, v = cols["time"], cols["v(rfout)"]
    t_edge = wakeup.edge(t, cols["v(pdcore)"], vdd, str(path))
    mid, amp = wakeup.envelope(t, v, t_edge, t[-1], what=str(path))
    return np.asarray(mid) - t_edge, 20 * np.log10(np.asarray(amp) / (wakeup.SOURCE_PK / 2))


def pulse_titles(run, corners, benches=("wakeup", "wakeup_seq")):
    """Title of each wake-up plot, with the count that its deck ran at every corner."""
    titles = {}
    for bench in benches:
        counts = {bench_figures(run, bench, corner).get("fc_count") for corner in corners}
        if len(counts) != 1 or None in counts:
            raise MeasureError(f"{bench} ran counts {sorted(counts, key=str)} over the corners, "
                               f"not one")
        count = round(counts.pop())
        cycles = f"{count} cycle{'s' if count != 1 else ''} of {wakeup_table.CLOCK_NS:g} ns"
        titles[bench] = {"wakeup": f"Wake-up, fc pulsed by the bench for {cycles}",
                         "wakeup_seq": f"Wake-up driven by the sequencer through d_cosim, "
                                       f"fc for {cycles}"}[bench]
    return titles


def plot_wakeup(run, corners, out, benches=("wakeup", "wakeup_seq")):
    titles = pulse_titles(run, corners, benches)
    plt = pyplot()
    figure, axes = plt.subplots(len(benches), 1, figsize=(7, 3.2 * len(benches)), sharex=True)
    axes = np.atleast_1d(axes)
    for axis, bench in zip(axes, benches):
        for corner in corners:
            t, gain = envelope_db(Path(run) / "spec" / bench / corner / "wakeup.txt",
                                  corners[corner]["vdd"])
            axis.plot(t * 1e9, gain, label=corner, linewidth=1)
        axis.axvline(1000, color="k", linewidth=0.6, linestyle="--")
        axis.set_ylabel("Gain at 2.44 GHz (dB)")
        axis.set_ylim(-20, 25)
        axis.grid(True, linewidth=0.3)
        axis.set_title(titles[bench])
    axes[0].legend(ncol=5, fontsize=8, loc="lower right")
    axes[-1].set_xlabel("Time after the core's pd edge (ns)")
    figure.tight_layout()
    figure.savefig(out, dpi=90)
    plt.close(figure)


def plot_wakeup_count(data, out):
    """Wake-up against the count at each corner, filled where the count keeps the cascode-gate
    rows at that corner; returns the title."""
    plt = pyplot()
    counts, corners = data["counts"], data["corners"]
    cells = wakeup_table.grid(data["results"], counts, corners)
    gate_rows = [row for row in data["rows"] if row["figure"] == "vcas_step_mv"]
    figure, axis = plt.subplots(figsize=(7, 3.6))
    for corner in corners:
        settle = [cells[c, corner]["settle_ns"] for c in counts]
        line, = axis.plot(counts, settle, linewidth=1, label=corner)
        for count, value in zip(counts, settle):
            keeps = all(meets(row, cells[count, corner]["vcas_step_mv"])
                        for row in gate_rows)
            axis.plot(count, value, marker="o", markersize=4, color=line.get_color(),
                      markerfacecolor=line.get_color() if keeps else "white")
    top = max(r["settle_ns"] for r in data["results"])
    for row in data["rows"]:
        if row["figure"] == "settle_ns" and "max" in row and row["max"] <= 1.2 * top:
            axis.axhline(row["max"], color="k", linewidth=0.6, linestyle="--")
    count, _ = wakeup_table.recommendation_text(data)
    if count is not None:
        axis.axvline(count, color="0.5", linewidth=0.8, linestyle=":")
    axis.set_xticks(counts)
    axis.set_xlabel("Count (cycles of 31.25 ns)")
    axis.set_ylabel("Wake-up (ns)")
    axis.set_ylim(bottom=0)
    axis.grid(True, linewidth=0.3)
    axis.legend(ncol=5, fontsize=8)
    title = (f"Wake-up against the count, extracted core\n"
             f"run {data['run']} of {data['config']} at {data['source']}")
    axis.set_title(title, fontsize=9)
    figure.tight_layout()
    figure.savefig(out, dpi=90)
    plt.close(figure)
    return title


def count_values(data):
    """The recommended count with where it comes from, and the tables of the count."""
    count, text = wakeup_table.recommendation_text(data)
    subset = ""
    if data["all_corners"] != data["corners"] or list(data["counts"]) != list(wakeup_table.COUNTS):
        subset = (f" That run holds counts {', '.join(str(c) for c in data['counts'])} at "
                  f"{', '.join(data['corners'])} only.")
    source = (f"The tables below come from `{data['command']}` (`doc/wakeup.md`), run in "
              f"`{data['run']}` on `{data['config']}` at {data['source']}.{subset}")
    tables_text = "\n\n".join(
        f"{heading} ({wakeup_table.UNITS[figure]}):\n\n"
        + wakeup_table.figure_table(data["results"], data["rows"], data["counts"],
                                    data["corners"], figure)
        for figure, heading in wakeup_table.HEADINGS.items())
    return {"wakeup_count": f"{text} {source}", "wakeup_count_tables": tables_text}


def plot_model(run, corners, out):
    plt = pyplot()
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(7, 6), sharex=True)
    colours = {}
    for corner in corners:
        folder = Path(run) / "spec" / "model" / corner
        table = np.loadtxt(folder / "model.txt", skiprows=1, ndmin=2)
        if table.shape[1] != 7:
            raise MeasureError(f"{folder / 'model.txt'}: {table.shape[1]} columns, not 7")
        f = table[:, 0] / 1e9
        line, = top.plot(f, table[:, 1], linewidth=1, label=f"{corner} model")
        colours[corner] = line.get_color()
        f_tr, s_tr = sparam.read(folder / "tr.s2p")
        top.plot(f_tr / 1e9, sparam.db(s_tr[:, 1, 0]), linestyle=":", color=line.get_color(),
                 linewidth=1.4)
        bottom.plot(f, table[:, 6], linewidth=1, label=f"{corner} model")

    # transistor points on the model's curve of their corner, at the lower tone of each pair
    measured = bench_figures(run, "two_tone", TWO_TONE_CORNER)
    for band, f1 in PAIRS.items():
        name = f"iip3_{band}_dbm"
        if name not in measured:
            raise MeasureError(f"two_tone at {TWO_TONE_CORNER} printed no {name}")
        bottom.plot(f1 / 1e9, measured[name], marker="o", linestyle="none",
                    color=colours.get(TWO_TONE_CORNER, "k"),
                    label=f"{TWO_TONE_CORNER} transistors" if band == "low" else None)
    for axis in (top, bottom):
        shade(axis)
        axis.grid(True, linewidth=0.3)
    top.set_ylabel("S21 (dB)")
    top.set_ylim(-40, 25)
    top.set_title("Model (solid) against the transistors (dotted), extracted core")
    top.legend(ncol=3, fontsize=7)
    bottom.axhline(-10, color="k", linewidth=0.6, linestyle="--")
    bottom.set_ylabel("IIP3 (dBm)")
    bottom.set_xlabel("Frequency, or the lower of two tones 40 MHz apart (GHz)")
    bottom.set_title("IIP3 of the model (lines) and of the transistors (points)")
    bottom.legend(ncol=3, fontsize=7)
    figure.tight_layout()
    figure.savefig(out, dpi=90)
    plt.close(figure)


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


def verdict_of(report):
    try:
        verdict = json.loads(Path(report).read_text())["verdict"]
    except (OSError, KeyError, TypeError, json.JSONDecodeError) as err:
        raise MeasureError(f"{report}: no verdict ({err})") from None
    if verdict not in ("PASS", "OPEN", "FAIL", "PARTIAL", "ERROR"):
        raise MeasureError(f"{report}: verdict {verdict!r} is not read")
    return verdict


def build(run, config, out):
    run, out = Path(run), Path(out)
    report = run / "report.json"
    if not report.is_file():
        raise MeasureError(f"{run}: no report.json, not a signoff run folder")
    rows, corners = config_rows(config)
    records = read_values(run / "spec" / "values.csv")
    source = commit()

    TOUCHSTONE.mkdir(parents=True, exist_ok=True)
    for corner in corners:
        shutil.copyfile(run / "spec" / "sparam" / corner / "lna.s2p",
                        TOUCHSTONE / f"lna_{corner}.s2p")

    plot_sparams(run, corners, out / "datasheet_sparams.png")
    plot_noise(run, corners, out / "datasheet_noise.png")
    plot_wakeup(run, corners, out / "datasheet_wakeup.png")
    count_data = wakeup_table.load(out / "wakeup.json")
    plot_wakeup_count(count_data, out / "datasheet_wakeup_count.png")
    plot_model(run, corners, out / "datasheet_model.png")

    stamp = datetime.fromtimestamp(report.stat().st_mtime, timezone.utc)
    verdict = verdict_of(report)
    values = {
        "run": f"`signoff run {config}`, finished {stamp:%Y-%m-%d %H:%M} UTC at {source} "
               f"with the verdict SIGNOFF {verdict}",
        "rows": rows_table(records, rows, corners),
        "supply_range": supply_table(run, corners, SUPPLIES),
        "sparam": figure_table(run, "sparam", corners, [
            ("s21_2g44_db", "S21 2.44 GHz", "dB"), ("s21_5g25_db", "S21 5.25 GHz", "dB"),
            ("s11_2g44_db", "S11 2.44 GHz", "dB"), ("s11_5g25_db", "S11 5.25 GHz", "dB"),
            ("s22_2g44_db", "S22 2.44 GHz", "dB"), ("s22_5g25_db", "S22 5.25 GHz", "dB"),
            ("mu_min", "mu, lowest", "")]),
        "wakeup": figure_table(run, "wakeup_seq", corners, [
            ("fc_count", "count", ""), ("wake_to_pd_ns", "wake to pd", "ns"),
            ("fc_width_ns", "fc width", "ns"), ("settle_ns", "settled after pd", "ns"),
            ("vcas_step_mv", "vcas at release", "mV")]),
        "model": figure_table(run, "model", corners, [
            ("s21_model_2g44_db", "S21 2.44 model", "dB"), ("s21_tr_2g44_db", "transistors", "dB"),
            ("s21_model_5g25_db", "S21 5.25 model", "dB"), ("s21_tr_5g25_db", "transistors", "dB"),
            ("nf_model_2g44_db", "NF 2.44 model", "dB"), ("nf_tr_2g44_db", "transistors", "dB"),
            ("iip3_model_low_dbm", "IIP3 2.44 and 2.48", "dBm"),
            ("iip3_model_high_dbm", "IIP3 5.24 and 5.28", "dBm")]),
        "iip3": iip3_table(run),
        **count_values(count_data),
    }
    template = (out / "datasheet_template.md").read_text()
    (out / "datasheet.md").write_text(fill(template, values))


def main(argv):
    if len(argv) != 3:
        print(__doc__.splitlines()[0], file=sys.stderr)
        return 2
    try:
        build(*argv)
    except MeasureError as err:
        print(f"datasheet: error: {err}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
