# Current-reuse LNA core layout
import json
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from lna_core import (Channel, begin, box, cuts, dc_block, extent, g1_description,  # noqa: E402
                      gate_bar, label, layout, mirror_row, place, rect, reference_switch, snap,
                      stack, strip_vias, tie_ring, via)

# sizes that the circuit may still change, as in circuits/lna_reuse_core.spice
M3_FINGERS = 48
M3_WIDTH = 192.0                     # um, all fingers
CC_SIDE = 30.0                       # um, square MIM
RG3 = ("rhigh", 0.5, 3.6)            # kind, w and l in um

# floorplan (um), origin at the lower left corner; the input side follows lna_core
CDC = (1.0, 3.0)
CVB = (1.0, 45.2)
M1_X, M1_Y = 50.35, 6.0
MB_X = M1_X - 4.03
FINGER = 4.0
RING = (44.5, 3.9, 76.9, 12.0)       # outer edge of the tie ring around M1 and MB
RING_WIDTH = 0.8
G1_STACK = (42.2, 1.0, 48.2)
G1_X = 42.85
G1_RISER = 1.5
SRC_X = M1_X + 12.39
# M1 and M3 carry 4.3 mA at tt and about 5 mA at ff_hot. The kit allows 2 mA/um on Metal2 to
# Metal5 (SG13G2 process specification, maximum current densities, 105 C), so each band of
# 1.8 um on two metals or more carries 7 mA, and the src strap of 3 um on two metals 12 mA.
SRC_WIDTH = 3.0
SRC_GAP = 0.6
VSS_WIDTH = 2.0
PAD = 3.0
BAND = 1.8                           # height of the source and the drain band, 4 um fingers
RES_Y = 18.0
NMOS_Y = 20.5
TRACK_Y, TRACK_PITCH = 26.0, 0.7
TRACKS = ["g1", "vb", "pd", "fc", "ref", "g3", "m", "fcb"]
NTAP_Y = 32.8
PMOS_Y = 34.6
MPREF = (84.8, 40.0)
WELL = (44.3, 32.4, 86.3, 41.5)
SWITCH_RIGHT = 87.0                  # right edge of the switches, pd and fc pins
M_RISER = 87.6                       # m and g3 leave the channel upwards here
G3_RISER = 88.5
CC = (90.0, 3.0)
M3_X = 93.0
RIGHT = 127.0                        # d1, y and vdd pins
VSS_DROP = (57.2, 59.6)              # Metal4 from Cmb's bottom plate down to M1's ring
M_ROUTE_X = 126.05                   # Metal4 of m up the right edge, outside the plates

# m's capacitors: two columns of two plates with a gap between the rows
# The left column holds Cma and Cmb, bottom plates on vss. The right column holds Cmda and Cmdb,
# each bottom plate on its own rppd, which lies in the gap near the centre.
PLATE = 60.1
PLATES_X = (1.0, 64.3)
PLATES_Y = 78.0
FEED_WIDTH = 6.0                     # TopMetal1 from the m pin to the centre point
RETURN_WIDTH = 6.0                   # Metal5 vss return beneath the feed
DAMPERS_X = 70.0                     # left end of rmda and rmdb, 10 um wide
DAMPER_STACK = 2.0                   # Metal1 to Metal5 from each damper's plate head to its plate
# The gap between the rows holds the return with a damper on each side of it, vss heads inwards.
GAP = RETURN_WIDTH + 2 * (1.36 + DAMPER_STACK)
PIN_X = 121.0                        # m and vss pins of the feed, the end of the return
ROWS_Y = (PLATES_Y, PLATES_Y + PLATE + 1.2 + GAP)
CENTRE = (PLATES_X[1] - 1.6, PLATES_Y + PLATE + 0.6 + GAP / 2)

# resistors lying down: kind, x of the right end, w, l, net at the left end, net at the right end
RESISTORS = {
    "rg": ("rhigh", 49.0, 0.5, 3.6, "g1", "vb"),
    "rref": ("rppd", 62.6, 0.5, 12.0, "vb", "ref"),
    "rg3": (RG3[0], 65.4 + RG3[2], RG3[1], RG3[2], "m", "g3"),
}
# switches: x, w, l, net of each source and drain strip from the left, gate
NMOS = {
    "mng1": (52.1, 1, 0.13, ["vss", "g1"], "pd"),
    "mnvb": (53.9, 1, 0.13, ["vss", "vb"], "pd"),
    "mntg": (55.7, 4, 0.13, ["g1", "vb"], "fc"),
    "mni": (57.5, 1, 0.13, ["vss", "fcb"], "fc"),
    "mnfc": (77.0, 4, 0.13, ["g3", "m"], "fc"),
}
PMOS = {
    "mptg": (63.4, 8, 0.13, ["vb", "g1", "vb"], "fcb"),
    "mpi": (71.0, 2, 0.13, ["vdd", "fcb"], "fc"),
    "mpfc": (78.7, 8, 0.13, ["g3", "m", "g3"], "fcb"),
}
NMOS_GROUPS = [(49.67, 59.8, 49.8), (75.0, 79.4, 75.6)]
STRAP_WIDTH = 0.26

CHANNEL = Channel(TRACKS, TRACK_Y, TRACK_PITCH)
track_y, drop, switch, reach = CHANNEL.track_y, CHANNEL.drop, CHANNEL.switch, CHANNEL.reach


def tap_bands(x, y, fingers, height):
    """Via1 columns of a row's source band (low) and drain band (high), each under a Metal2 band"""
    width = 0.3 + fingers * 0.51
    band = min(BAND, snap((height - 0.4) / 2))
    for k in range(fingers + 1):
        offset = 0.15 + k * 0.51
        if k % 2 == 0:
            strip_vias(x + offset, y + 0.10, y + band)
        else:
            strip_vias(x + offset, y + height - band, y + height - 0.05)
    low = (x + 0.02, y + 0.05, x + width - 0.02, y + band + 0.05)
    high = (x + 0.02, y + height - band - 0.05, x + width - 0.02, y + height)
    return width, low, high


def gate_strap(x, y, fingers, bar, bottom, feed):
    """Metal1 over a row's gate contacts, widened down to bottom from feed; returns the gates and
    the box of the Metal2 strap that goes above it"""
    gates = [x + 0.405 + k * 0.51 for k in range(fingers)]
    rect("Metal1", feed, bottom, gates[-1] + 0.13, bar[1])
    return gates, (gates[0] - 0.13, bottom, gates[-1] + 0.13, y + 0.05 - 0.24)


def tie_down(gates, areas):
    """Two rows of Via1 between the gate contacts, Metal1 strap to Metal2 strap, inside the areas"""
    for k in range(-2, len(gates)):
        centre = gates[0] + (k + 0.5) * 0.51
        for left, bottom, right, _ in areas:
            if left + 0.145 <= centre <= right - 0.145:
                for row in (bottom + 0.05, bottom + 0.46):
                    rect("Via1", centre - 0.095, row, centre + 0.095, row + 0.19)


def draw(out):
    begin("lna_reuse_core")

    # place M1, 48 fingers of 4 um, src band low, d1 band high on Metal2 to Metal4
    fingers = 48
    place("nmos", M1_X, M1_Y, w="192u", l="0.13u", ng=fingers)
    width, src_band, d1_band = tap_bands(M1_X, M1_Y, fingers, FINGER)
    cuts("Metal2", *src_band)
    stack("Metal2", "Metal4", *d1_band)

    # strap g1 below M1 from a feed pad beside MB's dummy
    g1_bar = gate_bar(M1_X, M1_Y, FINGER, fingers, below=True)
    g1_bottom = RING[1] + RING_WIDTH + 0.24
    g1_top = M1_Y + 0.05 - 0.24
    g1_feed = MB_X + 2.96 + 0.22
    gates, g1_strap = gate_strap(M1_X, M1_Y, fingers, g1_bar, g1_bottom, g1_feed)

    # split the Metal2 strap where the src strap crosses it, and feed it from a riser
    # The widened Metal1 alone carries the right half's current across the src strap.
    g1_halves = [(g1_strap[0], g1_bottom, SRC_X - SRC_WIDTH / 2 - 0.24, g1_top),
                 (SRC_X + SRC_WIDTH / 2 + 0.24, g1_bottom, g1_strap[2], g1_top)]
    g1_riser = (G1_STACK[2], g1_top - G1_RISER, g1_strap[0], g1_top)
    for area in (g1_riser, *g1_halves):
        rect("Metal2", *area)
    g1_vias = [(g1_feed, g1_bottom, g1_halves[0][2], g1_bar[1]),
               (g1_halves[1][0], g1_bottom, g1_strap[2], g1_bar[1])]
    tie_down(gates, g1_vias)
    drop("g1", G1_X, g1_top, width=0.5)

    # place MB between two dummies, all on vss but MB's drain and gate
    mirror_row(CHANNEL, MB_X, M1_Y, RING[0], g1_bar)

    # close the tie ring around M1 and MB
    tie_ring("ptap1", *RING, RING_WIDTH)

    # run the src strap down to its pad and the vss strap beside it
    cuts("Metal2", SRC_X - SRC_WIDTH / 2, 0.0, SRC_X + SRC_WIDTH / 2, M1_Y - 0.3)
    for metal in ("Metal2", "Metal3"):
        rect(metal, SRC_X - SRC_WIDTH / 2, M1_Y - 0.3, SRC_X + SRC_WIDTH / 2, M1_Y + 0.5)
    stack("Metal3", "TopMetal1", SRC_X - SRC_WIDTH / 2, 0.0, SRC_X + SRC_WIDTH / 2, PAD)
    label("TopMetal1", "src", SRC_X - SRC_WIDTH / 2, 0.0, SRC_X + SRC_WIDTH / 2, PAD)
    vss_x = SRC_X + SRC_WIDTH / 2 + SRC_GAP
    rect("Metal2", vss_x, 0.0, vss_x + VSS_WIDTH, RING[1] + RING_WIDTH)
    cuts("Metal1", vss_x, RING[1], vss_x + VSS_WIDTH, RING[1] + RING_WIDTH)
    label("Metal2", "vss", vss_x, 0.0, vss_x + VSS_WIDTH, 1.0)

    # place Cdc: bottom plate on gin, out to a pin under the corner; top plate to g1's stack
    plate, mim, g1_stack = dc_block(CDC, G1_STACK, g1_top)

    # run d1 right over the ring to Cc's bottom plate, and that plate out to the d1 pin
    x, y = CC
    cc = place("cmim", x, y, w=f"{CC_SIDE}u", l=f"{CC_SIDE}u")
    cc_bottom = extent(cc, "Metal5", x, y)
    stack("Metal2", "Metal4", d1_band[2], d1_band[1], cc_bottom.left, d1_band[3])
    cuts("Metal4", cc_bottom.left - 3.0, d1_band[1], cc_bottom.left, d1_band[3])
    rect("Metal5", cc_bottom.right, cc_bottom.bottom, RIGHT, cc_bottom.bottom + 3.0)
    label("Metal5", "d1", RIGHT - 1.0, cc_bottom.bottom, RIGHT, cc_bottom.bottom + 3.0)

    # place M3 above Cc in its own well, vdd band low, y band high, both out to the right edge
    m3_finger = M3_WIDTH / M3_FINGERS
    m3_y = cc_bottom.top + 4.7
    place("pmos", M3_X, m3_y, w=f"{M3_WIDTH:g}u", l="0.13u", ng=M3_FINGERS)
    m3_width, vdd_band, y_band = tap_bands(M3_X, m3_y, M3_FINGERS, m3_finger)
    ring = (M3_X - 2.3, m3_y - 2.3, M3_X + m3_width + 2.3, m3_y + m3_finger + 2.3)

    # stop where a changed size no longer fits beside the switches and under m's plates
    # RG3's far end must stay clear of mpi's gate drop, and M3 and Cc of the pins and m's route.
    if ring[2] > RIGHT - 4.0 or cc_bottom.right > M_ROUTE_X - 1.0 or RG3[2] > 4.4:
        sys.exit(f"lna_reuse_core: M3 ({M3_FINGERS} fingers, {M3_WIDTH:g} um), Cc ({CC_SIDE:g} um) "
                 f"or RG3 ({RG3[2]:g} um long) no longer fits; move M3_X, CC or the switches")
    rect("NWell", ring[0] - 0.3, ring[1] - 0.3, ring[2] + 0.3, ring[3] + 0.3)
    tie_ring("ntap1", *ring, 1.0)
    for band, name, metal in ((vdd_band, "vdd", "Metal2"), (y_band, "y", "Metal3")):
        cuts("Metal2", band[0], band[1], RIGHT, band[3])
        label(metal, name, RIGHT - 1.0, band[1], RIGHT, band[3])
    cuts("Metal1", ring[2] - 1.0, vdd_band[1], ring[2], vdd_band[3])

    # strap g3 below M3 and run it down, short and wide, to a stack on Cc's top plate
    g3_bar = gate_bar(M3_X, m3_y, m3_finger, M3_FINGERS, below=True)
    g3_bottom = ring[1] + 1.0 + 0.24
    g3_gates, g3_strap = gate_strap(M3_X, m3_y, M3_FINGERS, g3_bar, g3_bottom,
                                    M3_X + 0.405 - 0.13)
    tie_down(g3_gates, [(g3_strap[0], g3_bottom, g3_strap[2], g3_bar[1])])
    cc_plate = extent(cc, "TopMetal1", *CC)
    g3_stack = (g3_strap[0], cc_bottom.top + 0.6, g3_strap[2], ring[1] - 0.1)
    rect("TopMetal1", cc_plate.left, cc_plate.top - 1.0, cc_plate.right, g3_stack[3])
    stack("Metal2", "TopMetal1", *g3_stack)
    rect("Metal2", g3_strap[0], g3_stack[1], g3_strap[2], g3_strap[3])

    # take g3 and m to the channel on Metal4
    rect("Metal4", G3_RISER - 0.2, g3_stack[1], g3_stack[0], g3_stack[3])
    rect("Metal4", G3_RISER - 0.2, track_y("g3"), G3_RISER + 0.2, g3_stack[3])
    via("Metal3", G3_RISER, track_y("g3"))
    reach["g3"].append(G3_RISER)
    m_turn = ring[3] + 2.0
    rect("Metal4", M_RISER - 0.2, track_y("m"), M_RISER + 0.2, m_turn + 0.4)
    rect("Metal4", M_RISER - 0.2, m_turn, M_ROUTE_X + 0.25, m_turn + 0.4)
    via("Metal3", M_RISER, track_y("m"))
    reach["m"].append(M_RISER)

    # tie the switches' well to M3's ring
    rect("Metal1", SWITCH_RIGHT, NTAP_Y, ring[0] + 1.0, NTAP_Y + 1.0)
    rect("Metal1", ring[0], NTAP_Y, ring[0] + 1.0, ring[1])

    # lay the bias resistors and RG3 down above the ring
    for kind, x, w, length, left, right in RESISTORS.values():
        place(kind, x, RES_Y, rotation=90, w=f"{w}u", l=f"{length}u")
        for net, end in ((right, x + 0.28), (left, x - length - 0.28)):
            via("Metal1", end, RES_Y + w / 2)
            drop(net, end, RES_Y + w / 2)

    # place the NMOS switches and inverter half, vss strips on a bar tied to the ring
    rail = NMOS_Y - 0.6
    for x, w, length, strips, gate in NMOS.values():
        switch("nmos", x, NMOS_Y, w, length, strips, gate, rail)
    for left, right, strap in NMOS_GROUPS:
        rect("Metal1", left, rail, right, rail + 0.26)
        rect("Metal1", strap - STRAP_WIDTH / 2, RING[3] - 0.4, strap + STRAP_WIDTH / 2, rail + 0.26)
        place("ptap1", right - 0.8, NMOS_Y, w="0.8u", l="0.8u")
        rect("Metal1", right - 0.8, rail, right, NMOS_Y + 0.8)

    # place the PMOS well, its vdd tap along the bottom
    rect("NWell", *WELL)
    place("ntap1", 45.0, NTAP_Y, w="40.5u", l="1u")
    rect("Metal1", 45.0, NTAP_Y, SWITCH_RIGHT, NTAP_Y + 1.0)
    rail = NTAP_Y + 0.7
    for x, w, length, strips, gate in PMOS.values():
        switch("pmos", x, PMOS_Y, w, length, strips, gate, rail)

    # lay MPREF along the top of the well: vdd strip below, ref above, gate at the right end
    reference_switch(CHANNEL, *MPREF, rail)

    # place Cvb: top plate out into the gap, Metal4 round to vb's track
    x, y = CVB
    cvb = place("cmim", x, y, w="30u", l="30u")
    rect("TopMetal1", x + 29.0, y + 0.6, x + 32.8, y + 2.6)
    cuts("Metal5", x + 31.2, y + 0.8, x + 32.8, y + 2.4)
    via("Metal4", x + 32.0, y + 1.6)
    rect("Metal4", x + 31.8, 44.0, x + 32.2, y + 1.6)
    rect("Metal4", x + 31.8, 43.8, 45.0, 44.2)
    rect("Metal4", 44.6, track_y("vb"), 45.0, 44.2)
    via("Metal3", 44.8, track_y("vb"))
    reach["vb"].append(44.8)

    # draw the channel tracks, pd and fc out to the switches' right edge
    for net in TRACKS:
        y = track_y(net)
        left, right = min(reach[net]) - 0.145, max(reach[net]) + 0.145
        if net in ("pd", "fc"):
            right = SWITCH_RIGHT
            label("Metal3", net, SWITCH_RIGHT - 1.0, y - 0.15, SWITCH_RIGHT, y + 0.15)
        rect("Metal3", left, y - 0.15, right, y + 0.15)
    for net in ("g1", "vb", "ref", "g3", "m"):
        x = min(reach[net]) + 0.5
        label("Metal3", net, x, track_y(net) - 0.15, x + 0.3, track_y(net) + 0.15, port=False)

    # place m's four plates, Cma and Cmb on the left on vss, Cmda and Cmdb on the right
    plates = {}
    for name, column, row in (("cma", 0, 1), ("cmb", 0, 0), ("cmda", 1, 1), ("cmdb", 1, 0)):
        cell = place("cmim", PLATES_X[column], ROWS_Y[row], w=f"{PLATE}u", l=f"{PLATE}u")
        plates[name] = {layer: extent(cell, layer, PLATES_X[column], ROWS_Y[row])
                        for layer in ("Metal5", "TopMetal1", "MIM")}
    left_bottom = plates["cmb"]["Metal5"]
    rect("Metal5", left_bottom.left, left_bottom.top, left_bottom.right, plates["cma"]["Metal5"].bottom)

    # join Cvb's bottom plate to Cmb's, and Cmb's down to M1's ring
    cvb_bottom = extent(cvb, "Metal5", *CVB)
    rect("Metal5", cvb_bottom.left, cvb_bottom.top, cvb_bottom.right, left_bottom.bottom)
    rect("Metal5", VSS_DROP[0], left_bottom.bottom - 3.0, VSS_DROP[1], left_bottom.bottom)
    cuts("Metal4", VSS_DROP[0], left_bottom.bottom - 3.0, VSS_DROP[1], left_bottom.bottom - 0.6)
    rect("Metal4", VSS_DROP[0], RING[3] - 0.8, VSS_DROP[1], left_bottom.bottom - 0.6)
    stack("Metal1", "Metal4", VSS_DROP[0], RING[3] - 0.8, VSS_DROP[1], RING[3])

    # lay rmda and rmdb in the gap, plate heads outwards, vss heads on a stack under the return
    cx, cy = CENTRE
    half = RETURN_WIDTH / 2
    for y, plate_side in ((cy + half + 0.43, (cy + half + 1.36, plates["cmda"]["Metal5"].bottom)),
                          (cy - half - 0.93, (plates["cmdb"]["Metal5"].top, cy - half - 1.36))):
        place("rppd", DAMPERS_X, y, w="10u", l="0.5u")
        stack("Metal1", "Metal5", DAMPERS_X, plate_side[0], DAMPERS_X + 10.0, plate_side[1])
    stack("Metal1", "Metal5", DAMPERS_X, cy - half, DAMPERS_X + 10.0, cy + half)
    for name, y in (("mda", cy + half + 1.36), ("mdb", cy - half - 1.36 - 0.5)):
        label("Metal5", name, DAMPERS_X + 1.0, y, DAMPERS_X + 1.5, y + 0.5, port=False)

    # draw the vss return beneath the feed
    returns = [(left_bottom.right, cy - half, PIN_X, cy + half)]
    for area in returns:
        rect("Metal5", *area)

    # feed the four top plates from one centre point
    square = (cx - 5.0, cy - GAP / 2 - 5.0, cx + 5.0, cy + GAP / 2 + 5.0)
    rect("TopMetal1", *square)
    feed = (square[2], cy - FEED_WIDTH / 2, PIN_X, cy + FEED_WIDTH / 2)
    rect("TopMetal1", feed[0], feed[1], M_ROUTE_X - 1.5, feed[3])
    label("TopMetal1", "m", PIN_X - 1.5, feed[1], PIN_X, feed[3])
    label("Metal5", "vss", PIN_X - 1.5, cy - half, PIN_X, cy + half)

    # bring m up the right edge to the end of the feed
    m_stack = (PIN_X + 0.6, cy - 1.5, M_ROUTE_X - 1.5, cy + 1.5)
    stack("Metal4", "TopMetal1", *m_stack)
    rect("Metal4", m_stack[2], cy - 0.2, M_ROUTE_X + 0.25, cy + 0.2)
    rect("Metal4", M_ROUTE_X - 0.25, m_turn, M_ROUTE_X + 0.25, cy + 0.2)

    # describe m's feed for its loop estimate, from the pins to the centre point
    m_feed = {"cell": "lna_reuse_core", "flow": "-x", "pin": PIN_X, "centre": square[2],
              "feed": {"TopMetal1": box(*feed)},
              "returns": [{"Metal5": box(*area)} for area in returns]}

    # describe g1's path for its resistance estimate, in the order that the current takes
    g1_path = g1_description(
        "lna_reuse_core", (mim.right, plate.bottom, g1_top), g1_stack, g1_riser, g1_vias,
        (g1_strap[0], g1_strap[2]), g1_halves, g1_bottom, g1_bar[1],
        (M1_X, M1_Y, M1_X + width, M1_Y + FINGER),
        (gates[0] - 0.15, M1_Y - 0.62, gates[-1] + 0.15, M1_Y - 0.18))

    os.makedirs(os.path.dirname(out) or ".", exist_ok=True)
    layout.write(out)
    stem = os.path.splitext(out)[0]
    for suffix, data in (("_g1.json", g1_path), ("_m_feed.json", m_feed)):
        with open(stem + suffix, "w") as file:
            json.dump(data, file, indent=1)
    print(f"lna_reuse_core: wrote {out}, {stem}_g1.json and {stem}_m_feed.json")


if __name__ == "__main__":
    draw(sys.argv[1] if len(sys.argv) > 1 else "build/layout/lna_reuse_core.gds")
