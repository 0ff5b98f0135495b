"""Drawn resistance of M1's gate path"""
import argparse
import json
import sys
from pathlib import Path

import klayout.db as db

from . import MeasureError

LAYERS = {"Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Metal2": (10, 0),
          "Via1": (19, 0), "Via2": (29, 0), "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0),
          "Via4": (66, 0), "Metal5": (67, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0)}

# Typical values of the SG13G2 Process Specification, Rev. 1.2. Its process control parameters are
# measured at 27 C (section 1.2, Process Control), so that is the reference temperature.
REFERENCE_C = 27.0

# Sheet resistance (ohm/sq), TC1 (1/K) and TC2 (1/K2): salicided GatPoly from section 2.7 (Rsil),
# the metals from section 2.13 (Resistances, Line Width Deltas, Temperature Coefficients)
SHEETS = {"GatPoly": (7.0, 3100e-6, 0.3e-6),
          "Metal1": (0.110, 3400e-6, 0.0),
          "Metal2": (0.088, 3500e-6, 0.0),
          "Metal3": (0.088, 3500e-6, 0.0),
          "Metal4": (0.088, 3500e-6, 0.0),
          "Metal5": (0.088, 3500e-6, 0.0),
          "TopMetal1": (0.018, 3700e-6, 0.0)}

# Cuts: ohm per cut from section 2.14 (Contact & Via Resistances), the layers below and above, and
# the layer whose temperature coefficient the cut takes. Section 2.14 gives none for cuts, so each via
# takes that of the metal above it and the contact that of the salicided GatPoly it lands on.
CUTS = {"Cont": (15.0, "GatPoly", "Metal1", "GatPoly"),
        "Via1": (9.0, "Metal1", "Metal2", "Metal2"),
        "Via2": (9.0, "Metal2", "Metal3", "Metal3"),
        "Via3": (9.0, "Metal3", "Metal4", "Metal4"),
        "Via4": (9.0, "Metal4", "Metal5", "Metal5"),
        "TopVia1": (2.2, "Metal5", "TopMetal1", "TopMetal1")}


def scale(layer, temp):
    _, tc1, tc2 = SHEETS[layer]
    rise = temp - REFERENCE_C
    return 1 + tc1 * rise + tc2 * rise ** 2


def sheet(layer, temp):
    return SHEETS[layer][0] * scale(layer, temp)


def local(box, flow):
    """Box (x1, y1, x2, y2) turned so that the current flows along +x: (along1, across1, along2, across2)"""
    x1, y1, x2, y2 = box
    turned = {"+x": (x1, y1, x2, y2), "-x": (-x2, y1, -x1, y2),
              "+y": (y1, x1, y2, x2), "-y": (-y2, x1, -y1, x2)}
    if flow not in turned:
        raise MeasureError(f"flow {flow!r} is not one of +x, -x, +y, -y")
    return turned[flow]


class Drawing:
    """The merged shapes of one cell, by layer"""

    def __init__(self, gds, cell_name):
        self.layout = db.Layout()
        try:
            self.layout.read(str(gds))
        except RuntimeError as err:
            raise MeasureError(f"cannot read {gds}: {err}") from None
        self.cell = self.layout.cell(cell_name)
        if self.cell is None:
            raise MeasureError(f"{gds} has no cell {cell_name}")
        self.regions = {}

    def __getitem__(self, layer):
        if layer not in self.regions:
            index = self.layout.find_layer(*LAYERS[layer])
            shapes = db.Region() if index is None else db.Region(self.cell.begin_shapes_rec(index))
            self.regions[layer] = shapes.merged()
        return self.regions[layer]

    def region(self, box):
        try:
            x1, y1, x2, y2 = (float(value) for value in box)
        except (TypeError, ValueError):
            raise MeasureError(f"{box!r} is not a box x1, y1, x2, y2") from None
        if x2 <= x1 or y2 <= y1:
            raise MeasureError(f"box {box} is empty")
        return db.Region(db.DBox(x1, y1, x2, y2).to_itype(self.layout.dbu))

    def box(self, polygon):
        bounds = polygon.bbox().to_dtype(self.layout.dbu)
        return bounds.left, bounds.bottom, bounds.right, bounds.top

    def covered(self, layer, box):
        if not (self.region(box) - self[layer]).is_empty():
            raise MeasureError(f"{layer} does not cover the box {box}")

    def cuts(self, layer, boxes):
        """Cuts of the layer wholly inside the boxes, each checked to lie on both of its layers"""
        found = db.Region()
        for box in boxes:
            found += self[layer].inside(self.region(box))
        if found.is_empty():
            raise MeasureError(f"no {layer} cut inside {boxes}")
        for metal in CUTS[layer][1:3]:
            if not (found - self[metal]).is_empty():
                raise MeasureError(f"{layer} cuts inside {boxes} are not all on {metal}")
        return found


def field(part, key):
    if key not in part:
        raise MeasureError(f"part {part.get('name', '?')!r} has no {key}")
    return part[key]


def segments(drawing, part, temp):
    """Length and resistance per um of each segment, checked against the drawn metal"""
    flow = field(part, "flow")
    rows = []
    for segment in field(part, "segments"):
        if not segment:
            raise MeasureError(f"part {part['name']!r} has an empty segment")
        conductance, length = 0.0, None
        for layer, box in segment.items():
            if layer not in SHEETS:
                raise MeasureError(f"{layer} is not a metal of the path")
            drawing.covered(layer, box)
            along1, across1, along2, across2 = local(box, flow)
            length = along2 - along1 if length is None else length
            conductance += (across2 - across1) / sheet(layer, temp)
        rows.append((length, 1 / conductance))
    return rows


def metal(drawing, part, temp):
    rows = segments(drawing, part, temp)
    return sum(length * ohms for length, ohms in rows), f"{sum(length for length, _ in rows):.2f} um"


def line(drawing, part, temp):
    """A strap that feeds fingers evenly along its length from its first end. Each stretch from a to
    b is weighted by the square of the current that it carries: r L / 3 ((1 - a/L)^3 - (1 - b/L)^3),
    which gives one third of the end-to-end resistance for an even strap."""
    rows = segments(drawing, part, temp)
    total = sum(length for length, _ in rows)
    ohms, start = 0.0, 0.0
    for length, per_um in rows:
        end = start + length
        ohms += per_um * total / 3 * ((1 - start / total) ** 3 - (1 - end / total) ** 3)
        start = end
    return ohms, f"{total:.2f} um fed from one end"


def cuts(drawing, part, temp):
    layer = field(part, "layer")
    if layer not in CUTS:
        raise MeasureError(f"{layer!r} is not a cut layer")
    count = drawing.cuts(layer, field(part, "boxes")).count()
    ohms, _, _, coefficient = CUTS[layer]
    return ohms * scale(coefficient, temp) / count, f"{count} cuts"


def fingers(drawing, part, temp):
    """Fingers in parallel, each fed at one end by one contact on the gate bar: the channel's poly as
    a distributed line (1/3), then the poly out to the bar at the finger's length and the poly in the
    bar up to the contact at the contact's width, and the contact"""
    flow, bar = field(part, "flow"), field(part, "bar")
    drawing.covered("GatPoly", bar)
    channels = (drawing["GatPoly"] & drawing["Activ"]).inside(drawing.region(field(part, "box")))
    if channels.is_empty():
        raise MeasureError(f"no channel (GatPoly over Activ) inside {part['box']}")
    contacts = [local(drawing.box(cut), flow) for cut in drawing.cuts("Cont", [bar]).each()]
    bar_end = local(bar, flow)[2]
    conductance = 0.0
    for channel in channels.each():
        along1, across1, along2, across2 = local(drawing.box(channel), flow)
        own = [cut for cut in contacts if cut[1] < across2 and cut[3] > across1]
        if len(own) != 1:
            raise MeasureError(f"a finger at {channel.bbox().center()} has {len(own)} contacts on the bar")
        cut = own[0]
        squares = ((along2 - along1) / (across2 - across1) / 3 + (along1 - bar_end) / (across2 - across1)
                   + (bar_end - cut[2]) / (cut[3] - cut[1]))
        ohms = sheet("GatPoly", temp) * squares + CUTS["Cont"][0] * scale(CUTS["Cont"][3], temp)
        conductance += 1 / ohms
    return 1 / conductance, f"{channels.count()} fingers, {1 / conductance * channels.count():.1f} ohm each"


KINDS = {"metal": metal, "line": line, "cuts": cuts, "fingers": fingers}


def description_of(gds):
    gds = Path(gds)
    return gds.with_name(gds.stem + "_g1.json")


def g1_resistance(gds, temp=REFERENCE_C, description=None):
    """Parts of the path from Cdc's top plate through M1's gate poly as (name, kind, ohms, what), in
    series, from the GDS and the path description that the layout script writes beside it"""
    description = Path(description or description_of(gds))
    try:
        path = json.loads(description.read_text())
        parts, cell = path["parts"], path["cell"]
    except (OSError, ValueError, KeyError, TypeError) as err:
        raise MeasureError(f"cannot read the path description {description}: {err}") from None
    if not parts:
        raise MeasureError(f"{description} lists no parts")
    drawing = Drawing(gds, cell)
    result = []
    for part in parts:
        kind = field(part, "kind")
        if kind not in KINDS:
            raise MeasureError(f"part {part.get('name', '?')!r} is of no known kind ({kind!r})")
        result.append((field(part, "name"), kind, *KINDS[kind](drawing, part, temp)))
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(description="Resistance of g1 from Cdc's top plate to M1's gate")
    parser.add_argument("gds")
    parser.add_argument("--temp", type=float, default=REFERENCE_C, help="temperature in C (27)")
    parser.add_argument("--path", help="path description (default: beside the GDS, NAME_g1.json)")
    options = parser.parse_args(argv)
    try:
        parts = g1_resistance(options.gds, options.temp, options.path)
    except MeasureError as err:
        print(f"gate_path: error: {err}", file=sys.stderr)
        return 1
    print(f"gate_path: {options.gds} at {options.temp:g} C")
    for name, _, ohms, what in parts:
        print(f"  {name:<24} {ohms:8.4f} ohm  ({what})")
    print(f"g1_resistance_ohm = {sum(ohms for _, _, ohms, _ in parts):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
