"""Figures of the routed sequencer from the flow's reports"""
import argparse
import json
import math
import re
import sys
from pathlib import Path

from . import MeasureError, print_figures

CORNER_REPORT = "6_corner_slack.rpt"
FINAL_METRICS = "6_report.json"
ROUTE_METRICS = "5_2_route.json"
DRC_REPORT = "5_route_drc.rpt"
RESULTS = ("6_final.odb", "6_final.gds")

SLACKS = {"setup_slack_ns": "finish__timing__setup__ws",
          "hold_slack_ns": "finish__timing__hold__ws"}
CELLS = "finish__design__instance__count__stdcell"
CORE_AREA = "finish__design__core__area"
FLOW_ERRORS = "finish__flow__errors__count"
DRC_ERRORS = "detailedroute__route__drc_errors"

# The metrics keep 5 significant digits and the corner report 4 decimals.
AGREEMENT_NS = 2e-3
# A worst slack this large means that no path was constrained.
UNCONSTRAINED_NS = 1e6
NUMBER = re.compile(r"[+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?")


def read_text(path):
    path = Path(path)
    try:
        return path.read_text()
    except OSError as err:
        raise MeasureError(f"{path}: cannot read ({err.strerror})") from None


def slack_number(text, where):
    if not NUMBER.fullmatch(text):
        raise MeasureError(f"{where}: {text!r} is not a number")
    value = float(text)
    if not math.isfinite(value) or abs(value) >= UNCONSTRAINED_NS:
        raise MeasureError(f"{where}: slack {text} ns, no constrained path")
    return value


def corner_slacks(text, corners, where=CORNER_REPORT):
    """{corner: {"setup_slack_ns": x, "hold_slack_ns": y}} for exactly the corners given."""
    found, current = {}, None
    for count, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if not line or line.startswith("#"):
            continue
        at = f"{where} line {count}"
        words = line.split()
        if len(words) != 2:
            raise MeasureError(f"{at}: cannot read {line!r}")
        key, value = words
        if key == "corner":
            if value in found:
                raise MeasureError(f"{at}: corner {value} given twice")
            current = found[value] = {}
        elif key in SLACKS:
            if current is None:
                raise MeasureError(f"{at}: {key} before any corner")
            if key in current:
                raise MeasureError(f"{at}: {key} given twice")
            current[key] = slack_number(value, at)
        else:
            raise MeasureError(f"{at}: cannot read {line!r}")
    for corner in corners:
        if corner not in found:
            raise MeasureError(f"{where}: no section for corner {corner}")
        missing = [key for key in SLACKS if key not in found[corner]]
        if missing:
            raise MeasureError(f"{where}: corner {corner} has no {', '.join(missing)}")
    extra = sorted(set(found) - set(corners))
    if extra:
        raise MeasureError(f"{where}: corner(s) {', '.join(extra)} not among "
                           f"{', '.join(corners)}")
    return found


def worst(slacks, key):
    """The smallest slack of key over the corners, and its corner."""
    corner = min(slacks, key=lambda name: slacks[name][key])
    return slacks[corner][key], corner


class Conflict(list):
    """The values of a metric given more than once with different values."""


def load_metrics(path):
    text = read_text(path)

    def refuse(constant):
        raise MeasureError(f"{path}: {constant} is not a number")

    def table(pairs):
        # The flow writes some metrics more than once (power once for each corner under one
        # key), so a key given two different values is kept as a conflict, which fails only
        # where it is read.
        result = {}
        for key, value in pairs:
            if key in result and result[key] != value:
                earlier = result[key]
                value = Conflict([*(earlier if isinstance(earlier, Conflict) else [earlier]),
                                  value])
            result[key] = value
        return result

    try:
        metrics = json.loads(text, parse_constant=refuse, object_pairs_hook=table)
    except json.JSONDecodeError as err:
        raise MeasureError(f"{path}: not JSON ({err})") from None
    if not isinstance(metrics, dict):
        raise MeasureError(f"{path}: not a table of metrics")
    return metrics


def metric(metrics, key, where, integer=False):
    if key not in metrics:
        raise MeasureError(f"{where}: no metric {key}")
    value = metrics[key]
    if isinstance(value, Conflict):
        raise MeasureError(f"{where}: metric {key} is given as "
                           f"{' and '.join(repr(v) for v in value)}")
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise MeasureError(f"{where}: metric {key} is {value!r}, not a number")
    if not math.isfinite(value):
        raise MeasureError(f"{where}: metric {key} is {value}")
    if integer:
        if value != int(value) or value < 0:
            raise MeasureError(f"{where}: metric {key} is {value}, not a count")
        return int(value)
    return float(value)


def drc_count(text):
    """Violations listed in detailed routing's report, one 'violation type:' line each."""
    return sum(1 for line in text.splitlines() if line.strip().startswith("violation type:"))


def route_violations(route_metrics, drc_text, where=ROUTE_METRICS):
    """Violations left after detailed routing, on which its metrics and its report must agree."""
    count = metric(route_metrics, DRC_ERRORS, where, integer=True)
    listed = drc_count(drc_text)
    if listed != count:
        raise MeasureError(f"{where} gives {count} violations after detailed routing, but "
                           f"{DRC_REPORT} lists {listed}")
    return count


def figures(slacks, final_metrics, route_metrics, drc_text):
    """The bench's figures, with the corners' slack checked against the flow's own worst."""
    result = {}
    for key, name in SLACKS.items():
        value, corner = worst(slacks, key)
        overall = metric(final_metrics, name, FINAL_METRICS)
        if abs(overall - value) > AGREEMENT_NS:
            raise MeasureError(f"{FINAL_METRICS}: {name} is {overall:g} ns, but the worst "
                               f"{key} over the corners is {value:g} ns ({corner})")
        result[key] = value
        for name_corner, values in slacks.items():
            result[f"{key.removesuffix('_ns')}_{name_corner}_ns"] = values[key]
    errors = metric(final_metrics, FLOW_ERRORS, FINAL_METRICS, integer=True)
    if errors:
        raise MeasureError(f"{FINAL_METRICS}: the flow counted {errors} error(s)")
    result["route_violations"] = route_violations(route_metrics, drc_text)
    result["cell_count"] = metric(final_metrics, CELLS, FINAL_METRICS, integer=True)
    result["core_area_um2"] = metric(final_metrics, CORE_AREA, FINAL_METRICS)
    if result["cell_count"] == 0 or result["core_area_um2"] <= 0:
        raise MeasureError(f"{FINAL_METRICS}: {result['cell_count']} cells on "
                           f"{result['core_area_um2']:g} um2")
    return result


def measure(logs, reports, results, corners):
    """Figures of one flow run, which must have written its database and GDS."""
    logs, reports, results = Path(logs), Path(reports), Path(results)
    for name in RESULTS:
        path = results / name
        if not path.is_file() or path.stat().st_size == 0:
            raise MeasureError(f"{path}: missing or empty; the flow did not finish")
    slacks = corner_slacks(read_text(reports / CORNER_REPORT), corners,
                           str(reports / CORNER_REPORT))
    return figures(slacks, load_metrics(logs / FINAL_METRICS), load_metrics(logs / ROUTE_METRICS),
                   read_text(reports / DRC_REPORT))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--logs", required=True, help="the flow's log folder")
    parser.add_argument("--reports", required=True, help="the flow's report folder")
    parser.add_argument("--results", required=True, help="the flow's result folder")
    parser.add_argument("--corners", nargs="+", required=True, help="the flow's CORNERS")
    args = parser.parse_args(argv)
    return print_figures("flowreport",
                         lambda: measure(args.logs, args.reports, args.results, args.corners))


if __name__ == "__main__":
    sys.exit(main())
