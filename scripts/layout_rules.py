#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# layout_rules.py  -  LU.b and wide-metal spacing on a GDS
# ---------------------------------------------------------------------------
import math
import os
import sys

import klayout.db as db

# layer numbers
ACTIV = (1, 0)
CONT = (6, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
IND = (27, 0)

# latch-up reach
LU_B_REACH = 20.0
CIRCLE_POINTS = 128

# rule, layer, GDS layer, width above, space, parallel run above
# The numbers match the kit deck (M1.e, M1.f, Mn.e, Mn.f, TM2.bR). The deck
# runs TM2.bR only as a recommended rule; here it is always checked.
WIDE_RULES = [
    ("M1.e", "Metal1", (8, 0), 0.30, 0.22, 1.0),
    ("M1.f", "Metal1", (8, 0), 10.0, 0.60, 10.0),
]
for number, layer in ((2, (10, 0)), (3, (30, 0)), (4, (50, 0)), (5, (67, 0))):
    WIDE_RULES += [
        (f"M{number}.e", f"Metal{number}", layer, 0.39, 0.24, 1.0),
        (f"M{number}.f", f"Metal{number}", layer, 10.0, 0.60, 10.0),
    ]
WIDE_RULES.append(("TM2.bR", "TopMetal2", (134, 0), 5.0, 5.0, 50.0))

REPORT_LINES = 20
GDS_HEADER = b"\x00\x06\x00\x02"


def fail(message):
    print(f"layout_rules: {message}", file=sys.stderr)
    sys.exit(2)


def load_top(path, top_name):
    if not os.path.isfile(path):
        fail(f"{path}: no such file")
    with open(path, "rb") as stream:
        if stream.read(4) != GDS_HEADER:
            fail(f"{path}: not a GDS file")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        fail(f"{path}: unreadable GDS ({str(error).splitlines()[0]})")
    if layout.cells() == 0:
        fail(f"{path}: layout is empty")
    if top_name:
        top = layout.cell(top_name)
        if top is None:
            fail(f"{path}: no cell named {top_name}")
    else:
        tops = layout.top_cells()
        if len(tops) != 1:
            names = ", ".join(cell.name for cell in tops) or "none"
            fail(f"{path}: give the top cell, top cells are: {names}")
        top = tops[0]
    if top.bbox().empty():
        fail(f"{path}: layout is empty under cell {top.name}")
    top.flatten(True)
    return layout, top


def shapes(layout, top, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(top.shapes(index)).merged()


def circle(radius):
    # Vertices sit on the circle, so diagonal reach is short by at most 0.006 um.
    step = 2 * math.pi / CIRCLE_POINTS
    points = [db.Point(round(radius * math.cos(k * step)), round(radius * math.sin(k * step)))
              for k in range(CIRCLE_POINTS)]
    return db.Polygon(points)


def latchup_markers(layout, top):
    dbu = layout.dbu
    activ = shapes(layout, top, ACTIV)
    pwell = (db.Region(top.bbox()) - shapes(layout, top, PWELL_BLOCK)) - shapes(layout, top, NWELL)
    # As in the deck, the channel under GatPoly stays part of N+, and an isolated
    # p-well (nBuLay inside an NWell ring) is PWell like any other: its N+ is
    # checked and a tap on either side of the ring counts as its tie.
    nplus = (activ - (shapes(layout, top, PSD) + shapes(layout, top, NSD_BLOCK))) & pwell
    # The deck counts any pSD tap; the project asks for a contacted one.
    taps = (activ & shapes(layout, top, PSD) & pwell).interacting(shapes(layout, top, CONT))
    reach = taps.minkowski_sum(circle(LU_B_REACH / dbu)).merged()
    # The deck flags only N+ shapes with no tie in reach at all; every part is checked here.
    return nplus - reach


def wide_markers(layout, top, layer, width, space, run):
    dbu = layout.dbu
    metal = shapes(layout, top, layer)
    # inductors skip TM2.bR, as in the deck
    if layer == (134, 0):
        wide_source = metal - shapes(layout, top, IND)
    else:
        wide_source = metal
    half = round(width / 2 / dbu)
    wide = wide_source.sized(-half).sized(half) & metal
    narrow = metal - wide
    distance = round(space / dbu)
    min_run = round(run / dbu) + 1
    projection = db.Region.Projection
    # The deck measures all metal against the wide part; with shielding on, that
    # misses a wide line beside another wide line, so wide pairs are measured alone.
    pairs = wide.space_check(distance, False, projection, None, min_run, None)
    pairs += narrow.separation_check(
        wide, distance, False, projection, None, min_run, None, True,
        db.Region.NoOppositeFilter, db.Region.NoRectFilter, False,
        db.Region.IgnoreProperties, db.Region.NeverIncludeZeroDistance)
    return pairs.polygons().merged()


def location(box, dbu):
    return (f"({box.left * dbu:.3f}, {box.bottom * dbu:.3f})"
            f"-({box.right * dbu:.3f}, {box.top * dbu:.3f}) um")


def main():
    if len(sys.argv) not in (2, 3):
        fail("usage: layout_rules.py FILE.gds [TOPCELL]")
    layout, top = load_top(sys.argv[1], sys.argv[2] if len(sys.argv) == 3 else None)
    dbu = layout.dbu
    findings = []

    # LU.b
    for polygon in latchup_markers(layout, top).each():
        findings.append(("LU.b", "Activ", polygon.bbox()))
    lu_b_count = len(findings)

    # wide-metal spacing
    by_layer = {}
    for rule, name, layer, width, space, run in WIDE_RULES:
        by_layer.setdefault(name, []).append((rule, layer, width, space, run))
    for name, rules in by_layer.items():
        # A gap that breaks the stricter rule is counted once, under that rule.
        counted = db.Region()
        for rule, layer, width, space, run in sorted(rules, key=lambda item: -item[3]):
            markers = wide_markers(layout, top, layer, width, space, run)
            for polygon in markers.not_interacting(counted).each():
                findings.append((rule, name, polygon.bbox()))
            counted += markers
    wide_count = len(findings) - lu_b_count

    for rule, name, box in findings[:REPORT_LINES]:
        print(f"{rule:7s} {name:10s} {location(box, dbu)}")
    print(f"lu_b_violations = {lu_b_count}")
    print(f"wide_metal_violations = {wide_count}")


if __name__ == "__main__":
    main()
