# ---------------------------------------------------------------------------
# sopra_comp.py  -  floorplan of the sopra_comp comparator core
# ---------------------------------------------------------------------------
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from drawing import (PORTS, Channels, add_taps, build_row, centroid_report,  # noqa: E402
                     check_fingers, framed, load, write)

SCHEMATIC = "analog/sopra_comp.sp"
TOP = "sopra_comp"
top = load(SCHEMATIC, TOP)

# ---------------------------------------------------------------------------
# Placement
# ---------------------------------------------------------------------------
# Rows from the bottom up: the delay capacitor, the enable and delay rows,
# the tail mirror, the input pair and its load, then the second stage and
# the output with the clamps of d2 and o1. The second stage sits on the
# load so that d2 and o1 stay short. Items as in sopra_ref.py.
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
    # 6, 7: second stage, output inverter, d2 and o1 clamps
    ["xmcs", "xmpd2", "xmcsen", "xminvn"],
    ["xmsrc", "xmpo", "xminvp"],
]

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
# vss shields, and leave on the right, where only the tail trunk rises;
# o1 and out run in channels 6 to 8. Every other trunk rises on the left,
# quiet trunks between those of d2, d1, o1 and out.
TRACKS = {
    0: ["vss", "en_d"],
    1: ["en", "en_b"],
    2: ["vss", "en_s", "en_d", "en", "en_b"],
    3: ["en_b", "dly_m", "en_d", "vdda", "vss", "ibias_comp", "pbias"],
    4: ["vdda", "pbias", "tail", "vss", "inp", "inn", "vss"],
    5: ["tail", "", "d2", "", "d1"],
    6: ["vss", "", "d1", "", "d2", "", "en", "en_b", "", "o1"],
    7: ["vss", "", "d2", "", "cs_s", "", "o1", "", "out", "en_d", "pbias"],
    8: ["vdda", "out", "", "o1"],
}
LEFT = ["d2", "pbias", "d1", "vdda", "o1", "vss", "out", "en_d", "en_b", "en", "vss"]
RIGHT = ["tail"]
EDGE_PORTS = {"vss": (0, "left"), "en": (1, "left"), "vdda": (3, "left"), "ibias_comp": (3, "right"),
              "inp": (4, "right"), "inn": (4, "right"), "out": (8, "left")}

# ---------------------------------------------------------------------------
# Rows
# ---------------------------------------------------------------------------
rows = []
for index, row in enumerate(ROWS):
    cell, kind, pins, wells = build_row(index, row)
    rows.append((cell, pins + add_taps(cell, kind, wells)))
check_fingers()

# ---------------------------------------------------------------------------
# Channels and trunks
# ---------------------------------------------------------------------------
routes = Channels(top, rows, TRACKS, LEFT, RIGHT, EDGE_PORTS)
routes.place_rows()
routes.draw_tracks()
routes.draw_trunks()
routes.draw_ports(PORTS)

# ---------------------------------------------------------------------------
# Matching report
# ---------------------------------------------------------------------------
centroid_report(GROUPS, routes.row_y, CENTROID_LIMIT)
write(top, globals().get("out", "build/layout/sopra_comp.gds"))
