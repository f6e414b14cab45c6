# ---------------------------------------------------------------------------
# sopra_ramp.py  -  floorplan of the sopra_ramp current ramp
# ---------------------------------------------------------------------------
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from drawing import (CAP_GAP, PORTS, Channels, add_taps, build_row, capacitor,  # noqa: E402
                     centroid_report, check_fingers, framed, layout, load, shift_row, write)

SCHEMATIC = "analog/sopra_ramp.sp"
TOP = "sopra_ramp"
top = load(SCHEMATIC, TOP)

# ---------------------------------------------------------------------------
# Placement
# ---------------------------------------------------------------------------
# Rows from the bottom up; the reset switch under the capacitor's top plate
# tab, the cascodes, the mirror, and the enable devices at the top. The
# capacitor stands beside the cascode and mirror rows, its plates ending on
# the channel under the cascodes. Items as in layout/sopra_ref.py.
# The 17:2 mirror is an array of three rows of seven places, point-symmetric
# about its centre place, an xmin finger: xmout in the middle places of the
# lowest and the highest row, two dummy places at the ends of the middle row.
MIRROR = [
    ["xmin"] * 3 + ["xmout"] + ["xmin"] * 3,
    ["dummy/xmin"] + ["xmin"] * 5 + ["dummy/xmin"],
    ["xmin"] * 3 + ["xmout"] + ["xmin"] * 3,
]

ROWS = [
    # 0: reset switch, moved under the top plate tab
    ["xmrst"],
    # 1: cascodes, the output's at the vramp trunk
    ["xmoutc", "xminc:4"],
    # 2 to 4: 17:2 mirror
    framed(MIRROR[0], "xmin"),
    framed(MIRROR[1], "xmin"),
    framed(MIRROR[2], "xmin"),
    # 5: bias switch, power-down pull-up, enable PMOS
    ["xmsw", "xmoff", "xmenp"],
    # 6: enable NMOS stack
    ["xmenn2", "xmenn1"],
]
RESET_ROW = 0
CAP_ROW = 1
# reset drain to the tab's via, kept off the via's stack
RESET_OFFSET = 1.0

# Matched groups
GROUPS = [
    ("17:2 mirror", [["xmin"], ["xmout"]]),
]
CENTROID_LIMIT = 0.1

# ---------------------------------------------------------------------------
# Routes
# ---------------------------------------------------------------------------
# Channels as in drawing.py. vramp meets no logic net: it runs in channels
# 1 and 2 only, between two vss shields in channel 1, and the enable nets
# stay in channels 5 to 7, above the vramp trunk's highest track, behind a
# vss shield in channel 5. ramp_reset has channel 0 to itself, under the
# reset switch, and leaves the cell on the right. Every trunk rises on the
# left.
TRACKS = {
    0: ["ramp_reset"],
    # an empty top level: the top plate's via lands above the vramp track
    1: ["vss", "vramp", "vss", "gate", ""],
    2: ["vdda", "mid", "cas", "vramp", "gate"],
    # 3 and 4 at one height: the mirror rows at one pitch
    3: ["vdda", "mid", "cas", "gate"],
    4: ["vdda", "mid", "vss", "gate"],
    5: ["vdda", "mid", "cas", "vss", "en_b", "en"],
    6: ["gate", "ibias_ramp", "vdda", "en_b", "en"],
    7: ["vss", "en_s", "en_b"],
}
LEFT = ["vramp", "cas", "mid", "gate", "en_b", "en", "vdda", "vss"]
RIGHT = []
EDGE_PORTS = {"vramp": (1, "left"), "vss": (1, "left"), "ibias_ramp": (6, "left"),
              "en": (6, "left"), "vdda": (2, "left"), "ramp_reset": (0, "right")}

# ---------------------------------------------------------------------------
# Rows
# ---------------------------------------------------------------------------
rows = []
for index, row in enumerate(ROWS):
    cell, kind, pins, wells = build_row(index, row)
    rows.append((cell, pins + add_taps(cell, kind, wells)))

# capacitor beside the cascode and mirror rows
beside = layout.create_cell(f"{TOP}_beside{CAP_ROW}")
cap_x = max(cell.dbbox().right for index, (cell, _) in enumerate(rows) if index != RESET_ROW) + CAP_GAP
_, cap_pins = capacitor(beside, cap_x, "xcramp")
rows[CAP_ROW][1].extend(cap_pins)

# reset switch: its drain beside the top plate's via
tab_x = next(pin[0] for pin in cap_pins if pin[2] == "vramp")
drain_x = next(pin[0] for pin in rows[RESET_ROW][1] if pin[2] == "vramp")
shift = tab_x - RESET_OFFSET - drain_x
shift_row(rows, RESET_ROW, shift)
check_fingers()

# ---------------------------------------------------------------------------
# Channels and trunks
# ---------------------------------------------------------------------------
routes = Channels(top, rows, TRACKS, LEFT, RIGHT, EDGE_PORTS, beside={CAP_ROW: beside})
routes.draw(PORTS)

# ---------------------------------------------------------------------------
# Matching report
# ---------------------------------------------------------------------------
centroid_report(GROUPS, routes.row_y, CENTROID_LIMIT)
write(top, globals().get("out", "build/layout/sopra_ramp.gds"))
