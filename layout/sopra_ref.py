# ---------------------------------------------------------------------------
# sopra_ref.py  -  KLayout drawing of the sopra_ref reference cell
# ---------------------------------------------------------------------------
import os

import pya

# ---------------------------------------------------------------------------
# Devices
# ---------------------------------------------------------------------------
# Sizes in um, w the total width. An nmos whose body is not vss gets its own
# isolated p-well. The 1:1 NMOS mirrors are drawn as two half fingers each,
# for an ABBA row; the extraction merges them back to the schematic's width.
#   name               type    w     l      ng drain           gate          source         body
DEVICES = {
    "core.xmip":      ("pmos", 0.3,  0.13,  1, "en_b",         "en",         "vdda",        "vdda"),
    "core.xmin":      ("nmos", 0.15, 0.13,  1, "en_b",         "en",         "vss",         "vss"),
    "core.xmup":      ("pmos", 0.3,  0.13,  1, "pgate",        "en",         "vdda",        "vdda"),
    "iref.xmp1":      ("pmos", 8.0,  4.0,   2, "pgate",        "pgate",      "vdda",        "vdda"),
    "iref.xmn2c":     ("nmos", 20.0, 1.0,   2, "pgate",        "rgate",      "ncasc",       "vss"),
    "iref.xmn2":      ("nmos", 80.0, 4.0,   8, "ncasc",        "ngate",      "rdrain",      "vss"),
    "iref.xmra":      ("nmos", 1.95, 6.5,   1, "rdrain",       "rgate",      "rmid",        "vss"),
    "iref.xmrb":      ("nmos", 1.95, 6.5,   1, "rmid",         "rgate",      "vss",         "vss"),
    "iref.xmp2":      ("pmos", 8.0,  4.0,   2, "ngate",        "pgate",      "vdda",        "vdda"),
    "iref.xmn1":      ("nmos", 10.0, 4.0,   1, "ngate",        "ngate",      "vss",         "vss"),
    "iref.xmp3":      ("pmos", 8.0,  4.0,   2, "bgate",        "pgate",      "vdda",        "vdda"),
    "iref.xmb11":     ("nmos", 1.1,  2.0,   1, "bgate",        "bgate",      "bstring1a",   "vss"),
    "iref.xmb12":     ("nmos", 1.1,  2.0,   1, "bstring1a",    "bgate",      "bstring1b",   "vss"),
    "iref.xmb13":     ("nmos", 1.1,  2.0,   1, "bstring1b",    "bgate",      "bstring1c",   "vss"),
    "iref.xmb14":     ("nmos", 1.1,  2.0,   1, "bstring1c",    "bgate",      "vss",         "vss"),
    "iref.xmb21":     ("nmos", 1.1,  2.0,   1, "bgate",        "bgate",      "bstring2a",   "vss"),
    "iref.xmb22":     ("nmos", 1.1,  2.0,   1, "bstring2a",    "bgate",      "bstring2b",   "vss"),
    "iref.xmb23":     ("nmos", 1.1,  2.0,   1, "bstring2b",    "bgate",      "bstring2c",   "vss"),
    "iref.xmb24":     ("nmos", 1.1,  2.0,   1, "bstring2c",    "bgate",      "vss",         "vss"),
    "iref.xmb31":     ("nmos", 1.1,  2.0,   1, "bgate",        "bgate",      "bstring3a",   "vss"),
    "iref.xmb32":     ("nmos", 1.1,  2.0,   1, "bstring3a",    "bgate",      "bstring3b",   "vss"),
    "iref.xmb33":     ("nmos", 1.1,  2.0,   1, "bstring3b",    "bgate",      "bstring3c",   "vss"),
    "iref.xmb34":     ("nmos", 1.1,  2.0,   1, "bstring3c",    "bgate",      "vss",         "vss"),
    "iref.xmb41":     ("nmos", 1.1,  2.0,   1, "bgate",        "bgate",      "bstring4a",   "vss"),
    "iref.xmb42":     ("nmos", 1.1,  2.0,   1, "bstring4a",    "bgate",      "bstring4b",   "vss"),
    "iref.xmb43":     ("nmos", 1.1,  2.0,   1, "bstring4b",    "bgate",      "bstring4c",   "vss"),
    "iref.xmb44":     ("nmos", 1.1,  2.0,   1, "bstring4c",    "bgate",      "vss",         "vss"),
    "iref.xmp4":      ("pmos", 16.0, 4.0,   4, "ptail",        "pgate",      "vdda",        "vdda"),
    "iref.xmd1":      ("pmos", 10.0, 2.0,   1, "pmirror",      "bgate",      "ptail",       "ptail"),
    "iref.xmd2":      ("pmos", 100.0, 2.0, 10, "rgate",        "rgate",      "ptail",       "ptail"),
    "iref.xmm1":      ("nmos", 8.0,  4.0,   2, "pmirror",      "pmirror",    "vss",         "vss"),
    "iref.xmm2":      ("nmos", 8.0,  4.0,   2, "rgate",        "pmirror",    "vss",         "vss"),
    "iref.xmz1":      ("nmos", 0.3,  0.13,  1, "bgate",        "en_b",       "vss",         "vss"),
    "iref.xmz2":      ("nmos", 0.3,  0.13,  1, "rgate",        "en_b",       "vss",         "vss"),
    "iref.xmz3":      ("nmos", 0.3,  0.13,  1, "pmirror",      "en_b",       "vss",         "vss"),
    "iref.xmz5":      ("nmos", 0.3,  0.13,  1, "ngate",        "en_b",       "vss",         "vss"),
    "iref.xmp5":      ("pmos", 8.0,  4.0,   2, "cgate",        "pgate",      "vdda",        "vdda"),
    "iref.xmc3":      ("nmos", 4.0,  4.0,   1, "cgate",        "cgate",      "sgate",       "vss"),
    "iref.xmn3":      ("nmos", 8.0,  8.0,   1, "sgate",        "sgate",      "smid",        "vss"),
    "iref.xmn3b":     ("nmos", 8.0,  8.0,   1, "smid",         "sgate",      "vss",         "vss"),
    "iref.xmc1":      ("nmos", 4.0,  4.0,   1, "ibias_ramp",   "cgate",      "casc1",       "vss"),
    "iref.xmo1":      ("nmos", 8.0,  8.0,   1, "casc1",        "sgate",      "omid1",       "vss"),
    "iref.xmo1b":     ("nmos", 8.0,  8.0,   1, "omid1",        "sgate",      "sink1",       "vss"),
    "iref.xms1":      ("nmos", 1.0,  0.13,  1, "sink1",        "en",         "vss",         "vss"),
    "iref.xmc2":      ("nmos", 4.0,  4.0,   1, "ibias_comp",   "cgate",      "casc2",       "vss"),
    "iref.xmo2":      ("nmos", 8.0,  8.0,   1, "casc2",        "sgate",      "omid2",       "vss"),
    "iref.xmo2b":     ("nmos", 8.0,  8.0,   1, "omid2",        "sgate",      "sink2",       "vss"),
    "iref.xms2":      ("nmos", 1.0,  0.13,  1, "sink2",        "en",         "vss",         "vss"),
    "iref.xmz4":      ("nmos", 0.3,  0.13,  1, "cgate",        "en_b",       "vss",         "vss"),
    "iref.xmz6":      ("nmos", 0.3,  0.13,  1, "sgate",        "en_b",       "vss",         "vss"),
    "kick.xmip":      ("pmos", 0.3,  0.13,  1, "kick_en_b",    "en",         "vdda",        "vdda"),
    "kick.xmin":      ("nmos", 0.15, 0.13,  1, "kick_en_b",    "en",         "vss",         "vss"),
    "kick.xmtp":      ("pmos", 0.15, 8.0,   1, "timer",        "kick_en_b",  "vdda",        "vdda"),
    "kick.xmtn":      ("nmos", 0.3,  0.13,  1, "timer",        "kick_en_b",  "vss",         "vss"),
    "kick.xmsp":      ("pmos", 0.15, 1.0,   1, "armed",        "timer",      "vdda",        "vdda"),
    "kick.xmsn":      ("nmos", 0.15, 0.13,  1, "armed",        "timer",      "armed_stack", "vss"),
    "kick.xmsn2":     ("nmos", 0.15, 0.13,  1, "armed_stack",  "timer",      "vss",         "vss"),
    "kick.xmap":      ("pmos", 0.3,  0.13,  1, "fire_b",       "en",         "vdda",        "vdda"),
    "kick.xmbp":      ("pmos", 0.3,  0.13,  1, "fire_b",       "armed",      "vdda",        "vdda"),
    "kick.xman":      ("nmos", 0.3,  0.13,  1, "fire_b",       "en",         "stack",       "vss"),
    "kick.xmbn":      ("nmos", 0.3,  0.13,  1, "stack",        "armed",      "vss",         "vss"),
    "kick.xmfp":      ("pmos", 0.3,  0.13,  1, "fire",         "fire_b",     "vdda",        "vdda"),
    "kick.xmfn":      ("nmos", 0.15, 0.13,  1, "fire",         "fire_b",     "vss",         "vss"),
    "kick.xmka":      ("nmos", 0.3,  8.0,   1, "pgate",        "fire",       "kick1",       "vss"),
    "kick.xmkb":      ("nmos", 0.3,  8.0,   1, "kick1",        "fire",       "kick2",       "vss"),
    "kick.xmkc":      ("nmos", 0.3,  8.0,   1, "kick2",        "fire",       "vss",         "vss"),
    "divider.xmp":    ("pmos", 8.0,  4.0,   2, "vbe",          "pgate",      "vdda",        "vdda"),
    "divider.xms":    ("pmos", 2.0,  1.0,   1, "top",          "en_b",       "vdda",        "vdda"),
    "divider.xmfa":   ("nmos", 17.6, 8.0,   2, "top",          "vbe",        "fmid",        "upper"),
    "divider.xmfb":   ("nmos", 17.6, 8.0,   2, "fmid",         "vbe",        "upper",       "upper"),
    "divider.xmu":    ("nmos", 8.8,  8.0,   1, "upper",        "upper",      "vdiv",        "vdiv"),
    "divider.xml":    ("nmos", 8.8,  8.0,   1, "vdiv",         "vdiv",       "vss",         "vss"),
    "ptat.xt1":       ("pmos", 16.0, 4.0,   4, "tail1",        "pgate",      "vdda",        "vdda"),
    "ptat.xa1":       ("pmos", 8.0,  2.0,   2, "mirror1",      "vdiv",       "tail1",       "tail1"),
    "ptat.xb1":       ("pmos", 92.0, 2.0,  23, "step",         "step",       "tail1",       "tail1"),
    "ptat.xm1a":      ("nmos", 4.0,  4.0,   2, "mirror1",      "mirror1",    "vss",         "vss"),
    "ptat.xm1b":      ("nmos", 4.0,  4.0,   2, "step",         "mirror1",    "vss",         "vss"),
    "ptat.xt2":       ("pmos", 16.0, 4.0,   4, "tail2",        "pgate",      "vdda",        "vdda"),
    "ptat.xa2":       ("pmos", 8.0,  2.0,   2, "mirror2",      "step",       "tail2",       "tail2"),
    "ptat.xb2":       ("pmos", 92.0, 2.0,  23, "vref",         "vref",       "tail2",       "tail2"),
    "ptat.xm2a":      ("nmos", 4.0,  4.0,   2, "mirror2",      "mirror2",    "vss",         "vss"),
    "ptat.xm2b":      ("nmos", 4.0,  4.0,   2, "vref",         "mirror2",    "vss",         "vss"),
    "ptat.xz1":       ("nmos", 0.3,  0.13,  1, "mirror1",      "en_b",       "vss",         "vss"),
    "ptat.xz2":       ("nmos", 0.3,  0.13,  1, "mirror2",      "en_b",       "vss",         "vss"),
}

# MIM capacitors, top plate first, and the diode-connected npn
#   name               w     l     top      bottom
CAPS = {
    "ptat.xc2":       (36.0, 36.0, "vref",  "vss"),
    "ptat.xc1":       (15.0, 15.0, "step",  "vss"),
    "kick.xct":       (15.0, 15.0, "timer", "vss"),
}
#   name               collector  base   emitter
NPNS = {
    "divider.xq":     ("vbe",     "vbe", "vss"),
}

PORTS = ["vdda", "vss", "en", "vref", "ibias_ramp", "ibias_comp"]

# ---------------------------------------------------------------------------
# Placement
# ---------------------------------------------------------------------------
# Rows from the bottom up. "name:k" is k fingers of a device, "dummy" a PMOS
# finger of the pair tied off to its well, "gap" a space between wells. The
# PTAT pairs are single fingers at one pitch, so that every finger of a pair
# sees the same diffusion and neighbours.
ROWS = [
    ["divider.xmfa", "divider.xmfb", "divider.xmu", "divider.xml", "divider.xq",
     "kick.xmka", "kick.xmkb", "kick.xmkc"],
    ["iref.xmc1", "iref.xmc3", "iref.xmc2", "iref.xmo1", "iref.xmn3", "iref.xmo2",
     "iref.xmo2b", "iref.xmn3b", "iref.xmo1b",
     "iref.xmm1:1", "iref.xmm2:1", "iref.xmm2:1", "iref.xmm1:1", "iref.xmn2c", "iref.xmn2", "iref.xmn1",
     "iref.xmra", "iref.xmrb"],
    ["ptat.xm1a:1", "ptat.xm1b:1", "ptat.xm1b:1", "ptat.xm1a:1",
     "ptat.xm2a:1", "ptat.xm2b:1", "ptat.xm2b:1", "ptat.xm2a:1",
     "ptat.xz1", "ptat.xz2", "iref.xmz1", "iref.xmz2", "iref.xmz3", "iref.xmz5",
     "iref.xmz4", "iref.xmz6", "iref.xms1", "iref.xms2", "core.xmin",
     "kick.xmin", "kick.xmtn", "kick.xmsn", "kick.xmsn2", "kick.xman", "kick.xmbn", "kick.xmfn",
     "iref.xmb11", "iref.xmb12", "iref.xmb13", "iref.xmb14", "iref.xmb21", "iref.xmb22",
     "iref.xmb23", "iref.xmb24", "iref.xmb31", "iref.xmb32", "iref.xmb33", "iref.xmb34",
     "iref.xmb41", "iref.xmb42", "iref.xmb43", "iref.xmb44"],
    ["iref.xmp1", "iref.xmp2", "iref.xmp3", "iref.xmp5", "divider.xmp",
     "iref.xmp4", "ptat.xt1", "ptat.xt2", "divider.xms", "core.xmip", "core.xmup",
     "kick.xmip", "kick.xmtp", "kick.xmsp", "kick.xmap", "kick.xmbp", "kick.xmfp",
     "gap", "iref.xmd2:5", "iref.xmd1", "iref.xmd2:5"],
    (["dummy"] + ["ptat.xb1:1"] * 11 + ["ptat.xa1:1", "ptat.xb1:1", "ptat.xa1:1"]
     + ["ptat.xb1:1"] * 11 + ["dummy"]),
    (["dummy"] + ["ptat.xb2:1"] * 11 + ["ptat.xa2:1", "ptat.xb2:1", "ptat.xa2:1"]
     + ["ptat.xb2:1"] * 11 + ["dummy"]),
    ["ptat.xc2", "ptat.xc1", "kick.xct"],
]

# ---------------------------------------------------------------------------
# Layers and drawing rules (um)
# ---------------------------------------------------------------------------
LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "NWell": (31, 0), "pSD": (14, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0),
    "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0),
    "Metal5": (67, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0),
    "Metal3.pin": (30, 2), "Metal3.text": (30, 25),
}
DEVICE_GAP    = 0.6      # between neighbouring devices
WELL_GAP      = 4.4      # between NWells of different nets, with the tap overhang
TAP_GAP       = 0.8      # device top to the row's tap strip
TAP_HEIGHT    = 1.0
TAP_OVERHANG  = 1.5      # tap strip beyond the devices, room for its via
ROW_MARGIN    = 0.6      # row outline to the nearest track
TRACK_PITCH   = 0.6
TRACK_WIDTH   = 0.3
STUB_WIDTH    = 0.28
TRUNK_PITCH   = 0.6
CUT           = 0.19
LANDING       = 0.145    # half a cut plus its 0.05 end enclosure
GATE_Y        = -0.65    # gate contact below the Activ edge
ISO_MARGIN    = 0.8      # device to the isolated well's inner edge
ISO_GAP       = 2.6      # between the buried layers of two isolated wells
CAP_GAP       = 3.0      # TopMetal1 spacing between capacitors

layout = pya.Layout()
layout.technology_name = "sg13g2"
layout.dbu = 0.001
top = layout.create_cell("sopra_ref")
layer = {name: layout.layer(*number) for name, number in LAYERS.items()}


def box(cell, name, x1, y1, x2, y2):
    cell.shapes(layer[name]).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def square(cell, name, x, y, size):
    box(cell, name, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def um(value):
    return f"{round(value, 3):g}u"


def place(cell, pcell, x, y):
    cell.insert(pya.DCellInstArray(pcell.cell_index(), pya.DTrans(x, y)))


def boxes(pcell, name):
    region = pya.Region(pcell.begin_shapes_rec(layer[name])).merged()
    return sorted((item.bbox().to_dtype(layout.dbu) for item in region.each()), key=lambda item: item.left)


def extent(pcell, name):
    return pya.Region(pcell.begin_shapes_rec(layer[name])).bbox().to_dtype(layout.dbu)


# ---------------------------------------------------------------------------
# Row items
# ---------------------------------------------------------------------------
# Each item draws into its row's cell from a left edge x, with every Activ
# bottom on y = 0, and returns its right edge and its pins. A pin (x, y, net,
# side) is a via landing: "up" on Metal2 towards the channel above, "down" on
# Metal4 towards the channel below.

def gate_contact(cell, x, y):
    square(cell, "Cont", x, y, 0.16)
    square(cell, "Metal1", x, y, 0.31)
    square(cell, "Via1", x, y, CUT)
    square(cell, "Metal2", x, y, 0.4)
    square(cell, "Via2", x, y, CUT)
    square(cell, "Metal3", x, y, 0.4)
    square(cell, "Via3", x, y, CUT)


def strip_via(cell, x, top):
    y = top - LANDING
    box(cell, "Metal1", x - 0.13, top - 0.36, x + 0.13, top)
    square(cell, "Via1", x, y, CUT)
    return y


def mos(cell, x, kind, finger_w, length, fingers, drain, gate, source, tied=False):
    # The PCell draws a finger under 0.3 um off the 10 nm grid without contacts.
    if finger_w < 0.3 and abs(finger_w * 100 - round(finger_w * 100)) > 1e-6:
        raise ValueError(f"{kind} finger of {finger_w} um has no contacts")
    pcell = layout.create_cell(kind, "SG13_dev", {"w": um(finger_w * fingers), "l": um(length),
                                                   "ng": str(fingers)})
    place(cell, pcell, x, 0)
    strips = [item.moved(x, 0) for item in boxes(pcell, "Metal1")]
    gates = [item.moved(x, 0) for item in boxes(pcell, "GatPoly")]
    pins = []

    # gate strap and contact
    strap_bottom, strap_top = GATE_Y - 0.15, GATE_Y + 0.15
    middle = gates[len(gates) // 2].center().x
    left = min(gates[0].left, middle - 0.15)
    right = max(gates[-1].right, middle + 0.15)
    for poly in gates:
        box(cell, "GatPoly", poly.left, strap_top, poly.right, poly.bottom + 0.05)
    box(cell, "GatPoly", left, strap_bottom, right, strap_top)

    if tied:
        # dummy finger: gate and both strips joined on Metal1 below the device
        square(cell, "Cont", middle, GATE_Y, 0.16)
        box(cell, "Metal1", strips[0].left, GATE_Y - LANDING, strips[-1].right, GATE_Y + LANDING)
        for strip in strips:
            box(cell, "Metal1", strip.left, GATE_Y, strip.right, strip.bottom + 0.1)
        y = strip_via(cell, strips[0].center().x, strips[0].top)
        pins.append((strips[0].center().x, y, source, "up"))
        return x + extent(pcell, "Activ").right, pins

    gate_contact(cell, middle, GATE_Y)
    pins.append((middle, GATE_Y, gate, "down"))

    # source and drain strips
    for index, strip in enumerate(strips):
        net = source if index % 2 == 0 else drain
        y = strip_via(cell, strip.center().x, strip.top)
        pins.append((strip.center().x, y, net, "up"))
    return x + extent(pcell, "Activ").right, pins


def tap_strip(cell, kind, x1, x2, y, net):
    name = "ntap1" if kind == "pmos" else "ptap1"
    pcell = layout.create_cell(name, "SG13_dev", {"w": um(x2 - x1), "l": um(TAP_HEIGHT)})
    place(cell, pcell, x1, y)
    square(cell, "Via1", x1 + 0.5, y + TAP_HEIGHT / 2, CUT)
    return [(x1 + 0.5, y + TAP_HEIGHT / 2, net, "up")]


def isolated_nmos(cell, x, name):
    kind, w, l, ng, drain, gate, source, body = DEVICES[name]
    tap_w = 1.0

    # well inside the ring: the device, its gate contact below and a body tap
    device = extent(layout.create_cell(kind, "SG13_dev", {"w": um(w), "l": um(l), "ng": str(ng)}), "Activ")
    inner_w = ISO_MARGIN + device.width() + ISO_MARGIN + tap_w + ISO_MARGIN
    inner_h = 3 * ISO_MARGIN + device.height()
    box_x, box_y = x + 1.05, -2 * ISO_MARGIN
    isolbox = layout.create_cell("isolbox", "SG13_dev", {"w": um(inner_h + 2.1), "l": um(inner_w + 2.1),
                                                         "cont_ring": "O"})
    place(cell, isolbox, box_x, box_y)
    right, pins = mos(cell, box_x + ISO_MARGIN, kind, w / ng, l, ng, drain, gate, source)
    tap = layout.create_cell("ptap1", "SG13_dev", {"w": um(tap_w), "l": um(tap_w)})
    place(cell, tap, right + ISO_MARGIN, 0)
    square(cell, "Via1", right + ISO_MARGIN + tap_w / 2, tap_w / 2, CUT)
    pins.append((right + ISO_MARGIN + tap_w / 2, tap_w / 2, body, "up"))

    # n-well ring to vdda, through its contact ring; the via lands on the
    # ring's left bar, the ring's Metal1 being one closed shape
    ring = max(boxes(isolbox, "Metal1"), key=lambda item: item.center().y)
    ring_x = box_x + ring.left + 0.14
    ring_y = box_y + ring.center().y
    square(cell, "Metal1", ring_x, ring_y, 0.31)
    square(cell, "Via1", ring_x, ring_y, CUT)
    pins.append((ring_x, ring_y, "vdda", "up"))
    return x + isolbox.dbbox().width() + ISO_GAP - DEVICE_GAP, pins


def npn(cell, x, name):
    collector, base, emitter = NPNS[name]
    pcell = layout.create_cell("npn13G2", "SG13_dev", {})
    frame = pcell.dbbox()
    origin_x, origin_y = x - frame.left, -frame.bottom
    place(cell, pcell, origin_x, origin_y)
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
    pins = [(via_x, collector_bar.center().y, collector, "up"),
            (plate.center().x, plate.top - LANDING, emitter, "up")]
    return x + frame.width(), pins


def capacitor(cell, x, name):
    w, l, top_net, bottom_net = CAPS[name]
    pcell = layout.create_cell("cmim", "SG13_dev", {"w": um(w), "l": um(l)})
    origin_x, origin_y = x + 0.6, 0.6
    place(cell, pcell, origin_x, origin_y)

    # bottom plate tab with its via
    box(cell, "Metal5", origin_x - 0.6, origin_y - 1.8, origin_x, origin_y - 0.6)
    bottom = (origin_x - 0.3, origin_y - 1.55)
    square(cell, "Via4", *bottom, CUT)

    # top plate tab down to a Metal5 island
    # TopMetal1 is at least 1.64 wide and holds TopVia1 by 0.42; Metal5 holds it by 0.1.
    tab_left, tab_bottom = origin_x + 2.0, origin_y - 4.1
    box(cell, "TopMetal1", tab_left, tab_bottom, tab_left + 1.64, origin_y + 1.0)
    middle = tab_left + 0.82
    square(cell, "TopVia1", middle, tab_bottom + 0.82, 0.42)
    box(cell, "Metal5", middle - 0.31, tab_bottom + 0.1, middle + 0.31, tab_bottom + 1.13)
    square(cell, "Via4", middle, tab_bottom + 0.3, CUT)
    pins = [(bottom[0], bottom[1], bottom_net, "down"), (middle, tab_bottom + 0.3, top_net, "down")]
    return x + pcell.dbbox().width(), pins


# ---------------------------------------------------------------------------
# Rows
# ---------------------------------------------------------------------------
def pieces(row):
    for item in row:
        name, _, count = item.partition(":")
        yield name, int(count) if count else None


def build_row(index, row):
    cell = layout.create_cell(f"sopra_ref_row{index}")
    pins, wells, x = [], [], 0.0
    kind = "pmos" if any(DEVICES.get(name, ("nmos",))[0] == "pmos" for name, _ in pieces(row)) else "nmos"
    pair = next(DEVICES[name] for name, _ in pieces(row) if name in DEVICES) if "dummy" in row else None
    for name, count in pieces(row):
        start, tie = x, "vss"
        if name == "gap":
            x += WELL_GAP
            wells.append(None)
            continue
        if name == "dummy":
            _, w, l, ng, _, _, _, tie = pair
            x, new = mos(cell, x, kind, w / ng, l, 1, tie, tie, tie, tied=True)
        elif name in CAPS:
            x, new = capacitor(cell, x, name)
        elif name in NPNS:
            x, new = npn(cell, x, name)
        else:
            device, w, l, ng, drain, gate, source, body = DEVICES[name]
            if device == "pmos":
                tie = body
            if device == "nmos" and body != "vss":
                x, new = isolated_nmos(cell, x, name)
            else:
                x, new = mos(cell, x, device, w / ng, l, count or ng, drain, gate, source)
        if name not in CAPS:
            if wells and wells[-1] and wells[-1][2] == tie:
                wells[-1][1] = x
            else:
                wells.append([start, x, tie])
        pins += new
        x += CAP_GAP if name in CAPS else DEVICE_GAP

    # tap strip above each well, or above the whole NMOS row
    top_y = cell.dbbox().top
    activ_top = pya.Region(cell.begin_shapes_rec(layer["Activ"])).bbox().top * layout.dbu
    for left, right, net in filter(None, wells):
        strip_left = left - TAP_OVERHANG
        pins += tap_strip(cell, kind, strip_left, right, top_y + TAP_GAP, net)
        if kind == "pmos":
            box(cell, "NWell", strip_left - 0.31, -0.31, right + 0.31, top_y + TAP_GAP + TAP_HEIGHT + 0.31)
            box(cell, "pSD", left - 0.18, -0.3, right + 0.18, activ_top + 0.3)
    return cell, pins


# ---------------------------------------------------------------------------
# Channels
# ---------------------------------------------------------------------------
# Channel k runs below row k: the "down" pins of row k and the "up" pins of
# row k - 1 end on its Metal3 tracks. Nets met in more than one channel are
# joined by Metal2 trunks beside the rows, on the side nearer their pins.
rows = [build_row(index, row) for index, row in enumerate(ROWS)]
channels = [[] for _ in range(len(rows) + 1)]
for index, (cell, pins) in enumerate(rows):
    for pin in pins:
        channels[index if pin[3] == "down" else index + 1].append((index, pin))
left_edge = min(cell.dbbox().left for cell, _ in rows[:-1])
right_edge = max(cell.dbbox().right for cell, _ in rows[:-1])
seen, places = {}, {}
for number, channel in enumerate(channels):
    for _, (x, _, net, _) in channel:
        seen.setdefault(net, set()).add(number)
        places.setdefault(net, []).append(x)
trunk_x, left_count, right_count = {}, 0, 0
for net in sorted(net for net, where in seen.items() if len(where) > 1):
    if sum(places[net]) / len(places[net]) < (left_edge + right_edge) / 2:
        trunk_x[net] = left_edge - 2.0 - left_count * TRUNK_PITCH
        left_count += 1
    else:
        trunk_x[net] = right_edge + 2.0 + right_count * TRUNK_PITCH
        right_count += 1


def assign_tracks(channel):
    spans = {}
    for _, (x, _, net, _) in channel:
        low, high = spans.get(net, (x, x))
        spans[net] = (min(low, x), max(high, x))
    for net, (low, high) in spans.items():
        if net in trunk_x:
            low, high = min(low, trunk_x[net]), max(high, trunk_x[net])
        spans[net] = (low, max(high, low + 1.0))
    levels, level_of = [], {}
    for net, (low, high) in sorted(spans.items(), key=lambda item: item[1][0]):
        for level, end in enumerate(levels):
            if end + 1.0 < low:
                levels[level] = high
                level_of[net] = level
                break
        else:
            levels.append(high)
            level_of[net] = len(levels) - 1
    return spans, level_of, len(levels)


y = 0.0
row_y, track_y, track_spans = [], [], []
for number, channel in enumerate(channels):
    spans, level_of, count = assign_tracks(channel)
    below = y + ROW_MARGIN
    track_y.append({net: below + level * TRACK_PITCH for net, level in level_of.items()})
    track_spans.append(spans)
    y = below + max(count - 1, 0) * TRACK_PITCH + ROW_MARGIN
    if number < len(rows):
        cell = rows[number][0]
        row_y.append(y + 0.5 - cell.dbbox().bottom)
        y = row_y[-1] + cell.dbbox().top + 0.5
        place(top, cell, 0, row_y[-1])

# stubs and tracks
for number, channel in enumerate(channels):
    for index, (x, pin_y, net, side) in channel:
        y_pin = row_y[index] + pin_y
        y_track = track_y[number][net]
        if side == "up":
            box(top, "Metal2", x - STUB_WIDTH / 2, y_pin - LANDING, x + STUB_WIDTH / 2, y_track + LANDING)
            square(top, "Via2", x, y_track, CUT)
        else:
            box(top, "Metal4", x - 0.15, y_track - LANDING, x + 0.15, y_pin + LANDING)
            square(top, "Via3", x, y_track, CUT)
    for net, (low, high) in track_spans[number].items():
        y_track = track_y[number][net]
        box(top, "Metal3", low - 0.15, y_track - TRACK_WIDTH / 2, high + 0.15, y_track + TRACK_WIDTH / 2)

# trunks
for net, x in trunk_x.items():
    levels = [track_y[number][net] for number in range(len(channels)) if net in track_y[number]]
    box(top, "Metal2", x - 0.15, min(levels) - LANDING, x + 0.15, max(levels) + LANDING)
    for y_track in levels:
        square(top, "Via2", x, y_track, CUT)

# port labels on the first track of each port
for net in PORTS:
    number = min(seen[net])
    low, high = track_spans[number][net]
    y_track = track_y[number][net]
    box(top, "Metal3.pin", low - 0.15, y_track - TRACK_WIDTH / 2, high + 0.15, y_track + TRACK_WIDTH / 2)
    top.shapes(layer["Metal3.text"]).insert(pya.DText(net, pya.DTrans((low + high) / 2, y_track)))

output = globals().get("out", "build/layout/sopra_ref.gds")
os.makedirs(os.path.dirname(output) or ".", exist_ok=True)
layout.write(output)
print(f"sopra_ref: {top.dbbox().width():.1f} x {top.dbbox().height():.1f} um, {output}")
