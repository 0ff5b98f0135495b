# LNA core layout
import json
import os
import sys

KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout")
KIT_PYTHON = os.path.join(KIT, "python")
sys.path += [KIT_PYTHON, os.path.join(KIT_PYTHON, "pycell4klayout-api/source/python")]

import klayout.db as db  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401

# floorplan (um), origin at the lower left corner
RIGHT = 87.0                         # right edge: drn, pd, fc and vdd
CDC = (1.0, 3.0)                     # lower left MIM corners
CVB = (1.0, 45.2)
CVCAS = (35.6, 45.2)
M1_X, M1_Y = 50.35, 6.0              # input device, fingers upright
M2_X, M2_Y = M1_X, M1_Y + 4.6        # cascode above it
MB_X = M1_X - 4.03                   # dummy, MB, dummy
RING = (44.5, 3.9, 76.9, 16.8)       # outer edge of the tie ring around M1, M2 and MB
RING_WIDTH = 0.8
G1_STACK = (42.2, 1.0, 48.2)         # left, bottom and right of g1's stack from Metal2 to TopMetal1
G1_X = 42.85                         # g1 drop from the stack up to the channel
G1_RISER = 1.5                       # width of the Metal2 riser from the stack to the gate bar
RES_Y = 18.0                         # bias resistors, lying down
NMOS_Y = 20.5
TRACK_Y, TRACK_PITCH = 26.0, 0.7     # Metal3 channel between the NMOS and the PMOS
TRACKS = ["g1", "vb", "pd", "fc", "ref", "vcas", "vdiv", "divp", "fcb"]
NTAP_Y = 32.8                        # vdd tap along the bottom of the PMOS well
PMOS_Y = 34.6
MPREF = (84.8, 40.0)                 # 40 um finger lying along the top of the well
WELL = (44.3, 32.4, 86.3, 41.5)
SRC_X = M1_X + 12.39                 # centre of the src strap
# The src strap carries 8.5 mA at 85 C. The kit allows 2 mA/um on Metal2 to Metal5
# (SG13G2 process specification, maximum current densities, 105 C), so 3 um on both
# Metal2 and Metal3 carries 12 mA, and either metal alone 6 mA.
SRC_WIDTH = 3.0
SRC_GAP = 0.6                        # src strap to the vss strap beside it, both Metal2
VSS_WIDTH = 2.0
PAD = 3.0                            # side of the src and drn pads
FINGER = 4.0                         # finger width of M1, M2 and MB

# resistors: kind, x of the right end, copy, w, l, net at the left end, net at the right end
# A second copy lies right above the first, its SalBlock 0.42 um away (Sal.b).
RESISTORS = {
    "rg": ("rhigh", 49.0, 0, 0.5, 3.6, "g1", "vb"),
    "rref": ("rppd", 60.2, 0, 1.04, 9.6, "vb", "ref"),
    "rc": ("rhigh", 65.4, 0, 0.5, 3.6, "vdiv", "vcas"),
    "rtop1": ("rhigh", 69.6, 0, 1.0, 1.0, "divp", "vdiv"),
    "rtop2": ("rhigh", 69.6, 1, 1.0, 1.0, "divp", "vdiv"),
    "rbot1": ("rhigh", 84.3, 0, 0.5, 12.5, "vss", "vdiv"),
    "rbot2": ("rhigh", 84.3, 1, 0.5, 12.5, "vss", "vdiv"),
}
# switches: x, w, l, net of each source and drain strip from the left, gate
NMOS = {
    "mng1": (52.1, 1, 0.13, ["vss", "g1"], "pd"),
    "mnvb": (53.9, 1, 0.13, ["vss", "vb"], "pd"),
    "mntg": (55.7, 4, 0.13, ["g1", "vb"], "fc"),
    "mni": (57.5, 1, 0.13, ["vss", "fcb"], "fc"),
    "mnvc": (75.2, 1, 0.13, ["vss", "vcas"], "pd"),
    "mnfc": (77.0, 4, 0.13, ["vcas", "vdiv"], "fc"),
}
PMOS = {
    "mptg": (62.6, 8, 0.13, ["vb", "g1", "vb"], "fcb"),
    "mpdiv": (68.3, 4, 0.25, ["vdd", "divp", "vdd"], "pd"),
    "mpi": (71.0, 2, 0.13, ["vdd", "fcb"], "fc"),
    "mpfc": (78.7, 8, 0.13, ["vcas", "vdiv", "vcas"], "fcb"),
}
# NMOS groups: left and right end of their vss bar, centre of its strap down to the ring
# The first strap passes between the heads of rg and rref.
NMOS_GROUPS = [(49.67, 59.8, 49.8), (75.0, 79.4, 75.6)]
STRAP_WIDTH = 0.26

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Metal2": (10, 0),
    "pSD": (14, 0), "Via1": (19, 0), "Via2": (29, 0), "Metal3": (30, 0), "NWell": (31, 0),
    "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0),
    "MIM": (36, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0),
}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]
# cut above each metal: name, size, space, enclosure
CUTS = {
    "Metal1": ("Via1", 0.19, 0.29, 0.05),
    "Metal2": ("Via2", 0.19, 0.29, 0.05),
    "Metal3": ("Via3", 0.19, 0.29, 0.05),
    "Metal4": ("Via4", 0.19, 0.29, 0.05),
    "Metal5": ("TopVia1", 0.42, 0.42, 0.42),
}

layout = db.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = None


def begin(name):
    """Create the top cell that the helpers below draw into"""
    global top
    top = layout.create_cell(name)
    return top


def snap(value):
    return round(value / 0.005) * 0.005


def rect(layer, x1, y1, x2, y2, datatype=None):
    number, purpose = LAYERS[layer]
    box = db.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2)))
    top.shapes(layout.layer(number, purpose if datatype is None else datatype)).insert(box)


def place(kind, x, y, rotation=0, **params):
    cell = layout.create_cell(kind, "SG13_dev", {key: str(value) for key, value in params.items()})
    top.insert(db.DCellInstArray(cell.cell_index(), db.DCplxTrans(1, rotation, False, x, y)))
    return cell


def extent(cell, layer, x, y):
    """Bounding box of one layer of a placed, unrotated PCell"""
    return cell.dbbox_per_layer(layout.layer(*LAYERS[layer])).moved(x, y)


def box(x1, y1, x2, y2):
    return [round(value, 3) for value in (x1, y1, x2, y2)]


def cuts(lower, x1, y1, x2, y2):
    """Cut array from metal lower to the next one up, centred in the box, both metals over it"""
    cut, size, gap, edge = CUTS[lower]
    spans = ((x1, x2), (y1, y2))
    counts = [max(1, int((high - low - 2 * edge + gap) / (size + gap) + 1e-6))
              for low, high in spans]
    starts = [snap((low + high - count * size - (count - 1) * gap) / 2)
              for (low, high), count in zip(spans, counts)]
    for i in range(counts[0]):
        for j in range(counts[1]):
            x = starts[0] + i * (size + gap)
            y = starts[1] + j * (size + gap)
            rect(cut, x, y, x + size, y + size)
    rect(lower, x1, y1, x2, y2)
    rect(METALS[METALS.index(lower) + 1], x1, y1, x2, y2)


def stack(lower, upper, x1, y1, x2, y2):
    for metal in METALS[METALS.index(lower):METALS.index(upper)]:
        cuts(metal, x1, y1, x2, y2)


def via(lower, x, y):
    cuts(lower, x - 0.145, y - 0.145, x + 0.145, y + 0.145)


def strip_vias(x, y1, y2):
    """Via1 column on a source or drain strip centred on x"""
    rect("Metal1", x - 0.105, y1, x + 0.105, y2)
    count = int((y2 - y1 - 0.1 + 0.22) / 0.41 + 1e-6)
    y = snap((y1 + y2 - count * 0.19 - (count - 1) * 0.22) / 2)
    for k in range(count):
        rect("Via1", x - 0.095, y + k * 0.41, x + 0.095, y + k * 0.41 + 0.19)


def gate_bar(x, y, height, fingers, length=0.13, below=False):
    """Poly bar with one contact a finger over the finger ends, returning the span of its Metal1"""
    first = x + 0.34 + length / 2
    last = first + (fingers - 1) * (length + 0.38)
    edge, side = (y, -1) if below else (y + height, 1)
    poly = sorted((edge + side * 0.18, edge + side * 0.62))
    cont = sorted((edge + side * 0.39, edge + side * 0.55))
    metal = sorted((edge + side * 0.34, edge + side * 0.60))
    rect("GatPoly", first - 0.15, poly[0], last + 0.15, poly[1])
    for k in range(fingers):
        centre = first + k * (length + 0.38)
        rect("Cont", centre - 0.08, cont[0], centre + 0.08, cont[1])
    rect("Metal1", first - 0.13, metal[0], last + 0.13, metal[1])
    return metal


class Channel:
    """Metal3 tracks of the switches' nets, one above the other, and where each net reaches them"""

    def __init__(self, nets, y0, pitch):
        self.nets, self.y0, self.pitch = list(nets), y0, pitch
        self.reach = {net: [] for net in self.nets}

    def track_y(self, net):
        return self.y0 + self.pitch * self.nets.index(net)

    def drop(self, net, x, y, width=0.2):
        """Metal2 from (x, y) to the net's track, with a Via2 onto it"""
        rect("Metal2", x - width / 2, y, x + width / 2, self.track_y(net))
        via("Metal2", x, self.track_y(net))
        self.reach[net].append(x)

    def switch(self, kind, x, y, w, length, strips, gate, rail):
        """MOS with its gate strapped out to the left and its supply strips run down to the rail"""
        fingers = len(strips) - 1
        height = w / fingers
        place(kind, x, y, w=f"{w}u", l=f"{length}u", ng=fingers)
        bar = gate_bar(x, y, height, fingers, length)
        rect("Metal1", x - 0.6, bar[0], x + 0.4, bar[1])
        via("Metal1", x - 0.45, (bar[0] + bar[1]) / 2)
        self.drop(gate, x - 0.45, (bar[0] + bar[1]) / 2)
        for k, net in enumerate(strips):
            centre = x + 0.15 + k * (length + 0.38)
            if net in ("vss", "vdd"):
                rect("Metal1", centre - 0.08, rail, centre + 0.08, y + 0.2)
            else:
                via("Metal1", centre, y + height / 2)
                self.drop(net, centre, y + height / 2)


CHANNEL = Channel(TRACKS, TRACK_Y, TRACK_PITCH)
track_y, drop, switch, reach = CHANNEL.track_y, CHANNEL.drop, CHANNEL.switch, CHANNEL.reach


def mirror_row(channel, mb_x, m1_y, ring_left, g1_bar):
    """MB between two dummies at the end of M1's row, all on vss but MB's drain and gate, MB's
    gate and drain tied and dropped to vb's track"""
    for k in range(3):
        x = mb_x + k * 1.11
        gate = x + 0.405
        place("nmos", x, m1_y, w="4u", l="0.13u", ng=1)
        rect("GatPoly", gate - 0.065, m1_y + 4.10, gate + 0.065, m1_y + 4.30)
        rect("GatPoly", gate - 0.15, m1_y + 4.26, gate + 0.15, m1_y + 4.56)
        rect("Cont", gate - 0.08, m1_y + 4.33, gate + 0.08, m1_y + 4.49)
        if k == 1:
            rect("Metal1", gate - 0.08, m1_y + 4.28, x + 0.74, m1_y + 4.54)
            rect("Metal1", x + 0.58, m1_y + 3.9, x + 0.74, m1_y + 4.54)
            rect("Metal1", x + 0.07, g1_bar[0], x + 0.23, m1_y + 0.1)
        else:
            rect("Metal1", x + 0.07, m1_y + 4.28, x + 0.74, m1_y + 4.54)
            for strip in (0.07, 0.58):
                rect("Metal1", x + strip, m1_y + 3.9, x + strip + 0.16, m1_y + 4.54)
                rect("Metal1", x + strip, g1_bar[0], x + strip + 0.16, m1_y + 0.1)
    rect("Metal1", ring_left, g1_bar[0], mb_x + 2.96, g1_bar[1])
    via("Metal1", mb_x + 1.77, m1_y + 4.41)
    channel.drop("vb", mb_x + 1.77, m1_y + 4.41, width=0.3)


def dc_block(corner, g1_stack_edges, g1_top):
    """Cdc with its bottom plate on gin, out to a pin under the corner, and its top plate's
    TopMetal1 run out to g1's stack. The run leaves from the plate's own lower edge, because a step
    there would make a TopMetal1 notch beside the taller stack (TM1.b, 1.64 um). Returns the
    plate's TopMetal1 and MIM extents and the stack's box."""
    x, y = corner
    cdc = place("cmim", x, y, w="40u", l="40u")
    rect("Metal5", 0.0, 0.0, 3.0, y)
    cuts("Metal5", 0.0, 0.0, 3.0, 1.8)
    label("TopMetal1", "gin", 0.0, 0.0, 1.0, 1.8)
    plate = extent(cdc, "TopMetal1", x, y)
    mim = extent(cdc, "MIM", x, y)
    g1_stack = (g1_stack_edges[0], g1_stack_edges[1], g1_stack_edges[2], g1_top)
    rect("TopMetal1", mim.right - 1.5, plate.bottom, g1_stack_edges[0], g1_top)
    stack("Metal2", "TopMetal1", *g1_stack)
    return plate, mim, g1_stack


def reference_switch(channel, x, y, rail):
    """MPREF at (x, y) along the top of the PMOS well: its vdd strip down to the rail, its gate to
    pd's track at the right end and its drain to ref's track"""
    place("pmos", x, y, rotation=90, w="40u", l="0.25u", ng=1)
    rect("GatPoly", x + 0.13, y + 0.315, x + 0.62, y + 0.615)
    rect("Cont", x + 0.39, y + 0.385, x + 0.55, y + 0.545)
    rect("Metal1", x + 0.34, y + 0.335, x + 1.05, y + 0.595)
    via("Metal1", x + 0.9, y + 0.465)
    channel.drop("pd", x + 0.9, y + 0.465)
    rect("Metal1", 60.3, rail, 60.6, y + 0.2)
    rect("Metal1", 46.655, y + 0.675, 46.945, y + 0.885)
    via("Metal1", 46.8, y + 0.78)
    channel.drop("ref", 46.8, y + 0.78)


def g1_description(cell, edges, stack_box, riser, vias, strap, halves, bottom, bar_top, gate, bar):
    """g1's path for its resistance estimate, in the order that the current takes: edges are
    Cdc's plate's right edge, its bottom and the top of the TopMetal1 run to the stack; strap is
    the gate strap's left and right ends"""
    right, plate_bottom, top = edges
    return {"cell": cell, "parts": [
        {"name": "TopMetal1 from Cdc", "kind": "metal", "flow": "+x",
         "segments": [{"TopMetal1": box(right, plate_bottom, stack_box[0], top)}]},
        *({"name": f"{cut} in the stack", "kind": "cuts", "layer": cut, "boxes": [box(*stack_box)]}
          for cut in ("TopVia1", "Via4", "Via3", "Via2")),
        {"name": "Metal2 riser", "kind": "metal", "flow": "+x", "segments": [{"Metal2": box(*riser)}]},
        {"name": "Via1 to the gate strap", "kind": "cuts", "layer": "Via1",
         "boxes": [box(*area) for area in vias]},
        {"name": "gate strap", "kind": "line", "flow": "+x", "segments": [
            {"Metal1": box(strap[0], bottom, halves[0][2], bar_top), "Metal2": box(*halves[0])},
            {"Metal1": box(halves[0][2], bottom, halves[1][0], bar_top)},
            {"Metal1": box(halves[1][0], bottom, strap[1], bar_top), "Metal2": box(*halves[1])}]},
        {"name": "gate", "kind": "fingers", "flow": "+y", "box": box(*gate), "bar": box(*bar)},
    ]}


def tie_ring(kind, x1, y1, x2, y2, width):
    """Ring of ptap1 or ntap1 pieces, Metal1 (and for ptap1 pSD) bridging the gaps at the corners"""
    place(kind, x1, y1, w=f"{x2 - x1:.3f}u", l=f"{width}u")
    place(kind, x1, y2 - width, w=f"{x2 - x1:.3f}u", l=f"{width}u")
    side = y2 - y1 - 2 * width - 0.6
    for x in (x1, x2 - width):
        place(kind, x, y1 + width + 0.3, w=f"{width}u", l=f"{side:.3f}u")
    for bar in ((x1, y1, x2, y1 + width), (x1, y2 - width, x2, y2),
                (x1, y1, x1 + width, y2), (x2 - width, y1, x2, y2)):
        rect("Metal1", *bar)
        if kind == "ptap1":
            rect("pSD", bar[0] - 0.03, bar[1] - 0.03, bar[2] + 0.03, bar[3] + 0.03)


def label(metal, text, x1, y1, x2, y2, port=True):
    rect(metal, x1, y1, x2, y2)
    if port:
        rect(metal, x1, y1, x2, y2, datatype=2)
    for datatype in ((2, 25) if port else (25,)):
        layer = layout.layer(LAYERS[metal][0], datatype)
        top.shapes(layer).insert(db.DText(text, (x1 + x2) / 2, (y1 + y2) / 2))


def draw(out):
    begin("lna_core")

    # place M1 and M2, 48 fingers each
    fingers = 48
    place("nmos", M1_X, M1_Y, w="192u", l="0.13u", ng=fingers)
    place("nmos", M2_X, M2_Y, w="192u", l="0.13u", ng=fingers)
    strips = [0.15 + k * 0.51 for k in range(fingers + 1)]
    width = 0.3 + fingers * 0.51

    # tap M1: src band low and wide, mid band high and short
    for k, offset in enumerate(strips):
        if k % 2 == 0:
            strip_vias(M1_X + offset, M1_Y + 0.10, M1_Y + 2.85)
        else:
            strip_vias(M1_X + offset, M1_Y + 3.25, M1_Y + 3.95)
    cuts("Metal2", M1_X + 0.02, M1_Y + 0.05, M1_X + width - 0.02, M1_Y + 2.90)

    # tap M2: mid band low and short, drn band high and wide
    for k, offset in enumerate(strips):
        if k % 2 == 0:
            strip_vias(M2_X + offset, M2_Y + 0.10, M2_Y + 0.75)
        else:
            strip_vias(M2_X + offset, M2_Y + 1.15, M2_Y + 3.95)
    cuts("Metal2", M2_X + 0.02, M2_Y + 1.10, M2_X + width - 0.02, M2_Y + 4.00)

    # join the mid bands
    rect("Metal2", M1_X + 0.02, M1_Y + 3.20, M1_X + width - 0.02, M2_Y + 0.80)
    label("Metal2", "mid", M1_X + 1, M1_Y + 4.2, M1_X + 2, M1_Y + 4.4, port=False)

    # strap the gates: g1 below M1, vcas above M2
    g1_bar = gate_bar(M1_X, M1_Y, FINGER, fingers, below=True)
    vcas_bar = gate_bar(M2_X, M2_Y, FINGER, fingers)

    # widen g1's Metal1 strap down towards the ring, from a feed pad beside MB's dummy
    # Both straps keep a wide-line space of 0.24 um from the ring, the vss strap and M1's src band.
    gates = [M1_X + 0.405 + k * 0.51 for k in range(fingers)]
    g1_strap = (gates[0] - 0.13, gates[-1] + 0.13)
    g1_top = M1_Y + 0.05 - 0.24
    g1_bottom = RING[1] + RING_WIDTH + 0.24
    g1_feed = MB_X + 2.96 + 0.22
    rect("Metal1", g1_feed, g1_bottom, g1_strap[1], g1_bar[1])

    # run Metal2 from the stack over a riser into two straps over the gate bar
    # The src strap crosses the gate bar on Metal2 and Metal3, so the Metal2 strap stops short of it
    # on both sides and the widened Metal1 alone carries the right half's current across its 3.5 um.
    # A Metal4 bridge would put Via2 and Via3 cuts of 9 ohm in series and gain under 0.1 ohm.
    g1_riser = (G1_STACK[2], g1_top - G1_RISER, g1_strap[0], g1_top)
    g1_halves = [(g1_strap[0], g1_bottom, SRC_X - SRC_WIDTH / 2 - 0.24, g1_top),
                 (SRC_X + SRC_WIDTH / 2 + 0.24, g1_bottom, g1_strap[1], g1_top)]
    rect("Metal2", *g1_riser)
    for half in g1_halves:
        rect("Metal2", *half)

    # tie the straps together with two rows of Via1 between the gate contacts, the riser's end included
    g1_vias = [(g1_feed, g1_bottom, g1_halves[0][2], g1_bar[1]),
               (g1_halves[1][0], g1_bottom, g1_strap[1], g1_bar[1])]
    for k in range(-2, fingers):
        x = gates[0] + (k + 0.5) * 0.51
        if any(left + 0.145 <= x <= right - 0.145 for left, _, right, _ in g1_vias):
            for y in (g1_bottom + 0.05, g1_bottom + 0.46):
                rect("Via1", x - 0.095, y, x + 0.095, y + 0.19)
    drop("g1", G1_X, g1_top, width=0.5)

    # place MB between two dummies, all on vss but MB's drain and gate
    mirror_row(CHANNEL, MB_X, M1_Y, RING[0], g1_bar)

    # route vcas up to the channel
    vcas_x = M2_X + width - 1.0
    via("Metal1", vcas_x, (vcas_bar[0] + vcas_bar[1]) / 2)
    drop("vcas", vcas_x, (vcas_bar[0] + vcas_bar[1]) / 2, width=0.3)

    # close the tie ring, Metal1 and pSD bridging the corners
    tie_ring("ptap1", *RING, RING_WIDTH)

    # run the src strap down to its pad
    cuts("Metal2", SRC_X - SRC_WIDTH / 2, 0.0, SRC_X + SRC_WIDTH / 2, M1_Y - 0.3)
    for metal in ("Metal2", "Metal3"):
        rect(metal, SRC_X - SRC_WIDTH / 2, M1_Y - 0.3, SRC_X + SRC_WIDTH / 2, M1_Y + 0.5)
    stack("Metal3", "TopMetal1", SRC_X - SRC_WIDTH / 2, 0.0, SRC_X + SRC_WIDTH / 2, PAD)
    label("TopMetal1", "src", SRC_X - SRC_WIDTH / 2, 0.0, SRC_X + SRC_WIDTH / 2, PAD)

    # run the vss strap down beside it
    vss_x = SRC_X + SRC_WIDTH / 2 + SRC_GAP
    rect("Metal2", vss_x, 0.0, vss_x + VSS_WIDTH, RING[1] + RING_WIDTH)
    cuts("Metal1", vss_x, RING[1], vss_x + VSS_WIDTH, RING[1] + RING_WIDTH)
    label("Metal2", "vss", vss_x, 0.0, vss_x + VSS_WIDTH, 1.0)

    # run the drn strap right to its pad
    drn_x = RING[2] + 1.5
    cuts("Metal2", M2_X + width + 0.3, M2_Y + 1.10, drn_x + PAD, M2_Y + 4.00)
    for metal in ("Metal2", "Metal3"):
        rect(metal, M2_X + width - 0.5, M2_Y + 1.10, M2_X + width + 0.3, M2_Y + 4.00)
    cuts("Metal3", drn_x, M2_Y + 1.10, drn_x + PAD, M2_Y + 4.00)
    stack("Metal4", "TopMetal1", drn_x, M2_Y + 0.7, drn_x + PAD, M2_Y + 4.4)
    rect("TopMetal1", drn_x, M2_Y + 0.7, RIGHT, M2_Y + 4.4)
    label("TopMetal1", "drn", RIGHT - 1.0, M2_Y + 0.7, RIGHT, M2_Y + 4.4)

    # lay the bias resistors down above the ring, vss ends straight onto it
    for kind, x, copy, w, length, left, right in RESISTORS.values():
        y = RES_Y + copy * (w + 0.82)
        place(kind, x, y, rotation=90, w=f"{w}u", l=f"{length}u")
        middle = y + w / 2
        for net, end in ((right, x + 0.28), (left, x - length - 0.28)):
            if net == "vss":
                rect("Metal1", end - 0.13, RING[3] - 0.4, end + 0.13, middle)
            else:
                via("Metal1", end, middle)
                drop(net, end, middle)

    # place the NMOS switches and inverter half, vss strips on a bar tied to the ring
    rail = NMOS_Y - 0.6
    for x, w, length, strips, gate in NMOS.values():
        switch("nmos", x, NMOS_Y, w, length, strips, gate, rail)
    for left, right, strap in NMOS_GROUPS:
        rect("Metal1", left, rail, right, rail + 0.26)
        rect("Metal1", strap - STRAP_WIDTH / 2, RING[3] - 0.4, strap + STRAP_WIDTH / 2, rail + 0.26)
        place("ptap1", right - 0.8, NMOS_Y, w="0.8u", l="0.8u")
        rect("Metal1", right - 0.8, rail, right, NMOS_Y + 0.8)

    # place the PMOS well, its vdd tap along the bottom, vdd out to the right edge
    rect("NWell", *WELL)
    place("ntap1", 45.0, NTAP_Y, w="40.5u", l="1u")
    rect("Metal1", 45.0, NTAP_Y, RIGHT, NTAP_Y + 1.0)
    cuts("Metal1", RIGHT - 0.8, NTAP_Y, RIGHT, NTAP_Y + 1.0)
    label("Metal2", "vdd", RIGHT - 0.8, NTAP_Y, RIGHT, NTAP_Y + 1.0)
    rail = NTAP_Y + 0.7
    for x, w, length, strips, gate in PMOS.values():
        switch("pmos", x, PMOS_Y, w, length, strips, gate, rail)

    # lay MPREF along the top of the well: vdd strip below, ref above, gate at the right end
    reference_switch(CHANNEL, *MPREF, rail)

    # place Cdc: bottom plate on gin, out to a pin under the corner; top plate on g1
    plate, mim, g1_stack = dc_block(CDC, G1_STACK, g1_top)

    # place Cvb: top plate out into the gap, Metal4 round to vb's track
    x, y = CVB
    place("cmim", x, y, w="30u", l="30u")
    rect("TopMetal1", x + 29.0, y + 0.6, x + 32.8, y + 2.6)
    cuts("Metal5", x + 31.2, y + 0.8, x + 32.8, y + 2.4)
    via("Metal4", x + 32.0, y + 1.6)
    rect("Metal4", x + 31.8, 44.0, x + 32.2, y + 1.6)
    rect("Metal4", x + 31.8, 43.8, 45.0, 44.2)
    rect("Metal4", 44.6, track_y("vb"), 45.0, 44.2)
    via("Metal3", 44.8, track_y("vb"))
    reach["vb"].append(44.8)

    # place Cvcas: top plate down to vcas's track, bottom plate down to the ring
    x, y = CVCAS
    place("cmim", x, y, w="50u", l="50u")
    rect("TopMetal1", 72.0, 42.0, 74.0, y + 1.0)
    cuts("Metal5", 72.2, 42.2, 73.8, 43.8)
    via("Metal4", 73.0, 43.0)
    rect("Metal4", 72.8, track_y("vcas"), 73.2, 43.0)
    via("Metal3", 73.0, track_y("vcas"))
    reach["vcas"].append(73.0)
    rect("Metal5", 62.0, 42.6, 64.0, y)
    cuts("Metal4", 62.2, 42.8, 63.8, 44.0)
    rect("Metal4", 62.2, RING[3] - 0.8, 63.8, 44.0)
    stack("Metal1", "Metal4", 62.2, RING[3] - 0.8, 63.8, RING[3])

    # join the bottom plates of Cvb and Cvcas
    rect("Metal5", CVB[0] + 30.0, 60.0, CVCAS[0], 70.0)

    # draw the channel tracks, pd and fc out to the right edge
    for net in TRACKS:
        y = track_y(net)
        left, right = min(reach[net]) - 0.145, max(reach[net]) + 0.145
        if net in ("pd", "fc"):
            right = RIGHT
            label("Metal3", net, RIGHT - 1.0, y - 0.15, RIGHT, y + 0.15)
        rect("Metal3", left, y - 0.15, right, y + 0.15)
    for net in ("g1", "vb", "ref", "vcas", "vdiv"):
        x = min(reach[net]) + 0.5
        label("Metal3", net, x, track_y(net) - 0.15, x + 0.3, track_y(net) + 0.15, port=False)

    # describe g1's path for its resistance estimate, in the order that the current takes
    # It begins at the MIM's edge, because the process specification gives no value for the Vmim cuts
    # between the plate and its TopMetal1.
    g1_path = g1_description(
        "lna_core", (mim.right, plate.bottom, g1_top), g1_stack, g1_riser, g1_vias, g1_strap,
        g1_halves, g1_bottom, g1_bar[1], (M1_X, M1_Y, M1_X + width, M1_Y + FINGER),
        (gates[0] - 0.15, M1_Y - 0.62, gates[-1] + 0.15, M1_Y - 0.18))

    os.makedirs(os.path.dirname(out) or ".", exist_ok=True)
    layout.write(out)
    g1_file = os.path.splitext(out)[0] + "_g1.json"
    with open(g1_file, "w") as file:
        json.dump(g1_path, file, indent=1)
    print(f"lna_core: wrote {out} and {g1_file}")


if __name__ == "__main__":
    draw(sys.argv[1] if len(sys.argv) > 1 else "build/layout/lna_core.gds")
