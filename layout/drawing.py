# ---------------------------------------------------------------------------
# drawing.py  -  drawing helpers shared by the cells' floorplan scripts
# ---------------------------------------------------------------------------
# Each floorplan script (layout/sopra_ref.py, sopra_comp.py, sopra_ramp.py)
# keeps its own rows, tracks, trunks and matched groups; this file reads the
# schematic, draws single devices and taps from the kit's PCells, and draws
# the rows, channels and trunks that a script's tables name.
import os
import sys

import pya

# ---------------------------------------------------------------------------
# Schematic
# ---------------------------------------------------------------------------
# Device names are block.instance (core.xmip, iref.xmp1), or the instance
# alone at the top; nets inside a block are block.net (kick.en_b), nets of
# the top, the core and their ports keep their names.
MOS_MODELS = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos"}
UNITS = {"u": 1.0, "n": 1e-3}
WIRE_LOAD = "cparasitic"

#   name: (type, total w, l, ng, drain, gate, source, body)
DEVICES = {}
#   name: (w, l, top plate, bottom plate)
CAPS = {}
#   name: (collector, base, emitter)
NPNS = {}
PORTS = []
NAME = ["drawing"]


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
        device = instance.lower() if block is None else f"{block}.{instance}"
        if model in MOS_MODELS:
            found["mos"][device] = (MOS_MODELS[model], size(params["w"]), size(params["l"]),
                                    int(params.get("ng", "1")), *local)
        elif model == "cap_cmim":
            found["cap"][device] = (size(params["w"]), size(params["l"]), *local)
        elif model == "npn13G2":
            found["npn"][device] = tuple(local[:3])
        elif model == WIRE_LOAD:
            # a drawn cell carries its wires in the extraction, not as loads
            raise ValueError(f"{device}: wire load in the schematic of a drawn cell")
        else:
            raise ValueError(f"{device}: no drawing for model {model}")


def load(schematic, top_name):
    # reads the schematic into DEVICES, CAPS, NPNS and PORTS; the top cell
    NAME[0] = top_name
    cells = read_cells(schematic, {})
    found = {"mos": DEVICES, "cap": CAPS, "npn": NPNS}
    flatten(cells, top_name, {port: port for port in cells[top_name]["ports"]}, None, found)
    PORTS.extend(cells[top_name]["ports"])
    return layout.create_cell(top_name)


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
CAP_GAP       = 3.0      # TopMetal1 spacing between capacitors

layout = pya.Layout()
layout.technology_name = "sg13g2"
layout.dbu = 0.001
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
    print(f"{NAME[0]}.py: {message}", file=sys.stderr)
    sys.exit(1)


# ---------------------------------------------------------------------------
# Devices
# ---------------------------------------------------------------------------
# Each item draws into its row's cell from a left edge x, with every Activ
# bottom on y = 0, and returns its right edge and its pins. A pin (x, y, net,
# side) is a via landing: "up" on Metal2 towards the channel above, "down" on
# Metal4 towards the channel below. A flipped item ("flipped/name", drawn
# mirrored top to bottom) has the sides "flipped down", Metal2 towards the
# channel below, and "flipped up", Metal4 towards the channel above.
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


def item_device(item):
    return (item.removeprefix("isolbox/").removeprefix("flipped/").removeprefix("dummy/")
            .partition(":")[0].partition("+")[0])


def item_width(item):
    name, _, count = item.removeprefix("dummy/").partition(":")
    kind, w, length, ng = DEVICES[name][:4]
    return extent(mos_cell(kind, w / ng, length, int(count or 1)), "Activ").width()


def flipped(cell, row, x, item):
    # the item in a cell of its own, mirrored about its Activ's middle
    inner = layout.create_cell(f"{NAME[0]}_flipped")
    first = len(finger_gates)
    right, pins = draw_item(inner, row, 0.0, item)
    height = extent(inner, "Activ").top
    cell.insert(pya.DCellInstArray(inner.cell_index(), pya.DTrans(pya.DTrans.M0, x, height)))
    for index in range(first, len(finger_gates)):
        gate_row, name, gate_x, gate_y = finger_gates[index]
        finger_gates[index] = (gate_row, name, x + gate_x, height - gate_y)
    sides = {"up": "flipped down", "down": "flipped up"}
    return x + right, [(x + pin_x, height - pin_y, net, sides[side]) for pin_x, pin_y, net, side in pins]


def draw_item(cell, row, x, item, body=None):
    if item.startswith("flipped/"):
        return flipped(cell, row, x, item.removeprefix("flipped/"))
    if item.startswith("dummy/"):
        name = item.removeprefix("dummy/")
        return mos(cell, row, x, name, 1, tie=body or DEVICES[name][7])
    name, _, count = item.partition(":")
    return mos(cell, row, x, name, int(count or 1))


def content_width(items):
    return sum(item_width(item) for item in items) + DEVICE_GAP * (len(items) - 1)


def framed(items, dummy):
    return [f"dummy/{dummy}"] + items + [f"dummy/{dummy}"]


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


def build_row(index, row, special=None):
    # special(cell, index, x, item, row) draws an item of the script's own
    # (an isolated well, an npn) and returns (x, pins), or None
    cell = layout.create_cell(f"{NAME[0]}_row{index}")
    pins, wells, x = [], [], 0.0
    kinds = {DEVICES[item_device(item)][0] for item in row if item_device(item) in DEVICES}
    kind = "pmos" if "pmos" in kinds else "nmos"
    if len(kinds) > 1:
        fail(f"row {index} mixes NMOS and PMOS")
    for item in row:
        start = x
        name = item_device(item)
        if item == "gap":
            x += WELL_GAP
            wells.append(None)
            continue
        drawn = special(cell, index, x, item, row) if special else None
        if drawn:
            x, new = drawn
        elif name in CAPS:
            x, new = capacitor(cell, x, name)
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


def shift_row(rows, index, shift):
    # a built row moved sideways, with its pins and its drawn gates
    cell, pins = rows[index]
    cell.transform(pya.DTrans(shift, 0))
    rows[index] = (cell, [(x + shift, y, net, side) for x, y, net, side in pins])
    for number, (row, name, x, y) in enumerate(finger_gates):
        if row == index:
            finger_gates[number] = (row, name, x + shift, y)


def check_fingers():
    # every device drawn, each with the schematic's finger count
    for name, (kind, w, length, ng, *_) in DEVICES.items():
        if drawn_fingers.get(name, 0) != ng:
            fail(f"{name}: {drawn_fingers.get(name, 0)} fingers drawn, schematic has {ng}")
    for name in list(CAPS) + list(NPNS):
        if name not in drawn_fingers:
            fail(f"{name}: not drawn")


# ---------------------------------------------------------------------------
# Channels and trunks
# ---------------------------------------------------------------------------
# Channel k runs below row k on Metal3: the gates of row k end on it from
# above through Metal4, the sources and drains of row k - 1 from below
# through Metal2. A script's TRACKS lists each channel's tracks from the
# bottom up, one net a level or "a|b" side by side; "vss" is a shield beside
# its neighbours. Nets met in more than one channel rise on Metal2 trunks,
# the script's LEFT and RIGHT lists, each from the core outwards, or on
# trunks at a given x inside the cell (inner, {net: [x]}). A port's track
# runs out to the cell's edge on its side (EDGE_PORTS).
def level_nets(entry):
    return [net for net in entry.split("|") if net]


class Channels:
    def __init__(self, top, rows, tracks, left, right, edge_ports, left_edge=None, right_edge=None,
                 beside=None, inner=None):
        # rows: [(row cell, pins)]; beside: {row: cell} of capacitors beside a row
        self.top, self.rows, self.tracks, self.edge_ports = top, rows, tracks, edge_ports
        self.beside = beside or {}
        self.channels = [[] for _ in range(len(rows) + 1)]
        for index, (cell, pins) in enumerate(rows):
            for pin in pins:
                self.channels[index if pin[3] in ("down", "flipped down") else index + 1].append((index, pin))
        edges = [cell.dbbox() for cell, _ in rows] + [cell.dbbox() for cell in self.beside.values()]
        low = min([item.left for item in edges] + ([left_edge] if left_edge is not None else []))
        high = max([item.right for item in edges] + ([right_edge] if right_edge is not None else []))
        self.trunk_x = {}
        for number, net in enumerate(left):
            self.trunk_x.setdefault(net, []).append(low - TRUNK_MARGIN - number * TRUNK_PITCH)
        for number, net in enumerate(right):
            self.trunk_x.setdefault(net, []).append(high + TRUNK_MARGIN + number * TRUNK_PITCH)
        self.cell_left = low - TRUNK_MARGIN - max(len(left) - 1, 0) * TRUNK_PITCH - EDGE_MARGIN
        self.cell_right = high + TRUNK_MARGIN + max(len(right) - 1, 0) * TRUNK_PITCH + EDGE_MARGIN
        for net, places in (inner or {}).items():
            self.trunk_x.setdefault(net, []).extend(places)
        self.check_tables()

    def check_tables(self):
        pin_nets = [{pin[2] for _, pin in channel} for channel in self.channels]
        for number, nets in enumerate(pin_nets):
            listed = [net for entry in self.tracks[number] for net in level_nets(entry)]
            missing = sorted(nets - set(listed))
            stale = sorted(set(listed) - nets - {"vss"})
            doubled = sorted({net for net in listed if listed.count(net) > 1 and net != "vss"})
            if missing or stale or doubled:
                fail(f"channel {number}: no track for {missing}, no pin for {stale}, twice {doubled}")
        self.met = {}
        for number, nets in enumerate(pin_nets):
            for net in nets:
                self.met.setdefault(net, []).append(number)
        for net, where in self.met.items():
            if len(where) > 1 and net not in self.trunk_x:
                fail(f"{net} runs in channels {where} with no trunk")

    def pin_span(self, number, net):
        xs = [pin[0] for _, pin in self.channels[number] if pin[2] == net]
        if net in self.trunk_x:
            xs += self.trunk_x[net]
        if self.edge_ports.get(net, (None,))[0] == number:
            xs.append(self.cell_left if self.edge_ports[net][1] == "left" else self.cell_right)
        return min(xs), max(max(xs), min(xs) + 1.0)

    def channel_spans(self, number):
        # (level, net, low, high); a vss shield covers its neighbours and runs
        # out to the outermost vss trunk
        spans = []
        levels = self.tracks[number]
        for level, entry in enumerate(levels):
            for net in level_nets(entry):
                if net != "vss":
                    spans.append((level, net, *self.pin_span(number, net)))
        for level, entry in enumerate(levels):
            if entry == "vss":
                xs = [pin[0] for _, pin in self.channels[number] if pin[2] == "vss"]
                xs += [min(self.trunk_x["vss"])] if "vss" in self.trunk_x else []
                xs += [x for other, net, low, high in spans if abs(other - level) == 1 for x in (low, high)]
                if self.edge_ports.get("vss", (None,))[0] == number and levels.index("vss") == level:
                    xs.append(self.cell_left if self.edge_ports["vss"][1] == "left" else self.cell_right)
                spans.append((level, "vss", min(xs), max(xs)))
        for level in range(len(levels)):
            shared = sorted((low, high) for other, _, low, high in spans if other == level)
            for (_, high), (low, _) in zip(shared, shared[1:]):
                if low - high < 1.0:
                    fail(f"channel {number}: nets of level {level} overlap")
        return spans

    def place_rows(self, bottom=0.0):
        # rows and channels from the bottom up
        y = bottom
        self.row_y, self.track_y, self.track_spans = [], [], []
        for number in range(len(self.channels)):
            levels = self.tracks[number]
            below = y + ROW_MARGIN
            self.track_y.append([below + level * TRACK_PITCH for level in range(len(levels))])
            self.track_spans.append(self.channel_spans(number))
            y = below + max(len(levels) - 1, 0) * TRACK_PITCH + ROW_MARGIN
            if number < len(self.rows):
                cell = self.rows[number][0]
                self.row_y.append(y + 0.5 - cell.dbbox().bottom)
                y = self.row_y[-1] + cell.dbbox().top + 0.5
                place(self.top, cell, 0, self.row_y[-1])
                if number in self.beside:
                    place(self.top, self.beside[number], 0, self.row_y[-1])
        # capacitors clear of every row
        for index, cell in self.beside.items():
            outline = cell.dbbox().moved(0, self.row_y[index])
            for other, (row_cell, _) in enumerate(self.rows):
                if other != index and outline.overlaps(row_cell.dbbox().moved(0, self.row_y[other])):
                    fail(f"capacitors beside row {index} overlap row {other}")

    def draw(self, ports):
        # rows in place, then tracks, trunks and the ports' labels
        self.place_rows()
        self.draw_tracks()
        self.draw_trunks()
        self.draw_ports(ports)

    def level_of(self, number, net):
        return next(level for level, entry in enumerate(self.tracks[number]) if net in level_nets(entry))

    def draw_tracks(self):
        # stubs and tracks
        top = self.top
        for number, channel in enumerate(self.channels):
            for index, (x, pin_y, net, side) in channel:
                y_pin = self.row_y[index] + pin_y
                y_track = self.track_y[number][self.level_of(number, net)]
                if side == "up":
                    box(top, "Metal2", x - STUB_WIDTH / 2, y_pin - LANDING, x + STUB_WIDTH / 2, y_track + LANDING)
                    square(top, "Via2", x, y_track, CUT)
                elif side == "flipped down":
                    box(top, "Metal2", x - STUB_WIDTH / 2, y_track - LANDING, x + STUB_WIDTH / 2, y_pin + LANDING)
                    square(top, "Via2", x, y_track, CUT)
                elif side == "flipped up":
                    box(top, "Metal4", x - 0.15, y_pin - LANDING, x + 0.15, y_track + LANDING)
                    square(top, "Via3", x, y_track, CUT)
                else:
                    box(top, "Metal4", x - 0.15, y_track - LANDING, x + 0.15, y_pin + LANDING)
                    square(top, "Via3", x, y_track, CUT)
            for level, net, low, high in self.track_spans[number]:
                y_track = self.track_y[number][level]
                box(top, "Metal3", low - 0.15, y_track - TRACK_WIDTH / 2, high + 0.15, y_track + TRACK_WIDTH / 2)

    def draw_trunks(self):
        for net, places in self.trunk_x.items():
            for x in places:
                levels = [self.track_y[number][level] for number in range(len(self.channels))
                          for level, name, low, high in self.track_spans[number]
                          if name == net and low <= x <= high]
                if not levels:
                    fail(f"trunk of {net} at {x:.2f} meets no track")
                box(self.top, "Metal2", x - 0.15, min(levels) - LANDING, x + 0.15, max(levels) + LANDING)
                for y_track in levels:
                    square(self.top, "Via2", x, y_track, CUT)

    def draw_ports(self, ports):
        # ports: at the cell's edge, or on the first track
        for net in ports:
            number = self.edge_ports.get(net, (min(self.met[net]),))[0]
            level = self.level_of(number, net)
            low, high = next((low, high) for other, name, low, high in self.track_spans[number]
                             if other == level and name == net)
            y_track = self.track_y[number][level]
            if net in self.edge_ports:
                low, high = (low, low + 1.0) if self.edge_ports[net][1] == "left" else (high - 1.0, high)
            box(self.top, "Metal3.pin", low - 0.15, y_track - TRACK_WIDTH / 2, high + 0.15, y_track + TRACK_WIDTH / 2)
            self.top.shapes(layer["Metal3.text"]).insert(pya.DText(net, pya.DTrans((low + high) / 2, y_track)))


# ---------------------------------------------------------------------------
# Matching report and output
# ---------------------------------------------------------------------------
def centroid_report(groups, row_y, limit):
    # offsets of each member's gate centroid from its group's, from the drawn
    # gates; a member of several devices is a series stack
    gate_places = {}
    for row, name, x, y_gate in finger_gates:
        gate_places.setdefault(name, []).append((x, row_y[row] + y_gate))
    worst = 0.0
    for group, members in groups:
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
    if worst >= limit:
        fail(f"centroid offset {worst:.3f} um, limit {limit} um")


def write(top, output):
    os.makedirs(os.path.dirname(output) or ".", exist_ok=True)
    layout.write(output)
    print(f"{NAME[0]}: {top.dbbox().width():.1f} x {top.dbbox().height():.1f} um, {output}")
