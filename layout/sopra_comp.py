# ---------------------------------------------------------------------------
# sopra_comp.py  -  floorplan of the sopra_comp comparator core
# ---------------------------------------------------------------------------
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from drawing import (PORTS, Channels, add_taps, build_row, centroid_report,  # noqa: E402
                     check_fingers, framed, load, shift_row, write)

SCHEMATIC = "analog/sopra_comp.sp"
TOP = "sopra_comp"
top = load(SCHEMATIC, TOP)

# ---------------------------------------------------------------------------
# Placement
# ---------------------------------------------------------------------------
# Rows from the bottom up: the delay capacitor, the enable and delay rows,
# the tail mirror, the input pair and its load, then the second stage and
# the output with the clamps of d2 and o1 on the load. Items as in
# sopra_ref.py. Flipped items (drawing.py) bring the d2 clamp's drain down
# to d2's channel under the second stage, and every o1 pin into the one
# channel between the second stage's rows.
ROWS = [
    # 0: delay capacitor
    ["xcdly"],
    # 1, 2: enable and delay NMOS, PMOS and the bias switch
    ["xmenn1", "xmenn2", "xmdlyn"],
    ["xmenp", "xmdlya", "xmdlyb", "xmoff", "xmsw"],
    # 3: tail and bias mirror 3:2, unit fingers interleaved
    framed(["xmtail", "xmbias", "xmtail", "xmbias", "xmtail"], "xmtail"),
    # 4: input pair 2:1 in the tail's own well
    framed(["xminp", "xminn", "xminp"], "xminp"),
    # 5: NMOS load mirror ABBA
    framed(["xmld1", "xmld2", "xmld2", "xmld1"], "xmld1"),
    # 6, 7: d2 clamp, second stage and output inverter, NMOS then PMOS
    ["flipped/xmpd2", "xmcs", "xmcsen", "flipped/xminvn"],
    ["flipped/xmpo", "flipped/xmsrc", "xminvp"],
]

# Rows moved sideways so that two pins of one net meet at one x:
#   row: (net, its side, reference row, the reference's net and side)
# the pair's d2 drain and the d2 clamp's drain on the load's first d2
# drain, where d2's trunk rises; the current source's drain on the second
# stage's o1 drain.
ALIGN = {
    4: ("d2", "up", 5, "d2", "up"),
    6: ("d2", "flipped down", 5, "d2", "up"),
    7: ("o1", "flipped down", 6, "o1", "up"),
}

# Matched groups
GROUPS = [
    ("input pair", [["xminp"], ["xminn"]]),
    ("load mirror", [["xmld1"], ["xmld2"]]),
    ("tail mirror", [["xmtail"], ["xmbias"]]),
]
CENTROID_LIMIT = 0.1

# ---------------------------------------------------------------------------
# Routes
# ---------------------------------------------------------------------------
# Channels as in drawing.py; "" is an empty level, a space of 0.9 um that
# keeps d1, d2, o1 and out off their neighbours, since each femtofarad on
# them slows the comparator. inp and inn run in channel 4 alone, between
# vss shields, and leave on the right, where only the tail trunk rises.
# d1 and d2 rise from channel 5 to 6 on trunks inside the cell, on the
# load's first drain of each; o1 has channel 7 alone, and out rises from
# channel 6 to 8 on a trunk right of the second stage and leaves on the
# right. The quiet trunks rise on the left.
TRACKS = {
    0: ["vss", "en_d"],
    1: ["en", "en_b"],
    2: ["vss", "en_s", "en_d", "en", "en_b"],
    3: ["en_b", "dly_m", "en_d", "vdda", "vss", "ibias_comp", "pbias"],
    4: ["vdda", "pbias", "tail", "vss", "inp", "inn", "vss"],
    5: ["tail", "", "d1", "", "d2"],
    6: ["d1", "", "vss", "", "d2", "", "out", "en"],
    7: ["en_b", "vss", "cs_s", "", "o1", "", "vdda"],
    8: ["vdda", "out", "en_d", "pbias"],
}
LEFT = ["pbias", "vdda", "en_d", "en_b", "en", "vss"]
RIGHT = ["tail"]
EDGE_PORTS = {"vss": (0, "left"), "en": (1, "left"), "vdda": (3, "left"), "ibias_comp": (3, "right"),
              "inp": (4, "right"), "inn": (4, "right"), "out": (8, "right")}
# out's trunk: this far right of the second stage's rows
OUT_TRUNK_GAP = 1.0

# ---------------------------------------------------------------------------
# Rows
# ---------------------------------------------------------------------------
rows = []
for index, row in enumerate(ROWS):
    cell, kind, pins, wells = build_row(index, row)
    rows.append((cell, pins + add_taps(cell, kind, wells)))
check_fingers()


def pin_x(index, net, side):
    return min(pin[0] for pin in rows[index][1] if pin[2] == net and pin[3] == side)


for index, (net, side, other, other_net, other_side) in ALIGN.items():
    shift = pin_x(other, other_net, other_side) - pin_x(index, net, side)
    shift_row(rows, index, shift)

# ---------------------------------------------------------------------------
# Channels and trunks
# ---------------------------------------------------------------------------
stage_right = max(rows[index][0].dbbox().right for index in (6, 7))
INNER = {"d2": [pin_x(5, "d2", "up")], "d1": [pin_x(5, "d1", "up")], "out": [stage_right + OUT_TRUNK_GAP]}
routes = Channels(top, rows, TRACKS, LEFT, RIGHT, EDGE_PORTS, inner=INNER)
routes.draw(PORTS)

# ---------------------------------------------------------------------------
# Matching report
# ---------------------------------------------------------------------------
centroid_report(GROUPS, routes.row_y, CENTROID_LIMIT)
write(top, globals().get("out", "build/layout/sopra_comp.gds"))
