"""Loop inductance and resistance of m's capacitor feed"""
import argparse
import json
import math
import sys
from pathlib import Path

from . import MeasureError
from .gate_path import REFERENCE_C, Drawing, local, sheet

MU0 = 4e-7 * math.pi  # H/m
# Oxide between the top of Metal5 and the bottom of TopMetal1 (ox5 of the kit's typical
# interconnect stack, libs.tech/parasitics/itf/sg13g2_typ.itf)
GAP_UM = 1.34
LAYERS = ("TopMetal1", "Metal5")


def inductance_per_um(width, gap=GAP_UM):
    """H per um of a strip over a return plane, from the microstrip's Z0 sqrt(eps_eff) / c
    (Hammerstad, w/h of 1 or more), which leaves the dielectric out of it"""
    ratio = width / gap
    if ratio < 1:
        raise MeasureError(f"a strip of {width:g} um over {gap:g} um is outside the formula (w/h < 1)")
    return MU0 * 1e-6 / (ratio + 1.393 + 0.667 * math.log(ratio + 1.444))


def description_of(gds):
    gds = Path(gds)
    return gds.with_name(gds.stem + "_m_feed.json")


def read(description):
    try:
        found = json.loads(Path(description).read_text())
        cell, flow, feed, returns = found["cell"], found["flow"], found["feed"], found["returns"]
        pin, centre = float(found["pin"]), float(found["centre"])
    except (OSError, ValueError, KeyError, TypeError) as err:
        raise MeasureError(f"cannot read the feed description {description}: {err}") from None
    if flow not in ("+x", "-x", "+y", "-y"):
        raise MeasureError(f"{description}: flow {flow!r} is not one of +x, -x, +y, -y")
    if not returns:
        raise MeasureError(f"{description} lists no return")
    for part in [feed, *returns]:
        if not isinstance(part, dict) or len(part) != 1:
            raise MeasureError(f"{description}: each of feed and returns is one layer and its box")
    if list(feed) != [LAYERS[0]] or any(list(part) != [LAYERS[1]] for part in returns):
        raise MeasureError(f"{description}: the feed is on {LAYERS[0]}, the return on {LAYERS[1]}")
    return cell, flow, pin, centre, feed[LAYERS[0]], [part[LAYERS[1]] for part in returns]


def slices(flow, pin, centre, feed, returns):
    """(length, feed width, return width) along the path from the pin to the centre point. The
    return counts only where it lies beneath the feed, since the current crowds there at RF."""
    sign = -1 if flow.startswith("-") else 1
    start, end = sign * pin, sign * centre
    if start >= end:
        raise MeasureError(f"the centre point {centre:g} is not downstream of the pin {pin:g} ({flow})")
    along1, across1, along2, across2 = local(feed, flow)
    if along1 > start + 1e-6 or along2 < end - 1e-6:
        raise MeasureError(f"the feed {feed} does not run from the pin to the centre point")
    pieces = [local(box, flow) for box in returns]
    for piece, box in zip(pieces, returns):
        if min(piece[3], across2) - max(piece[1], across1) <= 0:
            raise MeasureError(f"the return {box} does not lie beneath the feed")
    cuts = sorted({start, end, *(value for piece in pieces for value in (piece[0], piece[2])
                                 if start < value < end)})
    rows = []
    for low, high in zip(cuts, cuts[1:]):
        middle = (low + high) / 2
        under = [min(piece[3], across2) - max(piece[1], across1) for piece in pieces
                 if piece[0] <= middle <= piece[2]]
        if not under:
            raise MeasureError(f"no return beneath the feed from {low:g} to {high:g} um")
        rows.append((high - low, across2 - across1, max(under)))
    return rows


def estimate(gds, temp=REFERENCE_C, description=None):
    """Loop inductance (H) and resistance (ohm) from the m pin to the centre point and back on the
    return, each slice a strip of the narrower width over the other"""
    description = Path(description or description_of(gds))
    cell, flow, pin, centre, feed, returns = read(description)
    drawing = Drawing(gds, cell)
    drawing.covered(LAYERS[0], feed)
    for box in returns:
        drawing.covered(LAYERS[1], box)
    rows = slices(flow, pin, centre, feed, returns)
    henry = sum(length * inductance_per_um(min(top, bottom)) for length, top, bottom in rows)
    ohms = sum(length * (sheet(LAYERS[0], temp) / top + sheet(LAYERS[1], temp) / bottom)
               for length, top, bottom in rows)
    return henry, ohms, rows


def main(argv=None):
    parser = argparse.ArgumentParser(description="Loop inductance and resistance of m's feed")
    parser.add_argument("gds")
    parser.add_argument("--temp", type=float, default=REFERENCE_C, help="temperature in C (27)")
    parser.add_argument("--path", help="feed description (default: beside the GDS, NAME_m_feed.json)")
    options = parser.parse_args(argv)
    try:
        henry, ohms, rows = estimate(options.gds, options.temp, options.path)
    except MeasureError as err:
        print(f"feed_path: error: {err}", file=sys.stderr)
        return 1
    print(f"feed_path: {options.gds} at {options.temp:g} C")
    for length, top, bottom in rows:
        print(f"  {length:7.2f} um of {top:g} um {LAYERS[0]} over {bottom:g} um {LAYERS[1]}")
    print(f"feed_inductance_ph = {henry * 1e12:.3f}")
    print(f"feed_resistance_ohm = {ohms:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
