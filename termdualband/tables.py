"""Tables of the crossings and the mismatch run"""
import csv
import statistics
import sys
import tomllib
from pathlib import Path

from . import MeasureError
from .runs import commit


def rows_of(config):
    """The [[spec]] rows of a configuration, by name."""
    try:
        spec = tomllib.loads(Path(config).read_text())["spec"]
    except (OSError, KeyError, tomllib.TOMLDecodeError) as err:
        raise MeasureError(f"{config}: no readable [[spec]] rows ({err})") from None
    return {row["name"]: row for row in spec}


def read_values(path):
    """(row, where, value, unit, netlist) records of signoff's values.csv."""
    try:
        with Path(path).open(newline="") as stream:
            records = list(csv.DictReader(stream))
    except OSError as err:
        raise MeasureError(f"{path}: {err}") from None
    if not records or not {"row", "where", "value", "unit", "netlist"} <= set(records[0]):
        raise MeasureError(f"{path}: not a values table")
    for record in records:
        try:
            record["value"] = float(record["value"])
        except ValueError:
            raise MeasureError(f"{path}: row {record['row']} at {record['where']} has no number "
                               f"({record['value']!r})") from None
    return records


def meets(row, value):
    return ("min" not in row or value >= row["min"]) and ("max" not in row or value <= row["max"])


def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min']:g}")
    if "max" in row:
        parts.append(f"at most {row['max']:g}")
    return " and ".join(parts)


def sigmas_to_limit(row, mean, sigma):
    """Distance from the mean to the nearer limit in sample standard deviations, negative when
    the mean is outside."""
    if sigma <= 0:
        raise MeasureError(f"row {row['name']}: the samples have no spread")
    distances = []
    if "min" in row:
        distances.append((mean - row["min"]) / sigma)
    if "max" in row:
        distances.append((row["max"] - mean) / sigma)
    if not distances:
        raise MeasureError(f"row {row['name']} has no limit")
    return min(distances)


def mismatch_yield(records, rows):
    """For each row: samples, samples meeting the limit, the worst sample (lowest for a lower
    bound, highest for an upper bound), and the mean and sample standard deviation."""
    result = {}
    for name, row in rows.items():
        found = [r for r in records if r["row"] == name]
        if not found:
            raise MeasureError(f"row {name} has no values")
        values = [r["value"] for r in found]
        pick = max if "max" in row else min
        worst = pick(found, key=lambda r: r["value"])
        if len(values) < 2:
            raise MeasureError(f"row {name} has {len(values)} sample, too few for a spread")
        mean, sigma = statistics.fmean(values), statistics.stdev(values)
        result[name] = {"samples": len(values), "met": sum(meets(row, v) for v in values),
                        "worst": worst["value"], "where": worst["where"],
                        "least": min(values), "greatest": max(values), "netlist": worst["netlist"],
                        "mean": mean, "sigma": sigma,
                        "sigmas": sigmas_to_limit({"name": name, **row}, mean, sigma)}
    return result


def crossing_table(records, rows):
    """Value of each row at each corner, in the order the corners first appear."""
    corners = list(dict.fromkeys(r["where"] for r in records))
    table = {name: {} for name in rows}
    for record in records:
        if record["row"] in table:
            table[record["row"]][record["where"]] = record
    missing = [name for name, cells in table.items() if not cells]
    if missing:
        raise MeasureError(f"rows with no values: {', '.join(missing)}")
    return corners, table


# Section titles of the versions, by their core
VERSIONS = {"lna_core": "Cascode version", "lna_reuse_core": "Current-reuse version"}


def cells_of(config):
    """The [[cell]] tables of a configuration."""
    try:
        cells = tomllib.loads(Path(config).read_text())["cell"]
    except (OSError, KeyError, tomllib.TOMLDecodeError) as err:
        raise MeasureError(f"{config}: no readable [[cell]] tables ({err})") from None
    if not cells or not all("name" in cell for cell in cells):
        raise MeasureError(f"{config}: a [[cell]] table has no name")
    return cells


def netlist_note(cells):
    """What the netlist column means for a configuration's cells."""
    extracted = [cell for cell in cells if "extracted" in cell]
    drawn = ", ".join(f"`{cell['name']}`" for cell in extracted)
    views = ", ".join(f"`{cell['extracted']}`" for cell in extracted)
    if extracted:
        return (" The netlist column is the label that signoff gives the run. It reads schematic "
                "because the kit's buffers and the matching networks are schematics, while "
                f"{drawn} is simulated as its extracted layout ({views}).")
    names = ", ".join(f"`{cell['name']}`" for cell in cells)
    return (f" Every block runs as its schematic, {names} included, because the configuration "
            "gives that core no extracted layout yet.")


# Supply limits that every mismatch section is measured against, by row name
SUPPLY_FIGURE = "supply.idd_ma"
SUPPLY_LIMITS = {"supply_current": "Row of the specification",
                 "supply_current_reuse": "Budget of the current-reuse version"}


def supply_limits(configs):
    """The rows of SUPPLY_LIMITS as the configurations give them; each must be found, and a row
    given twice must carry the same limit."""
    found = {}
    for config in configs:
        for name, row in rows_of(config).items():
            if name not in SUPPLY_LIMITS:
                continue
            if row.get("figure") != SUPPLY_FIGURE or "max" not in row:
                raise MeasureError(f"{config}: row {name} is not an upper bound on "
                                   f"{SUPPLY_FIGURE}")
            if name in found and found[name]["max"] != row["max"]:
                raise MeasureError(f"row {name} has the limits {found[name]['max']:g} and "
                                   f"{row['max']:g} in the configurations given")
            found[name] = {"name": name, **row}
    missing = [name for name in SUPPLY_LIMITS if name not in found]
    if missing:
        raise MeasureError(f"no configuration given has the supply row {', '.join(missing)}")
    return [found[name] for name in SUPPLY_LIMITS]


def supply_spread(yields, rows):
    """Samples, mean, sigma and unit of the supply current from the first row on it."""
    for name, row in rows.items():
        if row.get("figure") == SUPPLY_FIGURE:
            return {**yields[name], "unit": row.get("unit", "")}
    raise MeasureError(f"no row judges {SUPPLY_FIGURE}")


def montecarlo_section(records, rows, cells, source, config, limits):
    yields = mismatch_yield(records, rows)
    title = VERSIONS.get(cells[0]["name"], Path(config).stem)
    lines = [f"## {title}", "",
             f"From `{source}`, the run of `signoff run {config}`.{netlist_note(cells)}", "",
             "| Row | Limit | Samples | Met | Yield | Worst | Worst sample | Spread | Mean | Sigma "
             "| Mean to limit | Netlist |",
             "|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for name, found in yields.items():
        row = rows[name]
        lines.append(f"| {row.get('about', name)} | {limit_text(row)} {row.get('unit', '')} | "
                     f"{found['samples']} | {found['met']} | "
                     f"{100 * found['met'] / found['samples']:.1f}% | {found['worst']:.4g} | "
                     f"{found['where']} | {found['least']:.4g} to {found['greatest']:.4g} | "
                     f"{found['mean']:.4g} | {found['sigma']:.3g} | {found['sigmas']:.2f} sigma | "
                     f"{found['netlist']} |")

    missed = [f"{name} in {found['samples'] - found['met']} of {found['samples']} samples "
              f"(worst {found['worst']:.4g} {rows[name].get('unit', '')} at {found['where']})"
              for name, found in yields.items() if found["met"] < found["samples"]]
    lines += ["", "Every sample meets every row." if not missed
              else "The rows missed are " + ", ".join(missed) + "."]

    supply = supply_spread(yields, rows)
    unit = supply["unit"]
    lines += ["", f"Over its {supply['samples']} samples the supply current has a mean of "
              f"{supply['mean']:.4g} {unit} and a sigma of {supply['sigma']:.3g} {unit}. Each "
              "supply limit below is given as its distance above the mean in sigmas, which is "
              "negative where the mean lies over the limit.", "",
              "| Supply limit | Row | Limit | Mean to limit |", "|---|---|---|---|"]
    # a version is measured only against the supply rows of its own configuration
    for row in (row for row in limits if row["name"] in rows):
        sigmas = sigmas_to_limit(row, supply["mean"], supply["sigma"])
        lines.append(f"| {SUPPLY_LIMITS[row['name']]} | {row['name']} | "
                     f"{limit_text(row)} {row.get('unit', '')} | {sigmas:.2f} sigma |")
    return lines


def write_montecarlo(runs, out):
    """One section for each (values.csv, configuration) pair, in the order given."""
    if not runs:
        raise MeasureError("no mismatch run to write")
    limits = supply_limits([config for _, config in runs])
    lines = ["# Mismatch yield at tt", "",
             f"Generated by `python -m termdualband.tables montecarlo` at {commit()} from the runs "
             "of `make montecarlo`, one section for each version. Each row is judged on every one "
             "of its fixed-seed mismatch samples at tt, and the worst sample is listed whether it "
             "meets the limit or not. The mean and sigma are the samples' mean and standard "
             "deviation, and the mean to limit is the mean's distance from the limit in sigmas."]
    for source, config in runs:
        lines += [""] + montecarlo_section(read_values(source), rows_of(config), cells_of(config),
                                           source, config, limits)
    Path(out).write_text("\n".join(lines) + "\n")


def crossing_section(records, rows, cells, source, config):
    corners, table = crossing_table(records, rows)
    title = VERSIONS.get(cells[0]["name"], Path(config).stem)
    lines = [f"## {title}", "",
             f"From `{source}`, the run of `{config}`.{netlist_note(cells)}", "",
             "| Row | Limit | " + " | ".join(corners) + " | Netlist |",
             "|---|---|" + "---|" * len(corners) + "---|"]
    for name, cells_of_row in table.items():
        row = rows[name]
        shown = []
        for corner in corners:
            record = cells_of_row.get(corner)
            if record is None:
                shown.append("")
            else:
                mark = "" if meets(row, record["value"]) else " *"
                shown.append(f"{record['value']:.4g}{mark}")
        netlist = ", ".join(sorted({r["netlist"] for r in cells_of_row.values()}))
        stretch = " (stretch)" if row.get("stretch") else ""
        lines.append(f"| {row.get('about', name)}{stretch} | {limit_text(row)} {row.get('unit', '')} | "
                     + " | ".join(shown) + f" | {netlist} |")
    return lines


def write_crossings(runs, out):
    """One section for each (values.csv, configuration) pair, in the order given."""
    if not runs:
        raise MeasureError("no crossings run to write")
    lines = ["# Crossings", "",
             "Generated by `python -m termdualband.tables crossings` from the runs of "
             "`make crossings`, one section for each version. A value marked * misses its limit. "
             "A stretch row is printed only."]
    for source, config in runs:
        lines += [""] + crossing_section(read_values(source), rows_of(config), cells_of(config),
                                         source, config)
    Path(out).write_text("\n".join(lines) + "\n")


def main(argv):
    usage = ("usage: python -m termdualband.tables {montecarlo,crossings} VALUES_CSV CONFIG "
             "[VALUES_CSV CONFIG ...] OUT")
    kind = argv[0] if argv else ""
    if kind not in ("montecarlo", "crossings") or len(argv) < 4 or len(argv) % 2:
        print(usage, file=sys.stderr)
        return 2
    out = argv[-1]
    try:
        runs = list(zip(argv[1:-1:2], argv[2:-1:2]))
        if kind == "montecarlo":
            write_montecarlo(runs, out)
        else:
            write_crossings(runs, out)
    except MeasureError as err:
        print(f"tables: error: {err}", file=sys.stderr)
        return 1
    print(f"tables: wrote {out}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
