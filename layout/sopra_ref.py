# ---------------------------------------------------------------------------
# sopra_ref.py  -  floorplan of the sopra_ref reference core
# ---------------------------------------------------------------------------
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import pya  # noqa: E402

from drawing import (CAP_GAP, CUT, DEVICE_GAP, DEVICES, LANDING, NPNS, PORTS, TAP_HEIGHT,  # noqa: E402
                     TAP_OVERHANG, Channels, add_taps, box, boxes, build_row, capacitor,
                     centroid_report, check_fingers, content_width, draw_item, drawn_fingers,
                     fail, framed, item_device, layer, layout, load, place, square, um, write)

SCHEMATIC = "analog/sopra_ref.sp"
TOP = "sopra_ref"
top = load(SCHEMATIC, TOP)

# ---------------------------------------------------------------------------
# Placement
# ---------------------------------------------------------------------------
# Rows from the bottom up; the enable and kick gates at the bottom in their
# own well and ptap ring, the PTAT rows and their capacitors at the top.
# Items: "name" one finger, "name:k" one device of k fingers on shared
# diffusion, "dummy/name" a finger sized as name and tied off to its body,
# "gap" a space between wells, "isolbox/a+b" an isolated p-well holding the
# listed items. A row's isolboxes are drawn at one size.
BANK = ["ptat.xt1", "iref.xmp4", "ptat.xt2", "iref.xmp3", "iref.xmp1", "divider.xmp",
        "iref.xmp2", "iref.xmp5", "ptat.xt2", "iref.xmp4", "ptat.xt1"]


def ptat_rows(a, b):
    # 23 + 2 fingers on three rows: an odd count shares no centroid on two
    low = framed([b] * 4 + [a] + [b] * 3 + [f"dummy/{b}"], b)
    middle = framed([b] * 9, b)
    high = framed([f"dummy/{b}"] + [b] * 3 + [a] + [b] * 4, b)
    return low, middle, high


PTAT1 = ptat_rows("ptat.xa1", "ptat.xb1")
PTAT2 = ptat_rows("ptat.xa2", "ptat.xb2")

ROWS = [
    # 0: enable and kick PMOS
    ["core.xmip", "core.xmup", "kick.xmip", "kick.xmtp", "kick.xmsp", "kick.xmap", "kick.xmbp",
     "kick.xmfp", "divider.xms"],
    # 1: enable and kick NMOS; xmka, whose drain is pgate, at the end
    ["core.xmin", "kick.xmin", "kick.xmtn", "kick.xmsn", "kick.xmsn2", "kick.xman", "kick.xmbn",
     "kick.xmfn", "kick.xmkb", "kick.xmkc", "kick.xmka"],
    # 2: pull-downs and sink switches, gates towards the enable rows
    ["iref.xmz1", "iref.xmz2", "ptat.xz1", "ptat.xz2", "iref.xmz3", "iref.xmz5", "iref.xmz4",
     "iref.xmz6", "iref.xms1", "iref.xms2"],
    # 3, 4: bias sinks, lower and upper halves cross-coupled; 1:8 pair, its cascode and MR
    (framed(["iref.xmo1b", "iref.xmn3b", "iref.xmo2b"], "iref.xmn3")
     + framed(["iref.xmn2"] * 4 + ["iref.xmn1"] + ["iref.xmn2"] * 4, "iref.xmn2")),
    (framed(["iref.xmo2", "iref.xmn3", "iref.xmo1"], "iref.xmn3")
     + ["iref.xmn2c:2", "iref.xmra", "iref.xmrb"]),
    # 5: generator mirror ABBA, cascodes, MB strings; each bias output's
    # drain faces a dummy, not the other branch or the shared gates
    (framed(["iref.xmm1", "iref.xmm2", "iref.xmm2", "iref.xmm1"], "iref.xmm1")
     + framed(["iref.xmc1", "dummy/iref.xmc3", "iref.xmc3", "iref.xmc2"], "iref.xmc3")
     + framed([f"iref.xmb{string}{unit}" for string in "1234" for unit in "1234"], "iref.xmb11")),
    # 6: VBE/3 divider in three isolated wells of one size at one pitch, npn;
    # the follower's four fingers fill its well, xmu and xml get a dummy each
    # side. The follower's well is next to the npn, so divider.top's track
    # to its right-hand trunk crosses no vdiv stub.
    ["isolbox/dummy/divider.xml+divider.xml+dummy/divider.xml",
     "isolbox/dummy/divider.xmu+divider.xmu+dummy/divider.xmu",
     "isolbox/divider.xmfa:2+divider.xmfb:2",
     "divider.xq"],
    # 7, 8: pgate mirror bank on two rows, point-symmetric; PTAT generator pair
    (framed(BANK, "iref.xmp1") + ["gap"]
     + framed(["iref.xmd2"] * 5 + ["iref.xmd1"] + ["iref.xmd2"] * 5, "iref.xmd2")),
    framed(BANK[::-1], "iref.xmp1"),
    # 9: PTAT mirrors ABBA, below their pairs
    (framed(["ptat.xm1a", "ptat.xm1b", "ptat.xm1b", "ptat.xm1a"], "ptat.xm1a") + ["gap"]
     + framed(["ptat.xm2a", "ptat.xm2b", "ptat.xm2b", "ptat.xm2a"], "ptat.xm2a")),
    # 10 to 12: PTAT pairs, the two followers side by side
    PTAT1[0] + ["gap"] + PTAT2[0],
    PTAT1[1] + ["gap"] + PTAT2[1],
    PTAT1[2] + ["gap"] + PTAT2[2],
]
# Capacitors beside a row, from its right edge; their plates end on the
# row's channel below. Nothing under them but Metal3 tracks.
BESIDE = {
    1:  ["kick.xct"],
    10: ["ptat.xc2", "ptat.xc1"],
}
DIGITAL_ROWS = (0, 1)

# Matched groups; a member of several devices is a series stack. The
# cascodes xmc1 to xmc3 are single fingers: their mismatch moves only VDS.
GROUPS = [
    ("PTAT pair 1", [["ptat.xa1"], ["ptat.xb1"]]),
    ("PTAT pair 2", [["ptat.xa2"], ["ptat.xb2"]]),
    ("PTAT mirror 1", [["ptat.xm1a"], ["ptat.xm1b"]]),
    ("PTAT mirror 2", [["ptat.xm2a"], ["ptat.xm2b"]]),
    ("1:8 pair", [["iref.xmn1"], ["iref.xmn2"]]),
    ("PTAT generator", [["iref.xmd1"], ["iref.xmd2"]]),
    ("generator mirror", [["iref.xmm1"], ["iref.xmm2"]]),
    ("bias sinks", [["iref.xmn3", "iref.xmn3b"], ["iref.xmo1", "iref.xmo1b"], ["iref.xmo2", "iref.xmo2b"]]),
    ("pgate bank", [[name] for name in sorted(set(BANK))]),
]
CENTROID_LIMIT = 0.1
# Each divider device has an isolated p-well of its own on its own body
# net, three wells of one size side by side, so the group shares no
# centroid: xmf and xml lie one well pitch either side of xmu. The
# allowance is that pitch and stops a wider one.
DIVIDER_GROUPS = [
    ("divider", [["divider.xmfa", "divider.xmfb"], ["divider.xmu"], ["divider.xml"]]),
]
DIVIDER_LIMIT = 45.0

# ---------------------------------------------------------------------------
# Routes
# ---------------------------------------------------------------------------
# Channels as in drawing.py; "vss" beside vref, the PTAT gates, pgate and
# the bias outputs is a shield, one between the two outputs' branches. The
# analog trunks rise on the left; the enable and kick nets, divider.top,
# which en_b switches, and vdda on the right. divider.top has vdda above it
# in channel 7.
TRACKS = {
    0:  ["en_b", "kick.fire_b", "kick.armed", "kick.timer", "kick.en_b", "en"],
    1:  ["vdda", "pgate", "vss", "divider.top", "en_b", "kick.fire", "kick.fire_b", "kick.armed",
         "kick.timer", "kick.en_b", "en", "vss"],
    2:  ["vss", "pgate", "vss", "kick.stack|kick.kick1", "kick.armed_stack|kick.kick2", "kick.en_b",
         "kick.timer", "kick.armed", "kick.fire_b", "kick.fire", "en_b", "en"],
    3:  ["vss", "iref.sink1", "iref.sink2", "iref.cgate", "iref.pmirror", "iref.bgate", "rgate",
         "ptat.mirror1", "ptat.mirror2", "iref.sgate", "iref.ngate"],
    4:  ["vss", "iref.sink1", "iref.sink2", "iref.omid1", "iref.omid2", "iref.smid", "iref.rdrain",
         "iref.ncasc", "iref.ngate", "iref.sgate", "rgate"],
    5:  ["vss", "iref.omid1", "iref.omid2", "iref.smid", "iref.casc1", "vss", "iref.casc2", "iref.sgate",
         "iref.ncasc", "iref.rdrain", "iref.rmid", "pgate", "iref.cgate", "iref.pmirror", "iref.bgate"],
    6:  ["vss", "iref.casc1", "ibias_ramp", "vss", "ibias_comp", "iref.casc2", "vss", "iref.sgate",
         "iref.cgate", "iref.pmirror", "rgate", "iref.bstring1a|iref.bstring2a|iref.bstring3a|iref.bstring4a",
         "iref.bstring1b|iref.bstring2b|iref.bstring3b|iref.bstring4b",
         "iref.bstring1c|iref.bstring2c|iref.bstring3c|iref.bstring4c", "iref.bgate", "divider.vbe",
         "divider.upper", "vss", "vdiv", "vss"],
    7:  ["divider.top", "vdda", "divider.fmid", "divider.upper", "divider.vbe", "vss", "vdiv", "vss",
         "pgate", "rgate", "iref.bgate"],
    8:  ["vdda", "ptat.tail1", "ptat.tail2", "iref.ptail", "divider.vbe", "iref.ngate", "iref.cgate",
         "iref.pmirror", "iref.bgate", "rgate", "pgate"],
    9:  ["vdda", "ptat.tail1", "ptat.tail2", "iref.ptail", "iref.cgate", "iref.ngate", "divider.vbe",
         "pgate", "iref.bgate", "ptat.mirror1", "ptat.mirror2"],
    10: ["vss", "ptat.mirror1", "ptat.mirror2", "vss", "step", "vss", "vref", "vss", "vdiv", "vss"],
    # 11 and 12 at one height: the PTAT rows at one pitch
    11: ["ptat.tail1", "ptat.tail2", "ptat.mirror1", "ptat.mirror2", "vss", "step", "vss", "vref", "vss"],
    12: ["ptat.tail1", "ptat.tail2", "vss", "step", "vss", "vref", "vss", "vdiv", "vss"],
    13: ["ptat.tail1", "ptat.tail2", "ptat.mirror1", "ptat.mirror2", "vss", "step", "vss", "vref", "vss"],
}
LEFT = ["iref.sink1", "iref.sink2", "iref.omid1", "iref.omid2", "iref.smid", "iref.casc1", "vss", "iref.casc2",
        "iref.rdrain", "iref.ncasc", "iref.sgate", "iref.cgate", "iref.pmirror", "iref.ngate",
        "divider.upper", "divider.vbe", "iref.ptail", "ptat.tail1", "ptat.tail2",
        "ptat.mirror1", "ptat.mirror2", "pgate", "rgate", "iref.bgate", "vss", "vdiv", "vss", "step",
        "vss", "vref", "vss"]
RIGHT = ["kick.fire", "kick.fire_b", "kick.armed", "kick.timer", "kick.en_b", "en_b", "en", "divider.top",
         "vdda"]
EDGE_PORTS = {"vref": (13, "left"), "ibias_ramp": (6, "left"), "ibias_comp": (6, "left"),
              "vss": (7, "left"), "en": (0, "right"), "vdda": (1, "right")}

# ---------------------------------------------------------------------------
# Drawing rules of this cell (um)
# ---------------------------------------------------------------------------
ISO_MARGIN    = 0.8      # device to the isolated well's inner edge
ISO_GAP       = 2.6      # between the buried layers of two isolated wells
RING_WIDTH    = 1.0      # ptap ring of the enable rows
RING_GAP      = 1.5      # ring to the enable rows' wells
NPN_RING_GAP  = 0.6      # npn's outline to its ptap ring


def isolbox(cell, row, x, items, inner_width):
    body = DEVICES[item_device(items[-1])][7]
    tap_w = 1.0
    height = max(DEVICES[item_device(item)][1] / DEVICES[item_device(item)][3] for item in items)
    inner_w = ISO_MARGIN + tap_w + ISO_MARGIN + inner_width + ISO_MARGIN + tap_w + ISO_MARGIN
    inner_h = 3 * ISO_MARGIN + height
    box_x, box_y = x + 1.05, -2 * ISO_MARGIN
    ring_cell = layout.create_cell("isolbox", "SG13_dev", {"w": um(inner_h + 2.1), "l": um(inner_w + 2.1),
                                                           "cont_ring": "O"})
    place(cell, ring_cell, box_x, box_y)

    # contents centred between two body taps, each N+ within LU.b's reach
    pins = []
    inner_left = box_x + ISO_MARGIN + tap_w + ISO_MARGIN
    left = inner_left + (inner_width - content_width(items)) / 2
    for item in items:
        right, new = draw_item(cell, row, left, item, body)
        pins += new
        left = right + DEVICE_GAP
    tap = layout.create_cell("ptap1", "SG13_dev", {"w": um(tap_w), "l": um(tap_w)})
    for tap_x in (box_x + ISO_MARGIN, inner_left + inner_width + ISO_MARGIN):
        place(cell, tap, tap_x, 0)
        square(cell, "Via1", tap_x + tap_w / 2, tap_w / 2, CUT)
        pins.append((tap_x + tap_w / 2, tap_w / 2, body, "up"))

    # n-well ring and buried layer to vdda, the via on the ring's left bar
    metal = pya.Region(ring_cell.begin_shapes_rec(layer["Metal1"])).merged()
    outline = metal.bbox()
    probe = pya.Region(pya.Box(outline.left, outline.bottom, outline.left + 1000, outline.top))
    bar = (metal & probe).bbox().to_dtype(layout.dbu)
    if bar.width() < 0.2:
        fail(f"isolbox ring bar of {bar.width()} um holds no via")
    ring_x = box_x + bar.center().x
    ring_y = box_y + bar.center().y
    square(cell, "Via1", ring_x, ring_y, CUT)
    box(cell, "Metal1", box_x + bar.left, ring_y - LANDING - 0.05, box_x + bar.right, ring_y + LANDING + 0.05)
    pins.append((ring_x, ring_y, "vdda", "up"))
    return x + ring_cell.dbbox().width() + ISO_GAP - DEVICE_GAP, pins


def npn(cell, x, name):
    collector, base, emitter = NPNS[name]
    pcell = layout.create_cell("npn13G2", "SG13_dev", {})
    frame = pcell.dbbox()
    inset = RING_WIDTH + NPN_RING_GAP
    origin_x, origin_y = x + inset - frame.left, -frame.bottom
    place(cell, pcell, origin_x, origin_y)

    # The PCell's own p+ ring has no contacts, and the nearest substrate tap
    # is beyond LU.b's reach of its collector: a ptap ring to vss around it.
    left, right = x, x + frame.width() + 2 * inset
    bottom, top = -inset, frame.height() + inset
    for x1, y1, x2, y2 in ((left, bottom, right, bottom + RING_WIDTH),
                           (left, top - RING_WIDTH, right, top),
                           (left, bottom + RING_WIDTH + 0.5, left + RING_WIDTH, top - RING_WIDTH - 0.5),
                           (right - RING_WIDTH, bottom + RING_WIDTH + 0.5, right, top - RING_WIDTH - 0.5)):
        place(cell, layout.create_cell("ptap1", "SG13_dev", {"w": um(x2 - x1), "l": um(y2 - y1)}), x1, y1)
    for x1 in (left, right - RING_WIDTH):
        box(cell, "Metal1", x1 + 0.2, bottom + 0.2, x1 + RING_WIDTH - 0.2, top - 0.2)
    ring_x, ring_y = left + RING_WIDTH / 2, top - RING_WIDTH / 2
    square(cell, "Via1", ring_x, ring_y, CUT)
    bars = sorted((item.moved(origin_x, origin_y) for item in boxes(pcell, "Metal1")),
                  key=lambda item: item.center().y)
    base_bar, collector_bar = bars[0], bars[-1]
    plate = boxes(pcell, "Metal2")[0].moved(origin_x, origin_y)

    # base joined to the collector on the left
    strap = base_bar.left - 0.6
    box(cell, "Metal1", strap, base_bar.bottom, base_bar.left, base_bar.top)
    box(cell, "Metal1", strap, collector_bar.bottom, collector_bar.left, collector_bar.top)
    box(cell, "Metal1", strap, base_bar.bottom, strap + 0.28, collector_bar.top)
    via_x = collector_bar.left - 0.4
    square(cell, "Via1", via_x, collector_bar.center().y, CUT)
    drawn_fingers[name] = 1
    pins = [(via_x, collector_bar.center().y, collector, "up"),
            (plate.center().x, plate.top - LANDING, emitter, "up"),
            (ring_x, ring_y, "vss", "up")]
    return right, pins


def special(cell, index, x, item, row):
    # isolated wells of one size in a row, and the npn
    if item.startswith("isolbox/"):
        boxed = [other.removeprefix("isolbox/").split("+") for other in row if other.startswith("isolbox/")]
        inner_width = max(content_width(items) for items in boxed)
        return isolbox(cell, index, x, item.removeprefix("isolbox/").split("+"), inner_width)
    if item_device(item) in NPNS:
        return npn(cell, x, item_device(item))
    return None


# ---------------------------------------------------------------------------
# Rows
# ---------------------------------------------------------------------------
built = [build_row(index, row, special) for index, row in enumerate(ROWS)]

# enable rows: one NMOS strip as wide as their ring, the ring's top side
ring_left = min(built[index][0].dbbox().left for index in DIGITAL_ROWS) - TAP_OVERHANG - RING_GAP
ring_right = max(built[index][0].dbbox().right for index in DIGITAL_ROWS) + RING_GAP
rows = []
for index, (cell, kind, pins, wells) in enumerate(built):
    if index in DIGITAL_ROWS and kind == "nmos":
        wells = [[ring_left + TAP_OVERHANG, ring_right, "vss"]]
        pins = pins + add_taps(cell, kind, wells, (ring_left, ring_right + RING_WIDTH))
    else:
        pins = pins + add_taps(cell, kind, wells)
    rows.append((cell, pins))

# capacitors beside their rows
beside = {}
for index, names in BESIDE.items():
    cell = layout.create_cell(f"{TOP}_beside{index}")
    x = rows[index][0].dbbox().right + CAP_GAP
    if index in DIGITAL_ROWS:
        x = max(x, ring_right + RING_WIDTH + CAP_GAP)
    for name in names:
        x, pins = capacitor(cell, x, name)
        rows[index][1].extend(pins)
        x += CAP_GAP
    beside[index] = cell
check_fingers()

# ---------------------------------------------------------------------------
# Channels, trunks and the enable ring
# ---------------------------------------------------------------------------
routes = Channels(top, rows, TRACKS, LEFT, RIGHT, EDGE_PORTS, left_edge=ring_left,
                  right_edge=ring_right + RING_WIDTH, beside=beside)
routes.draw(PORTS)
row_y = routes.row_y

# ptap ring of the enable rows: bottom and sides, joined on Metal1 to the strip
strip_y = row_y[DIGITAL_ROWS[-1]] + rows[DIGITAL_ROWS[-1]][0].dbbox().top - TAP_HEIGHT
ring_bottom = -RING_WIDTH - 0.5
for x1, y1, x2, y2 in ((ring_left, ring_bottom, ring_right + RING_WIDTH, ring_bottom + RING_WIDTH),
                       (ring_left, ring_bottom + RING_WIDTH + 0.5, ring_left + RING_WIDTH, strip_y - 0.5),
                       (ring_right, ring_bottom + RING_WIDTH + 0.5, ring_right + RING_WIDTH, strip_y - 0.5)):
    place(top, layout.create_cell("ptap1", "SG13_dev", {"w": um(x2 - x1), "l": um(y2 - y1)}), x1, y1)
for x1, x2 in ((ring_left, ring_left + RING_WIDTH), (ring_right, ring_right + RING_WIDTH)):
    box(top, "Metal1", x1 + 0.2, ring_bottom + 0.2, x2 - 0.2, strip_y + 0.2)


# ---------------------------------------------------------------------------
# Matching report
# ---------------------------------------------------------------------------
centroid_report(GROUPS, row_y, CENTROID_LIMIT)
centroid_report(DIVIDER_GROUPS, row_y, DIVIDER_LIMIT)
write(top, globals().get("out", "build/layout/sopra_ref.gds"))
