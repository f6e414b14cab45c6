#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# layout_rules.py  -  latch-up, wide metal, floating wells, coupling
# ---------------------------------------------------------------------------
import math
import os
import sys

import klayout.db as db

# layer numbers
ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
NWELL = (31, 0)
NBULAY = (32, 0)
PWELL_BLOCK = (46, 21)
IND = (27, 0)

# metal stack, lowest first
METALS = [(8, 0), (10, 0), (30, 0), (50, 0), (67, 0)]
VIAS = [(19, 0), (29, 0), (49, 0), (66, 0)]
# metal, label texts, pin shapes and texts
LABELS = [((8, 0), (8, 25), (8, 2)), ((10, 0), (10, 25), (10, 2)), ((30, 0), (30, 25), (30, 2))]

# nets of this core
ANALOG_NETS = ["vref", "xcore_xiref_bgate", "rgate", "pgate", "xcore_vdiv", "step",
               "xcore_xptat_mirror1", "xcore_xptat_mirror2"]
# enable and kick nets, and the divider's supply that en_b switches
ENABLE_NETS = ["en", "xcore_en_b", "xcore_xkick_en_b", "xcore_xkick_timer",
               "xcore_xkick_armed", "xcore_xkick_armed_stack", "xcore_xkick_fire",
               "xcore_xkick_fire_b", "xcore_xkick_stack", "xcore_xkick_kick1",
               "xcore_xkick_kick2", "xcore_xdivider_top"]
# Bias outputs, each with its cascode's source; the sinks' shared gates.
# Counted: a net of one branch with one of the other, and an output with a
# shared gate.
BIAS_BRANCHES = [["ibias_ramp", "xcore_xiref_casc1"], ["ibias_comp", "xcore_xiref_casc2"]]
BIAS_GATES = ["xcore_xiref_sgate", "xcore_xiref_cgate"]
# coupling limits, fF
COUPLING_SHOWN = 0.1
COUPLING_COUNTED = 0.5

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
    # As in the deck, the channel under GatPoly stays part of N+.
    nplus = (activ - (shapes(layout, top, PSD) + shapes(layout, top, NSD_BLOCK))) & pwell
    # The deck counts any pSD tap; the project asks for a contacted one.
    taps = (activ & shapes(layout, top, PSD) & pwell).interacting(shapes(layout, top, CONT))
    reach = circle(LU_B_REACH / dbu)
    # An isolated p-well (nBuLay inside an NWell ring) is cut off from the
    # substrate: N+ on the substrate counts only substrate taps, and N+ in an
    # isolated p-well only the taps of that well.
    buried = shapes(layout, top, NBULAY)
    markers = (nplus - buried) - (taps - buried).minkowski_sum(reach).merged()
    for well in (pwell & buried).each():
        inside = db.Region(well)
        markers += (nplus & inside) - (taps & inside).minkowski_sum(reach).merged()
    # The deck flags only N+ shapes with no tie in reach at all; every part is checked here.
    return markers.merged()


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


def floating_wells(layout, top):
    extractor = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))

    def drawn(layer, name):
        return extractor.make_layer(layout.layer(*layer), name)

    def derived(region, name):
        extractor.register(region, name)
        return region

    nwell = drawn(NWELL, "nwell")
    buried = drawn(NBULAY, "nbulay")
    if nwell.is_empty() and buried.is_empty():
        return []
    activ = drawn(ACTIV, "activ")
    gatpoly = drawn(GATPOLY, "gatpoly")
    psd = drawn(PSD, "psd")
    cont = drawn(CONT, "cont")
    isolated = derived(buried - nwell, "isolated_pwell")
    diffusion = activ - gatpoly
    ntap = derived((diffusion & nwell) - psd, "ntap")
    ptap = derived(diffusion & psd & isolated, "ptap")
    # substrate ties count as terminals too
    terminal = derived(diffusion - ntap - ptap, "terminal")

    for layer in (nwell, buried, isolated, ntap, ptap, terminal, gatpoly, cont):
        extractor.connect(layer)
    extractor.connect(nwell, buried)
    extractor.connect(ntap, nwell)
    extractor.connect(ptap, isolated)
    for layer in (ntap, ptap, terminal, gatpoly):
        extractor.connect(cont, layer)

    # metal stack
    metals = [drawn(layer, f"metal{number + 1}") for number, layer in enumerate(METALS)]
    vias = [drawn(layer, f"via{number + 1}") for number, layer in enumerate(VIAS)]
    extractor.connect(cont, metals[0])
    for number, via in enumerate(vias):
        extractor.connect(via)
        extractor.connect(metals[number])
        extractor.connect(metals[number + 1])
        extractor.connect(via, metals[number])
        extractor.connect(via, metals[number + 1])

    # labels and pins
    texts = []
    pins = []
    for number, (metal, label, pin) in enumerate(LABELS):
        metal_region = metals[METALS.index(metal)]
        for layer, kind in ((label, "label"), (pin, "pin")):
            text_layer = extractor.make_text_layer(layout.layer(*layer), f"{kind}_text{number + 1}")
            extractor.connect(metal_region, text_layer)
            texts.append(text_layer)
        pin_layer = extractor.make_polygon_layer(layout.layer(*pin), f"pin{number + 1}")
        extractor.connect(pin_layer)
        extractor.connect(metal_region, pin_layer)
        pins.append(pin_layer)

    extractor.extract_netlist()
    circuit = extractor.netlist().circuit_by_name(top.name)
    if circuit is None:
        fail(f"no extracted circuit for cell {top.name}")

    def index(layer):
        return extractor.layer_index(layer)

    def has_polygons(net, layers):
        return any(not extractor.polygons_of_net(net, index(layer)).is_empty() for layer in layers)

    def has_texts(net):
        return any(not extractor.texts_of_net(net, index(layer)).is_empty() for layer in texts)

    wells = []
    for net in circuit.each_net():
        nwell_shapes = (extractor.polygons_of_net(net, index(nwell))
                        + extractor.polygons_of_net(net, index(buried))).merged()
        pwell_shapes = extractor.polygons_of_net(net, index(isolated)).merged()
        if nwell_shapes.is_empty() and pwell_shapes.is_empty():
            continue
        if has_texts(net) or has_polygons(net, pins + [terminal, gatpoly]):
            continue
        wells += [("NWell", polygon.bbox()) for polygon in nwell_shapes.each()]
        wells += [("PWell", polygon.bbox()) for polygon in pwell_shapes.each()]
    return sorted(wells, key=lambda item: (item[1].left, item[1].bottom, item[0]))


# nodes, and coupling in fF by net pair
def read_netlist(path):
    try:
        with open(path) as stream:
            raw_lines = stream.read().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        fail(f"{path}: unreadable netlist ({error})")
    lines = []
    for number, line in enumerate(raw_lines, 1):
        stripped = line.strip()
        if stripped.startswith("+") and lines:
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + stripped[1:])
        elif stripped and not stripped.startswith("*"):
            lines.append((number, stripped))
    if not lines:
        fail(f"{path}: netlist is empty")

    nodes = set()
    couplings = {}
    for number, line in lines:
        words = line.lower().split()
        kind = words[0][0]
        terminals = [word for word in words[1:] if "=" not in word]
        if words[0] == ".subckt":
            nodes.update(terminals[1:])
        elif kind == "x":
            nodes.update(terminals[:-1])
        elif kind in "rld":
            nodes.update(terminals[:2])
        elif kind == "q":
            nodes.update(terminals[:3])
        elif kind == "m":
            nodes.update(terminals[:4])
        if kind != "c":
            continue
        try:
            if len(words) != 4:
                raise ValueError
            farads = float(words[3])
        except ValueError:
            fail(f"{path}:{number}: cannot parse capacitor line: {line}")
        if not math.isfinite(farads):
            fail(f"{path}:{number}: bad capacitance: {line}")
        first, second = words[1], words[2]
        nodes.update((first, second))
        pair = tuple(sorted((first, second)))
        couplings[pair] = couplings.get(pair, 0.0) + farads * 1e15
    return nodes, couplings


def class_pairs(couplings, counted):
    # (fF, first, second) of each counted pair, largest first
    pairs = []
    for (first, second), femtofarads in couplings.items():
        if counted(first, second):
            pairs.append((round(femtofarads, 6), first, second))
        elif counted(second, first):
            pairs.append((round(femtofarads, 6), second, first))
    return sorted(pairs, key=lambda item: (-item[0], item[1], item[2]))


def netlist_couplings(path):
    nodes, couplings = read_netlist(path)
    bias_nets = [net for branch in BIAS_BRANCHES for net in branch] + BIAS_GATES
    missing = [net for net in ANALOG_NETS + ENABLE_NETS + bias_nets if net not in nodes]
    if missing:
        fail(f"{path}: listed nets not in the netlist: {', '.join(missing)}")
    analog = set(ANALOG_NETS)
    enable = set(ENABLE_NETS)
    enable_pairs = class_pairs(couplings, lambda first, second: first in analog and second in enable)

    branch = {net: number for number, nets in enumerate(BIAS_BRANCHES) for net in nets}
    outputs = {nets[0] for nets in BIAS_BRANCHES}

    def bias_pair(first, second):
        if first in branch and second in branch:
            return branch[first] < branch[second]
        return first in outputs and second in BIAS_GATES

    return enable_pairs, class_pairs(couplings, bias_pair)


def location(box, dbu):
    return (f"({box.left * dbu:.3f}, {box.bottom * dbu:.3f})"
            f"-({box.right * dbu:.3f}, {box.top * dbu:.3f}) um")


def arguments():
    words = sys.argv[1:]
    netlist = None
    if "--netlist" in words:
        position = words.index("--netlist")
        if position + 1 >= len(words):
            fail("--netlist needs a file")
        netlist = words[position + 1]
        del words[position:position + 2]
    if len(words) not in (1, 2) or any(word.startswith("-") for word in words):
        fail("usage: layout_rules.py FILE.gds [TOPCELL] [--netlist FILE.spice]")
    return words[0], words[1] if len(words) == 2 else None, netlist


def main():
    gds, top_name, netlist = arguments()
    # all checks run before any output, so a failure prints no figures
    couplings, bias = netlist_couplings(netlist) if netlist else (None, None)
    layout, top = load_top(gds, top_name)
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

    # floating wells
    wells = floating_wells(layout, top)

    for rule, name, box in findings[:REPORT_LINES]:
        print(f"{rule:7s} {name:10s} {location(box, dbu)}")
    for name, box in wells:
        print(f"{'float':7s} {name:10s} {location(box, dbu)}")
    print(f"lu_b_violations = {lu_b_count}")
    print(f"wide_metal_violations = {wide_count}")
    print(f"floating_wells = {len(wells)}")

    if couplings is not None:
        shown = [pair for pair in couplings if pair[0] > COUPLING_SHOWN]
        for femtofarads, analog, enable in shown:
            print(f"{'couple':7s} {analog:24s} {enable:24s} {femtofarads:8.3f} fF")
        largest = couplings[0][0] if couplings else 0.0
        print(f"enable_coupling_ff = {largest:.3f}")
        print(f"enable_coupling_pairs = {sum(1 for pair in couplings if pair[0] > COUPLING_COUNTED)}")
        # the largest bias pair always, the others above the shown limit
        for number, (femtofarads, first, second) in enumerate(bias):
            if number == 0 or femtofarads > COUPLING_SHOWN:
                print(f"{'bias':7s} {first:24s} {second:24s} {femtofarads:8.3f} fF")
        print(f"bias_coupling_ff = {bias[0][0] if bias else 0.0:.3f}")


if __name__ == "__main__":
    main()
