"""Own measure of LU.b and the wide-line spacing rules"""
import os
import re
import sys

import klayout.db as db
import numpy as np

# SG13G2 layers (GDS layer/datatype, from the kit's sg13g2.lyp and DRC layer definitions)
#
# | name          | layer | use                                   |
# |---------------|-------|---------------------------------------|
# | Activ         | 1/0   | active area                           |
# | Cont          | 6/0   | contact from active to Metal1         |
# | nSD.block     | 7/21  | blocks the N+ implant                 |
# | Metal1        | 8/0   |                                       |
# | Metal2        | 10/0  |                                       |
# | pSD           | 14/0  | P+ implant (Activ outside it is N+)   |
# | Metal3        | 30/0  |                                       |
# | NWell         | 31/0  |                                       |
# | Metal4        | 50/0  |                                       |
# | Metal5        | 67/0  |                                       |
# | TopMetal2     | 134/0 |                                       |
LAYERS = {"Activ": (1, 0), "Cont": (6, 0), "nSD.block": (7, 21), "Metal1": (8, 0),
          "Metal2": (10, 0), "pSD": (14, 0), "Metal3": (30, 0), "NWell": (31, 0),
          "Metal4": (50, 0), "Metal5": (67, 0), "TopMetal2": (134, 0)}

LU_B_LIMIT_UM = 20.0
# Every N+ area is sampled on a grid of this pitch, at its vertices and at half the pitch along
# its edges, and distances to the ties are exact. The figure is never above the true farthest
# distance and at most 0.48 um under it (half the grid diagonal plus a quarter pitch).
STEP_UM = 0.5

# Wide-line rules (layer, width above, space under, parallel run above), all in um
WIDE_RULES = [("Metal1", 0.3, 0.22, 1.0), ("Metal1", 10.0, 0.6, 10.0)]
for metal in ("Metal2", "Metal3", "Metal4", "Metal5"):
    WIDE_RULES += [(metal, 0.39, 0.24, 1.0), (metal, 10.0, 0.6, 10.0)]
WIDE_RULES.append(("TopMetal2", 5.0, 5.0, 50.0))


class RuleError(Exception):
    """A layout that cannot be measured."""


def load(path, cell_name=None):
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as err:
        raise RuleError(f"cannot read {path}: {err}") from None
    if cell_name is not None:
        cell = layout.cell(cell_name)
        if cell is None:
            raise RuleError(f"{path} has no cell {cell_name}")
    else:
        tops = layout.top_cells()
        if len(tops) != 1:
            raise RuleError(f"{path} has {len(tops)} top cells, name one")
        cell = tops[0]
    if cell.bbox().empty():
        raise RuleError(f"cell {cell.name} in {path} is empty")
    return layout, cell


def region(layout, cell, name):
    index = layout.find_layer(*LAYERS[name])
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def samples(polygon, step):
    """Points (dbu) on a grid inside the polygon, at its vertices and along its edges."""
    box = polygon.bbox()
    points = []
    for edge in polygon.each_edge():
        count = int(2 * edge.length() // step)
        for k in range(count + 1):
            points.append((edge.p1.x + (edge.dx() * k) // (count + 1),
                           edge.p1.y + (edge.dy() * k) // (count + 1)))
    for x in range(box.left, box.right + 1, step):
        for y in range(box.bottom, box.top + 1, step):
            if polygon.inside(db.Point(x, y)):
                points.append((x, y))
    return np.array(points, dtype=float)


def nearest(points, edges):
    """Distance from each point to the nearest of the edges (rows x1 y1 x2 y2)."""
    start, span = edges[:, :2], edges[:, 2:] - edges[:, :2]
    length2 = np.maximum((span ** 2).sum(axis=1), 1.0)
    best = np.empty(len(points))
    chunk = max(1, 2_000_000 // len(edges))
    for first in range(0, len(points), chunk):
        block = points[first:first + chunk, None, :]
        t = np.clip(((block - start) * span).sum(axis=2) / length2, 0.0, 1.0)
        gap = block - (start + t[..., None] * span)
        best[first:first + chunk] = np.sqrt((gap ** 2).sum(axis=2)).min(axis=1)
    return best


def lu_b_max_um(layout, cell):
    """Largest distance from any point of N+ active outside NWell to a contacted substrate tie."""
    activ = region(layout, cell, "Activ")
    if activ.is_empty():
        raise RuleError("no Activ (1/0), so LU.b cannot be measured")
    nwell = region(layout, cell, "NWell")
    psd = region(layout, cell, "pSD")
    n_plus = (activ - psd - region(layout, cell, "nSD.block")) - nwell
    if n_plus.is_empty():
        raise RuleError("no N+ active outside NWell, so LU.b has nothing to measure")

    # Keep p+ ties whose contact lands on Metal1
    landed = region(layout, cell, "Cont") & region(layout, cell, "Metal1")
    ties = ((activ & psd) - nwell).interacting(landed)
    if ties.is_empty():
        raise RuleError("N+ active outside NWell but no contacted substrate tie (pSD Activ)")

    # N+ and tie areas do not overlap, so the distance to the tie edges is the distance to the ties
    edges = np.array([[e.p1.x, e.p1.y, e.p2.x, e.p2.y] for e in ties.edges()], dtype=float)
    step = round(STEP_UM / layout.dbu)
    worst = max(nearest(samples(polygon, step), edges).max() for polygon in n_plus.each())
    return worst * layout.dbu


def wide_spacing_violations(layout, cell):
    """Separate places where a wide line is closer to metal than its rule allows."""
    metals = {name: region(layout, cell, name) for name, *_ in WIDE_RULES}
    if metals["Metal1"].is_empty():
        raise RuleError("no Metal1 (8/0), so the wide-line spacing cannot be measured")
    count = 0
    for name, metal in metals.items():
        markers = db.Region()
        for rule_layer, width, space, run in WIDE_RULES:
            if rule_layer != name:
                continue
            half = round(width / 2 / layout.dbu)
            wide = metal.sized(-half).sized(half)

            # Turn shielding off, because the wide part's edges lie on the metal's own edges and
            # would hide every gap between two wide lines. No legal line fits into a gap under the
            # rule except on Metal1 at 0.6 um, where the line beyond it is then flagged as well.
            pairs = metal.separation_check(
                wide, round(space / layout.dbu), metrics=db.Metrics.Projection,
                min_projection=round(run / layout.dbu) + 1, shielded=False)
            markers += pairs.polygons()

        # Count each separate violation region once. Merging the markers of the layer's rules
        # also makes a gap between two wide lines, found from both sides, count once.
        count += markers.merged().count()
    return count


def check_netlist(path, cell_name):
    try:
        text = open(path).read()
    except OSError as err:
        raise RuleError(f"cannot read the netlist {path}: {err}") from None
    if not re.search(rf"^\.subckt\s+{re.escape(cell_name)}\s", text, re.IGNORECASE | re.MULTILINE):
        raise RuleError(f"the netlist {path} holds no subcircuit {cell_name}, so the GDS is not its source")


def main(argv):
    if len(argv) not in (1, 2):
        print("usage: python layout/rules.py GDS [CELL]", file=sys.stderr)
        return 2
    try:
        layout, cell = load(argv[0], argv[1] if len(argv) == 2 else None)
        print(f"rules: measuring {cell.name} in {argv[0]}", file=sys.stderr)

        # Check that the extracted netlist of a sign-off run is this cell's
        if os.environ.get("SIGNOFF_NETLIST"):
            check_netlist(os.environ["SIGNOFF_NETLIST"], cell.name)
        figures = {"lu_b_max_um": lu_b_max_um(layout, cell),
                   "wide_spacing_violations": wide_spacing_violations(layout, cell)}
    except RuleError as err:
        print(f"rules: error: {err}", file=sys.stderr)
        return 1
    print(f"lu_b_max_um = {figures['lu_b_max_um']:.3f}")
    print(f"wide_spacing_violations = {figures['wide_spacing_violations']}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
