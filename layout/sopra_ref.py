# ---------------------------------------------------------------------------
# sopra_ref.py  -  floorplan of the sopra_ref reference core
# ---------------------------------------------------------------------------
import os
import sys

import pya

SCHEMATIC = "analog/sopra_ref.sp"
TOP = "sopra_ref"

# ---------------------------------------------------------------------------
# Schematic
# ---------------------------------------------------------------------------
# Every device's sizes and nets come from the schematic. Device names are
# block.instance (core.xmip, iref.xmp1); nets inside a block are block.net
# (kick.en_b), nets of the core and its ports keep their names.
MOS_MODELS = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos"}
UNITS = {"u": 1.0, "n": 1e-3}


def read_cells(path, cells):
    lines = []
    with open(path) as stream:
        for raw in stream:
            text = raw.split("$")[0].strip()
            if not text or text.startswith("*"):
                continue
            if text.startswith("+"):
                lines[-1] += " " + text[1:]
            else:
                lines.append(text)
    cell = None
    for line in lines:
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".include":
            read_cells(os.path.join(os.path.dirname(path), words[1]), cells)
        elif keyword == ".subckt":
            cell = cells[words[1]] = {"ports": words[2:], "elements": []}
        elif keyword == ".ends":
            cell = None
        elif cell is not None:
            cell["elements"].append(words)
        else:
            raise ValueError(f"{path}: line outside a subcircuit: {line}")
    return cells


def size(text):
    if text[-1] in UNITS:
        return float(text[:-1]) * UNITS[text[-1]]
    raise ValueError(f"size without a unit: {text}")


def flatten(cells, name, nets, block, found):
    # block: None at the top, "core" in the core, else the block's name
    for words in cells[name]["elements"]:
        params = dict(word.split("=", 1) for word in words if "=" in word)
        plain = [word for word in words if "=" not in word]
        instance, model, terminals = plain[0], plain[-1], plain[1:-1]
        local = [nets.get(net, net if block in (None, "core") else f"{block}.{net}") for net in terminals]
        if model in cells:
            inner = dict(zip(cells[model]["ports"], local))
            flatten(cells, model, inner, "core" if block is None else instance[1:], found)
            continue
        device = f"{block}.{instance}"
        if model in MOS_MODELS:
            found["mos"][device] = (MOS_MODELS[model], size(params["w"]), size(params["l"]),
                                    int(params.get("ng", "1")), *local)
        elif model == "cap_cmim":
            found["cap"][device] = (size(params["w"]), size(params["l"]), *local)
        elif model == "npn13G2":
            found["npn"][device] = tuple(local[:3])
        else:
            raise ValueError(f"{device}: no drawing for model {model}")


cells = read_cells(SCHEMATIC, {})
found = {"mos": {}, "cap": {}, "npn": {}}
flatten(cells, TOP, {port: port for port in cells[TOP]["ports"]}, None, found)
#   name: (type, total w, l, ng, drain, gate, source, body)
DEVICES = found["mos"]
#   name: (w, l, top plate, bottom plate)
CAPS = found["cap"]
#   name: (collector, base, emitter)
NPNS = found["npn"]
PORTS = cells[TOP]["ports"]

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


def framed(items, dummy):
    return [f"dummy/{dummy}"] + items + [f"dummy/{dummy}"]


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
    # 1: enable and kick NMOS
    ["core.xmin", "kick.xmin", "kick.xmtn", "kick.xmsn", "kick.xmsn2", "kick.xman", "kick.xmbn",
     "kick.xmfn", "kick.xmka", "kick.xmkb", "kick.xmkc"],
    # 2: pull-downs and sink switches, gates towards the enable rows
    ["iref.xmz1", "iref.xmz2", "ptat.xz1", "ptat.xz2", "iref.xmz3", "iref.xmz5", "iref.xmz4",
     "iref.xmz6", "iref.xms1", "iref.xms2"],
    # 3, 4: bias sinks, lower and upper halves cross-coupled; 1:8 pair, its cascode and MR
    (framed(["iref.xmo1b", "iref.xmn3b", "iref.xmo2b"], "iref.xmn3")
     + framed(["iref.xmn2"] * 4 + ["iref.xmn1"] + ["iref.xmn2"] * 4, "iref.xmn2")),
    (framed(["iref.xmo2", "iref.xmn3", "iref.xmo1"], "iref.xmn3")
     + ["iref.xmn2c:2", "iref.xmra", "iref.xmrb"]),
    # 5: generator mirror ABBA, cascodes, MB strings
    (framed(["iref.xmm1", "iref.xmm2", "iref.xmm2", "iref.xmm1"], "iref.xmm1")
     + framed(["iref.xmc1", "iref.xmc3", "iref.xmc2"], "iref.xmc3")
     + framed([f"iref.xmb{string}{unit}" for string in "1234" for unit in "1234"], "iref.xmb11")),
    # 6: VBE/3 divider in three isolated wells of one size at one pitch, npn;
    # the follower's four fingers fill its well, xmu and xml get a dummy each side
    ["isolbox/divider.xmfa:2+divider.xmfb:2",
     "isolbox/dummy/divider.xmu+divider.xmu+dummy/divider.xmu",
     "isolbox/dummy/divider.xml+divider.xml+dummy/divider.xml",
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

# ---------------------------------------------------------------------------
# Routes
# ---------------------------------------------------------------------------
# Channel k runs below row k on Metal3: the gates of row k end on it from
# above through Metal4, the sources and drains of row k - 1 from below
# through Metal2. Tracks are listed from the bottom up, one net a level or
# "a|b" side by side; "vss" beside vref and the PTAT gates is a shield. Nets met in
# more than one channel rise on Metal2 trunks: the analog nets on the left,
# the enable and kick nets and vdda on the right, each list from the core
# outwards. A port's track runs out to the cell's edge on its side.
TRACKS = {
    0:  ["en_b", "kick.fire_b", "kick.armed", "kick.timer", "kick.en_b", "en"],
    1:  ["vdda", "pgate", "divider.top", "en_b", "kick.fire", "kick.fire_b", "kick.armed",
         "kick.timer", "kick.en_b", "en", "vss"],
    2:  ["vss", "pgate", "kick.stack|kick.kick1", "kick.armed_stack|kick.kick2", "kick.en_b",
         "kick.timer", "kick.armed", "kick.fire_b", "kick.fire", "en_b", "en"],
    3:  ["vss", "iref.sink1", "iref.sink2", "iref.cgate", "iref.pmirror", "iref.bgate", "rgate",
         "ptat.mirror1", "ptat.mirror2", "iref.sgate", "iref.ngate"],
    4:  ["vss", "iref.sink1", "iref.sink2", "iref.omid1", "iref.omid2", "iref.smid", "iref.rdrain",
         "iref.ncasc", "iref.ngate", "iref.sgate", "rgate"],
    5:  ["vss", "iref.omid1", "iref.omid2", "iref.smid", "iref.casc1", "iref.casc2", "iref.sgate",
         "iref.ncasc", "iref.rdrain", "iref.rmid", "pgate", "iref.cgate", "iref.pmirror", "iref.bgate"],
    6:  ["vss", "iref.casc1", "iref.casc2", "ibias_ramp", "ibias_comp", "iref.sgate", "iref.cgate",
         "iref.pmirror", "rgate", "iref.bstring1a|iref.bstring2a|iref.bstring3a|iref.bstring4a",
         "iref.bstring1b|iref.bstring2b|iref.bstring3b|iref.bstring4b",
         "iref.bstring1c|iref.bstring2c|iref.bstring3c|iref.bstring4c", "iref.bgate", "divider.vbe",
         "divider.upper", "vss", "vdiv", "vss"],
    7:  ["vdda", "divider.fmid", "divider.top", "divider.upper", "divider.vbe", "vss", "vdiv", "vss",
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
LEFT = ["iref.sink1", "iref.sink2", "iref.omid1", "iref.omid2", "iref.smid", "iref.casc1", "iref.casc2",
        "iref.rdrain", "iref.ncasc", "iref.sgate", "iref.cgate", "iref.pmirror", "iref.ngate",
        "divider.upper", "divider.vbe", "divider.top", "iref.ptail", "ptat.tail1", "ptat.tail2",
        "ptat.mirror1", "ptat.mirror2", "pgate", "rgate", "iref.bgate", "vss", "vdiv", "vss", "step",
        "vss", "vref", "vss"]
RIGHT = ["kick.fire", "kick.fire_b", "kick.armed", "kick.timer", "kick.en_b", "en_b", "en", "vdda"]
EDGE_PORTS = {"vref": (13, "left"), "ibias_ramp": (6, "left"), "ibias_comp": (6, "left"),
              "vss": (7, "left"), "en": (0, "right"), "vdda": (1, "right")}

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
TRUNK_MARGIN  = 3.0      # outermost row or ring to the first trunk
EDGE_MARGIN   = 1.0      # outermost trunk to the cell edge
CUT           = 0.19
LANDING       = 0.145    # half a cut plus its 0.05 end enclosure
GATE_Y        = -0.65    # gate contact below the Activ edge
ISO_MARGIN    = 0.8      # device to the isolated well's inner edge
ISO_GAP       = 2.6      # between the buried layers of two isolated wells
CAP_GAP       = 3.0      # TopMetal1 spacing between capacitors
RING_WIDTH    = 1.0      # ptap ring of the enable rows
RING_GAP      = 1.5      # ring to the enable rows' wells

layout = pya.Layout()
layout.technology_name = "sg13g2"
layout.dbu = 0.001
top = layout.create_cell(TOP)
layer = {name: layout.layer(*number) for name, number in LAYERS.items()}


def box(cell, name, x1, y1, x2, y2):
    cell.shapes(layer[name]).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def square(cell, name, x, y, side):
    box(cell, name, x - side / 2, y - side / 2, x + side / 2, y + side / 2)


def um(value):
    return f"{round(value, 3):g}u"


def place(cell, pcell, x, y):
    cell.insert(pya.DCellInstArray(pcell.cell_index(), pya.DTrans(x, y)))


def boxes(pcell, name):
    region = pya.Region(pcell.begin_shapes_rec(layer[name])).merged()
    return sorted((item.bbox().to_dtype(layout.dbu) for item in region.each()), key=lambda item: item.left)


def extent(pcell, name):
    return pya.Region(pcell.begin_shapes_rec(layer[name])).bbox().to_dtype(layout.dbu)


def fail(message):
    print(f"sopra_ref.py: {message}", file=sys.stderr)
    sys.exit(1)


# ---------------------------------------------------------------------------
# Devices
# ---------------------------------------------------------------------------
# Each item draws into its row's cell from a left edge x, with every Activ
# bottom on y = 0, and returns its right edge and its pins. A pin (x, y, net,
# side) is a via landing: "up" on Metal2 towards the channel above, "down" on
# Metal4 towards the channel below.
drawn_fingers = {}       # device: fingers drawn
finger_gates = []        # (row, device, x, y) of each drawn gate


def mos_cell(kind, finger_w, length, fingers):
    # The PCell draws a finger under 0.3 um off the 10 nm grid without contacts.
    if finger_w < 0.3 and abs(finger_w * 100 - round(finger_w * 100)) > 1e-6:
        fail(f"{kind} finger of {finger_w} um has no contacts")
    return layout.create_cell(kind, "SG13_dev", {"w": um(finger_w * fingers), "l": um(length),
                                                  "ng": str(fingers)})


def check_drawn(name, pcell, finger_w, length, fingers):
    channel = (pya.Region(pcell.begin_shapes_rec(layer["Activ"]))
               & pya.Region(pcell.begin_shapes_rec(layer["GatPoly"]))).merged()
    gates = [item.bbox().to_dtype(layout.dbu) for item in channel.each()]
    sizes = {(round(gate.height(), 3), round(gate.width(), 3)) for gate in gates}
    if len(sizes) != 1:
        fail(f"{name}: fingers of unequal size {sorted(sizes)}")
    drawn = (*sizes.pop(), len(gates))
    wanted = (round(finger_w, 3), round(length, 3), fingers)
    if drawn != wanted:
        fail(f"{name}: drawn finger w, l, count {drawn}, schematic {wanted}")


def gate_contact(cell, x, y):
    square(cell, "Cont", x, y, 0.16)
    square(cell, "Metal1", x, y, 0.31)
    square(cell, "Via1", x, y, CUT)
    square(cell, "Metal2", x, y, 0.4)
    square(cell, "Via2", x, y, CUT)
    square(cell, "Metal3", x, y, 0.4)
    square(cell, "Via3", x, y, CUT)


def strip_via(cell, x, top_y):
    y = top_y - LANDING
    box(cell, "Metal1", x - 0.13, top_y - 0.36, x + 0.13, top_y)
    square(cell, "Via1", x, y, CUT)
    return y


def mos(cell, row, x, name, fingers, tie=None):
    kind, w, length, ng, drain, gate, source, body = DEVICES[name]
    pcell = mos_cell(kind, w / ng, length, fingers)
    check_drawn(name, pcell, w / ng, length, fingers)
    place(cell, pcell, x, 0)
    strips = [item.moved(x, 0) for item in boxes(pcell, "Metal1")]
    gates = [item.moved(x, 0) for item in boxes(pcell, "GatPoly")]
    pins = []

    # gate strap
    strap_bottom, strap_top = GATE_Y - 0.15, GATE_Y + 0.15
    middle = gates[len(gates) // 2].center().x
    left = min(gates[0].left, middle - 0.15)
    right = max(gates[-1].right, middle + 0.15)
    for poly in gates:
        box(cell, "GatPoly", poly.left, strap_top, poly.right, poly.bottom + 0.05)
    box(cell, "GatPoly", left, strap_bottom, right, strap_top)

    if tie:
        # dummy: gate and both strips joined on Metal1 below the finger
        square(cell, "Cont", middle, GATE_Y, 0.16)
        box(cell, "Metal1", strips[0].left, GATE_Y - LANDING, strips[-1].right, GATE_Y + LANDING)
        for strip in strips:
            box(cell, "Metal1", strip.left, GATE_Y, strip.right, strip.bottom + 0.1)
        y = strip_via(cell, strips[0].center().x, strips[0].top)
        pins.append((strips[0].center().x, y, tie, "up"))
        return x + extent(pcell, "Activ").right, pins

    drawn_fingers[name] = drawn_fingers.get(name, 0) + fingers
    for poly in gates:
        finger_gates.append((row, name, poly.center().x, poly.center().y))
    gate_contact(cell, middle, GATE_Y)
    pins.append((middle, GATE_Y, gate, "down"))
    for index, strip in enumerate(strips):
        net = source if index % 2 == 0 else drain
        y = strip_via(cell, strip.center().x, strip.top)
        pins.append((strip.center().x, y, net, "up"))
    return x + extent(pcell, "Activ").right, pins


def item_width(item):
    name, _, count = item.removeprefix("dummy/").partition(":")
    kind, w, length, ng = DEVICES[name][:4]
    return extent(mos_cell(kind, w / ng, length, int(count or 1)), "Activ").width()


def draw_item(cell, row, x, item, body=None):
    if item.startswith("dummy/"):
        name = item.removeprefix("dummy/")
        return mos(cell, row, x, name, 1, tie=body or DEVICES[name][7])
    name, _, count = item.partition(":")
    return mos(cell, row, x, name, int(count or 1))


def content_width(items):
    return sum(item_width(item) for item in items) + DEVICE_GAP * (len(items) - 1)


def item_device(item):
    return item.removeprefix("isolbox/").removeprefix("dummy/").partition(":")[0].partition("+")[0]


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
    drawn_fingers[name] = 1
    pins = [(via_x, collector_bar.center().y, collector, "up"),
            (plate.center().x, plate.top - LANDING, emitter, "up")]
    return x + frame.width(), pins


def capacitor(cell, x, name):
    w, length, top_net, bottom_net = CAPS[name]
    pcell = layout.create_cell("cmim", "SG13_dev", {"w": um(w), "l": um(length)})
    origin_x, origin_y = x + 0.6, 0.6
    place(cell, pcell, origin_x, origin_y)
    drawn_fingers[name] = 1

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
def tap_strip(cell, kind, x1, x2, y, net):
    name = "ntap1" if kind == "pmos" else "ptap1"
    pcell = layout.create_cell(name, "SG13_dev", {"w": um(x2 - x1), "l": um(TAP_HEIGHT)})
    place(cell, pcell, x1, y)
    square(cell, "Via1", x1 + 0.5, y + TAP_HEIGHT / 2, CUT)
    return [(x1 + 0.5, y + TAP_HEIGHT / 2, net, "up")]


def build_row(index, row):
    cell = layout.create_cell(f"{TOP}_row{index}")
    pins, wells, x = [], [], 0.0
    kinds = {DEVICES[item_device(item)][0] for item in row if item_device(item) in DEVICES}
    kind = "pmos" if "pmos" in kinds else "nmos"
    if len(kinds) > 1:
        fail(f"row {index} mixes NMOS and PMOS")
    boxed = [item.removeprefix("isolbox/").split("+") for item in row if item.startswith("isolbox/")]
    inner_width = max((content_width(items) for items in boxed), default=0)
    for item in row:
        start = x
        name = item_device(item)
        if item == "gap":
            x += WELL_GAP
            wells.append(None)
            continue
        if item.startswith("isolbox/"):
            x, new = isolbox(cell, index, x, item.removeprefix("isolbox/").split("+"), inner_width)
        elif name in CAPS:
            x, new = capacitor(cell, x, name)
        elif name in NPNS:
            x, new = npn(cell, x, name)
        elif DEVICES[name][0] == "nmos" and DEVICES[name][7] != "vss":
            fail(f"{name}: an NMOS off vss is drawn inside an isolbox item")
        else:
            x, new = draw_item(cell, index, x, item)
        if name in DEVICES and not item.startswith("isolbox/"):
            tie = DEVICES[name][7] if kind == "pmos" else "vss"
            if wells and wells[-1] and wells[-1][2] == tie:
                wells[-1][1] = x
            else:
                wells.append([start, x, tie])
        pins += new
        x += CAP_GAP if name in CAPS else DEVICE_GAP
    return cell, kind, pins, wells


def add_taps(cell, kind, wells, span=None):
    # tap strip above each well, or above the whole NMOS row
    pins = []
    top_y = cell.dbbox().top
    activ_top = pya.Region(cell.begin_shapes_rec(layer["Activ"])).bbox().top * layout.dbu
    for left, right, net in filter(None, wells):
        strip_left, strip_right = left - TAP_OVERHANG, right
        if span:
            strip_left, strip_right = span
        pins += tap_strip(cell, kind, strip_left, strip_right, top_y + TAP_GAP, net)
        if kind == "pmos":
            box(cell, "NWell", strip_left - 0.31, -0.31, strip_right + 0.31, top_y + TAP_GAP + TAP_HEIGHT + 0.31)
            box(cell, "pSD", left - 0.18, -0.3, right + 0.18, activ_top + 0.3)
    return pins


built = [build_row(index, row) for index, row in enumerate(ROWS)]

# every device drawn, each with the schematic's finger count
for name, (kind, w, length, ng, *_) in DEVICES.items():
    if drawn_fingers.get(name, 0) != ng:
        fail(f"{name}: {drawn_fingers.get(name, 0)} fingers drawn, schematic has {ng}")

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
for name in list(CAPS) + list(NPNS):
    if name not in drawn_fingers:
        fail(f"{name}: not drawn")

# ---------------------------------------------------------------------------
# Channels
# ---------------------------------------------------------------------------
channels = [[] for _ in range(len(rows) + 1)]
for index, (cell, pins) in enumerate(rows):
    for pin in pins:
        channels[index if pin[3] == "down" else index + 1].append((index, pin))

left_edge = min(min(cell.dbbox().left for cell, _ in rows), ring_left)
right_edge = max(max(cell.dbbox().right for cell, _ in rows), ring_right + RING_WIDTH,
                 max(cell.dbbox().right for cell in beside.values()))
trunk_x = {}
for number, net in enumerate(LEFT):
    trunk_x.setdefault(net, []).append(left_edge - TRUNK_MARGIN - number * TRUNK_PITCH)
for number, net in enumerate(RIGHT):
    trunk_x.setdefault(net, []).append(right_edge + TRUNK_MARGIN + number * TRUNK_PITCH)
cell_left = left_edge - TRUNK_MARGIN - max(len(LEFT) - 1, 0) * TRUNK_PITCH - EDGE_MARGIN
cell_right = right_edge + TRUNK_MARGIN + max(len(RIGHT) - 1, 0) * TRUNK_PITCH + EDGE_MARGIN

def level_nets(entry):
    return [net for net in entry.split("|") if net]


# table against pins
pin_nets = [{pin[2] for _, pin in channel} for channel in channels]
for number, nets in enumerate(pin_nets):
    listed = [net for entry in TRACKS[number] for net in level_nets(entry)]
    missing = sorted(nets - set(listed))
    stale = sorted(set(listed) - nets - {"vss"})
    doubled = sorted({net for net in listed if listed.count(net) > 1 and net != "vss"})
    if missing or stale or doubled:
        fail(f"channel {number}: no track for {missing}, no pin for {stale}, twice {doubled}")
met = {}
for number, nets in enumerate(pin_nets):
    for net in nets:
        met.setdefault(net, []).append(number)
for net, where in met.items():
    if len(where) > 1 and net not in trunk_x:
        fail(f"{net} runs in channels {where} with no trunk")


def pin_span(number, net):
    xs = [pin[0] for _, pin in channels[number] if pin[2] == net]
    if net in trunk_x:
        xs += trunk_x[net]
    if EDGE_PORTS.get(net, (None,))[0] == number:
        xs.append(cell_left if EDGE_PORTS[net][1] == "left" else cell_right)
    return min(xs), max(max(xs), min(xs) + 1.0)


def channel_spans(number):
    # (level, net, low, high); a vss shield covers its neighbours and runs
    # out to the outermost vss trunk
    spans = []
    for level, entry in enumerate(TRACKS[number]):
        for net in level_nets(entry):
            if net != "vss":
                spans.append((level, net, *pin_span(number, net)))
    for level, entry in enumerate(TRACKS[number]):
        if entry == "vss":
            xs = [pin[0] for _, pin in channels[number] if pin[2] == "vss"] + [min(trunk_x["vss"])]
            xs += [x for other, net, low, high in spans if abs(other - level) == 1 for x in (low, high)]
            if EDGE_PORTS.get("vss", (None,))[0] == number and TRACKS[number].index("vss") == level:
                xs.append(cell_left)
            spans.append((level, "vss", min(xs), max(xs)))
    for level in range(len(TRACKS[number])):
        shared = sorted((low, high) for other, _, low, high in spans if other == level)
        for (_, high), (low, _) in zip(shared, shared[1:]):
            if low - high < 1.0:
                fail(f"channel {number}: nets of level {level} overlap")
    return spans


# rows and channels from the bottom up
y = 0.0
row_y, track_y, track_spans = [], [], []
for number, channel in enumerate(channels):
    levels = TRACKS[number]
    below = y + ROW_MARGIN
    track_y.append([below + level * TRACK_PITCH for level in range(len(levels))])
    track_spans.append(channel_spans(number))
    y = below + max(len(levels) - 1, 0) * TRACK_PITCH + ROW_MARGIN
    if number < len(rows):
        cell = rows[number][0]
        row_y.append(y + 0.5 - cell.dbbox().bottom)
        y = row_y[-1] + cell.dbbox().top + 0.5
        place(top, cell, 0, row_y[-1])
        if number in beside:
            place(top, beside[number], 0, row_y[-1])

# capacitors clear of every row
for index, cell in beside.items():
    outline = cell.dbbox().moved(0, row_y[index])
    for other, (row_cell, _) in enumerate(rows):
        if other != index and outline.overlaps(row_cell.dbbox().moved(0, row_y[other])):
            fail(f"capacitors beside row {index} overlap row {other}")


def level_of(number, net):
    return next(level for level, entry in enumerate(TRACKS[number]) if net in level_nets(entry))


# stubs and tracks
for number, channel in enumerate(channels):
    for index, (x, pin_y, net, side) in channel:
        y_pin = row_y[index] + pin_y
        y_track = track_y[number][level_of(number, net)]
        if side == "up":
            box(top, "Metal2", x - STUB_WIDTH / 2, y_pin - LANDING, x + STUB_WIDTH / 2, y_track + LANDING)
            square(top, "Via2", x, y_track, CUT)
        else:
            box(top, "Metal4", x - 0.15, y_track - LANDING, x + 0.15, y_pin + LANDING)
            square(top, "Via3", x, y_track, CUT)
    for level, net, low, high in track_spans[number]:
        y_track = track_y[number][level]
        box(top, "Metal3", low - 0.15, y_track - TRACK_WIDTH / 2, high + 0.15, y_track + TRACK_WIDTH / 2)

# trunks
for net, places in trunk_x.items():
    for x in places:
        levels = [track_y[number][level] for number in range(len(channels))
                  for level, name, low, high in track_spans[number] if name == net and low <= x <= high]
        if not levels:
            fail(f"trunk of {net} at {x:.2f} meets no track")
        box(top, "Metal2", x - 0.15, min(levels) - LANDING, x + 0.15, max(levels) + LANDING)
        for y_track in levels:
            square(top, "Via2", x, y_track, CUT)

# ptap ring of the enable rows: bottom and sides, joined on Metal1 to the strip
strip_y = row_y[DIGITAL_ROWS[-1]] + rows[DIGITAL_ROWS[-1]][0].dbbox().top - TAP_HEIGHT
ring_bottom = -RING_WIDTH - 0.5
for x1, y1, x2, y2 in ((ring_left, ring_bottom, ring_right + RING_WIDTH, ring_bottom + RING_WIDTH),
                       (ring_left, ring_bottom + RING_WIDTH + 0.5, ring_left + RING_WIDTH, strip_y - 0.5),
                       (ring_right, ring_bottom + RING_WIDTH + 0.5, ring_right + RING_WIDTH, strip_y - 0.5)):
    place(top, layout.create_cell("ptap1", "SG13_dev", {"w": um(x2 - x1), "l": um(y2 - y1)}), x1, y1)
for x1, x2 in ((ring_left, ring_left + RING_WIDTH), (ring_right, ring_right + RING_WIDTH)):
    box(top, "Metal1", x1 + 0.2, ring_bottom + 0.2, x2 - 0.2, strip_y + 0.2)

# ports: at the cell's edge, or on the first track
for net in PORTS:
    number = EDGE_PORTS.get(net, (min(met[net]),))[0]
    level = level_of(number, net)
    low, high = next((low, high) for other, name, low, high in track_spans[number]
                     if other == level and name == net)
    y_track = track_y[number][level]
    if net in EDGE_PORTS:
        low, high = (low, low + 1.0) if EDGE_PORTS[net][1] == "left" else (high - 1.0, high)
    box(top, "Metal3.pin", low - 0.15, y_track - TRACK_WIDTH / 2, high + 0.15, y_track + TRACK_WIDTH / 2)
    top.shapes(layer["Metal3.text"]).insert(pya.DText(net, pya.DTrans((low + high) / 2, y_track)))

# ---------------------------------------------------------------------------
# Matching report
# ---------------------------------------------------------------------------
# Offsets of each member's gate centroid from its group's, from the drawn gates.
gate_places = {}
for row, name, x, y_gate in finger_gates:
    gate_places.setdefault(name, []).append((x, row_y[row] + y_gate))
worst = 0.0
for group, members in GROUPS:
    centroids = []
    for member in members:
        points = [point for name in member for point in gate_places[name]]
        centroids.append((sum(p[0] for p in points) / len(points), sum(p[1] for p in points) / len(points)))
    centre_x = sum(c[0] for c in centroids) / len(centroids)
    centre_y = sum(c[1] for c in centroids) / len(centroids)
    for member, (x, y_centre) in zip(members, centroids):
        dx, dy = x - centre_x, y_centre - centre_y
        worst = max(worst, abs(dx), abs(dy))
        print(f"centroid {group:17s} {'+'.join(member):24s} dx {dx:+.3f} dy {dy:+.3f} um")
if worst >= CENTROID_LIMIT:
    fail(f"centroid offset {worst:.3f} um, limit {CENTROID_LIMIT} um")

output = globals().get("out", "build/layout/sopra_ref.gds")
os.makedirs(os.path.dirname(output) or ".", exist_ok=True)
layout.write(output)
print(f"sopra_ref: {top.dbbox().width():.1f} x {top.dbbox().height():.1f} um, {output}")
