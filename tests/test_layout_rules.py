#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# test_layout_rules.py  -  small layouts through scripts/layout_rules.py
# ---------------------------------------------------------------------------
import os
import subprocess
import sys

import klayout.db as db

HERE = os.path.dirname(os.path.abspath(__file__))
CASES = os.path.join(HERE, "cases")
SCRIPT = os.path.join(HERE, "..", "scripts", "layout_rules.py")

# layer numbers
ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
PSD = (14, 0)
NWELL = (31, 0)
NBULAY = (32, 0)
METAL1 = (8, 0)
METAL1_PIN = (8, 2)
METAL1_LABEL = (8, 25)
VIA1 = (19, 0)
METAL2 = (10, 0)
METAL2_LABEL = (10, 25)
METAL3 = (30, 0)
TOPMETAL2 = (134, 0)

# nets the script lists
sys.path.insert(0, os.path.dirname(SCRIPT))
from layout_rules import ANALOG_NETS, BIAS_BRANCHES, BIAS_GATES, ENABLE_NETS  # noqa: E402

BIAS_NETS = [net for branch in BIAS_BRANCHES for net in branch] + BIAS_GATES


# layout builders
def write_case(name, boxes, top="sopra_test", labels=()):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(top)
    for layer, x1, y1, x2, y2 in boxes:
        index = layout.layer(*layer)
        cell.shapes(index).insert(db.DBox(x1, y1, x2, y2))
    for layer, x, y, text in labels:
        cell.shapes(layout.layer(*layer)).insert(db.DText(text, x, y))
    os.makedirs(CASES, exist_ok=True)
    path = os.path.join(CASES, name + ".gds")
    layout.write(path)
    return path


def tap(x, y):
    return [(ACTIV, x, y, x + 1, y + 1), (PSD, x - 0.2, y - 0.2, x + 1.2, y + 1.2),
            (CONT, x + 0.42, y + 0.42, x + 0.58, y + 0.58)]


def nmos(x, y, length=2.0):
    return [(ACTIV, x, y, x + length, y + 1), (GATPOLY, x + length / 2 - 0.065, y - 0.2,
                                                 x + length / 2 + 0.065, y + 1.2)]


def contact(x, y):
    return [(CONT, x - 0.08, y - 0.08, x + 0.08, y + 0.08)]


def via1(x, y):
    return [(VIA1, x - 0.095, y - 0.095, x + 0.095, y + 0.095)]


def isolated_well():
    # NWell ring over nBuLay; inside, an NMOS and a p-tap
    return [(NBULAY, -3, -3, 13, 4), (NWELL, -4, -4, 14, -2), (NWELL, -4, 3, 14, 5),
            (NWELL, -4, -4, -2, 5), (NWELL, 12, -4, 14, 5)] + tap(0, 0) + nmos(5, 0)


def ring_tap():
    # n-tap on the ring's top bar, its Metal1 bar ending at x = 4
    return [(ACTIV, 0, 3.5, 4, 4.5)] + contact(2, 4) + [(METAL1, 0, 3.6, 4, 4.4)]


def tied_pwell():
    # p-tap joined to the NMOS source on Metal1
    return contact(5.38, 0.5) + [(METAL1, 0.3, 0.3, 5.6, 0.7)]


def pmos_in_nwell(joined=True, x=20.0):
    # n-tap at x, PMOS source at x + 1.8, source contact at x + 2.2
    boxes = [(NWELL, x - 2, -1, x + 7, 6), (ACTIV, x, 3.5, x + 1, 4.5),
             (ACTIV, x + 1.8, 3.5, x + 3.8, 4.5), (PSD, x + 1.6, 3.3, x + 4, 4.7),
             (GATPOLY, x + 2.735, 3.3, x + 2.865, 4.7)]
    boxes += contact(x + 0.5, 4) + contact(x + 2.2, 4)
    if joined:
        boxes += [(METAL1, x + 0.3, 3.8, x + 2.4, 4.2)]
    else:
        boxes += [(METAL1, x + 0.3, 3.8, x + 0.7, 4.2), (METAL1, x + 2.0, 3.8, x + 2.4, 4.2)]
    return boxes


def line_pair(layer, width, space, run, neighbour=0.5, x=0.0, y=0.0):
    return [(layer, x, y, x + width, y + run),
            (layer, x + width + space, y, x + width + space + neighbour, y + run)]


def write_netlist(name, lines, nets=None):
    nets = ANALOG_NETS + ENABLE_NETS + BIAS_NETS + ["vss"] if nets is None else nets
    os.makedirs(CASES, exist_ok=True)
    path = os.path.join(CASES, name + ".spice")
    with open(path, "w") as stream:
        stream.write(f"* {name}\n.subckt sopra_test {' '.join(nets)}\n")
        stream.write("".join(line + "\n" for line in lines))
        stream.write(".ends sopra_test\n")
    return path


# script runner
def run(*arguments):
    result = subprocess.run([sys.executable, SCRIPT, *arguments],
                            capture_output=True, text=True)
    figures = {}
    for line in result.stdout.splitlines():
        if " = " in line:
            key, value = line.split(" = ")
            figures[key.strip()] = float(value)
    return result.returncode, figures, result.stdout + result.stderr


def expect(path, lu_b, wide_metal, floating_wells, wells=()):
    code, figures, output = run(path)
    wanted = {"lu_b_violations": lu_b, "wide_metal_violations": wide_metal,
              "floating_wells": floating_wells}
    reported = [line for line in output.splitlines() if line.startswith("float ")]
    if code != 0 or figures != wanted or (wells and reported != list(wells)):
        raise AssertionError(f"exit {code}, got {figures}, wanted {wanted}\n{output}")


def coupling_layout():
    # clean, so only the netlist figures vary
    return write_case("coupling_layout", line_pair(METAL1, 0.31, 0.23, 1.2, 0.2))


def expect_coupling(netlist, largest, pairs, table=None, bias=0.0, bias_table=None):
    code, figures, output = run(coupling_layout(), "--netlist", netlist)
    wanted = {"lu_b_violations": 0, "wide_metal_violations": 0, "floating_wells": 0,
              "enable_coupling_ff": largest, "enable_coupling_pairs": pairs,
              "bias_coupling_ff": bias}
    shown = [line.split() for line in output.splitlines() if line.startswith("couple ")]
    bias_shown = [line.split() for line in output.splitlines() if line.startswith("bias ")]
    if (code != 0 or figures != wanted or (table is not None and shown != table)
            or (bias_table is not None and bias_shown != bias_table)):
        raise AssertionError(f"exit {code}, got {figures}, wanted {wanted}\n{output}")


def expect_error(*arguments):
    code, figures, output = run(*arguments)
    if code == 0 or figures:
        raise AssertionError(f"exit {code}, figures {figures}\n{output}")


# floating well reports
RING = "float   NWell      (-4.000, -4.000)-(14.000, 5.000) um"
PWELL = "float   PWell      (-2.000, -2.000)-(12.000, 3.000) um"
PMOS_WELL = "float   NWell      (18.000, -1.000)-(27.000, 6.000) um"


# clean cell
def test_clean():
    boxes = tap(0, 0) + nmos(3, 0) + nmos(10, 0)
    # ntap and PMOS in NWell, far from any ptap
    boxes += [(NWELL, 30, -2, 45, 4), (ACTIV, 32, 0, 33, 1), (CONT, 32.42, 0.42, 32.58, 0.58),
              (ACTIV, 36, 0, 38, 1), (PSD, 35.8, -0.2, 38.2, 1.2)]
    boxes += line_pair(METAL1, 0.31, 0.25, 1.2, x=0, y=5)
    boxes += line_pair(METAL2, 0.40, 0.30, 1.2, x=0, y=5)
    boxes += line_pair(METAL3, 10.5, 0.7, 11, x=0, y=10)
    # the n-tap's contact reaches no metal, so that well floats
    well = "float   NWell      (30.000, -2.000)-(45.000, 4.000) um"
    expect(write_case("clean", boxes), 0, 0, 1, [well])


# wide-metal margins
def test_metal1_space_0p21_fails():
    expect(write_case("metal1_0p21", line_pair(METAL1, 0.31, 0.21, 1.2, 0.2)), 0, 1, 0)


def test_metal1_space_0p23_passes():
    expect(write_case("metal1_0p23", line_pair(METAL1, 0.31, 0.23, 1.2, 0.2)), 0, 0, 0)


def test_metal1_width_0p30_passes():
    expect(write_case("metal1_width_0p30", line_pair(METAL1, 0.30, 0.21, 1.2, 0.2)), 0, 0, 0)


def test_metal1_run_1p0_passes():
    boxes = [(METAL1, 0, 0, 0.31, 1.2), (METAL1, 0.52, 0.1, 0.72, 1.1)]
    expect(write_case("metal1_run_1p0", boxes), 0, 0, 0)


def test_metal1_two_wide_lines_fail():
    expect(write_case("metal1_two_wide", line_pair(METAL1, 0.31, 0.21, 1.2, 0.31)), 0, 1, 0)


def test_metal2_space_0p23_fails():
    expect(write_case("metal2_0p23", line_pair(METAL2, 0.40, 0.23, 1.2, 0.2)), 0, 1, 0)


def test_metal2_space_0p25_passes():
    expect(write_case("metal2_0p25", line_pair(METAL2, 0.40, 0.25, 1.2, 0.2)), 0, 0, 0)


def test_metal3_space_0p59_fails():
    expect(write_case("metal3_0p59", line_pair(METAL3, 10.5, 0.59, 11)), 0, 1, 0)


def test_metal3_space_0p61_passes():
    expect(write_case("metal3_0p61", line_pair(METAL3, 10.5, 0.61, 11)), 0, 0, 0)


def test_metal1_space_0p21_beside_10p5_counts_once():
    expect(write_case("metal1_0p21_wide", line_pair(METAL1, 10.5, 0.21, 11)), 0, 1, 0)


def test_topmetal2_space_4p9_fails():
    expect(write_case("topmetal2_4p9", line_pair(TOPMETAL2, 5.1, 4.9, 51, 2.0)), 0, 1, 0)


def test_topmetal2_space_5p1_passes():
    expect(write_case("topmetal2_5p1", line_pair(TOPMETAL2, 5.1, 5.1, 51, 2.0)), 0, 0, 0)


# latch-up margins
def test_lu_b_far_end_20p2_fails():
    # N+ starts 15.2 um from the tie; only its far end lies beyond 20 um.
    expect(write_case("lu_b_20p2", tap(0, 0) + nmos(16.2, 0, 5.0)), 1, 0, 0)


def test_lu_b_far_end_19p8_passes():
    expect(write_case("lu_b_19p8", tap(0, 0) + nmos(15.8, 0, 5.0)), 0, 0, 0)


def test_lu_b_whole_shape_beyond_fails():
    expect(write_case("lu_b_beyond", tap(0, 0) + nmos(21.2, 0)), 1, 0, 0)


def test_lu_b_uncontacted_tap_fails():
    boxes = [box for box in tap(0, 0) if box[0] != CONT] + nmos(3, 0)
    expect(write_case("lu_b_no_contact", boxes), 1, 0, 0)


def test_lu_b_isolated_pwell_passes():
    # NWell ring over nBuLay, NMOS and tap inside
    boxes = [(NBULAY, -3, -3, 13, 4), (NWELL, -4, -4, 14, -2), (NWELL, -4, 3, 14, 5),
             (NWELL, -4, -4, -2, 5), (NWELL, 12, -4, 14, 5)]
    boxes += tap(0, 0) + nmos(5, 0)
    # neither the ring nor the p-well reaches a terminal
    expect(write_case("lu_b_isolated", boxes), 0, 0, 2, [RING, PWELL])


def test_lu_b_substrate_nplus_beside_isolated_tap_fails():
    # N+ on the substrate 3 um right of the ring; its only tap in reach is
    # the isolated p-well's, cut off from the substrate by nBuLay
    boxes = isolated_well() + nmos(17, 0)
    expect(write_case("lu_b_substrate_isolated_tap", boxes), 1, 0, 2, [RING, PWELL])


def test_lu_b_substrate_nplus_beside_substrate_tap_passes():
    boxes = isolated_well() + nmos(17, 0) + tap(22, 0)
    expect(write_case("lu_b_substrate_tap", boxes), 0, 0, 2, [RING, PWELL])


def test_lu_b_isolated_nplus_beside_substrate_tap_fails():
    # the NMOS inside the ring with no tap of its own well
    boxes = [box for box in isolated_well() if box not in tap(0, 0)] + tap(16, 0)
    expect(write_case("lu_b_isolated_substrate_tap", boxes), 1, 0, 2, [RING, PWELL])


# floating wells
def ring_to_pmos(via_x):
    # ring via at via_x, Metal2 to the PMOS source
    boxes = isolated_well() + tied_pwell() + ring_tap() + pmos_in_nwell()
    boxes += via1(via_x, 4) + via1(22.2, 4) + [(METAL2, via_x - 0.2, 3.8, 22.4, 4.2)]
    return boxes


def ring_to_label(via_x):
    boxes = isolated_well() + tied_pwell() + ring_tap()
    boxes += via1(via_x, 4) + [(METAL2, via_x - 0.2, 3.8, 8, 4.2)]
    return boxes


def test_ring_via_beside_bar_to_pmos_floats():
    # via 0.545 um right of the Metal1 bar's end
    expect(write_case("floating_ring_pmos", ring_to_pmos(4.64)), 0, 0, 1, [RING])


def test_ring_via_beside_bar_to_label_floats():
    labels = [(METAL2_LABEL, 7.5, 4, "vdda")]
    expect(write_case("floating_ring_label", ring_to_label(4.64), labels=labels), 0, 0, 1, [RING])


def test_ring_via_on_bar_to_pmos_passes():
    expect(write_case("tied_ring_pmos", ring_to_pmos(3.6)), 0, 0, 0)


def test_ring_via_on_bar_to_label_passes():
    labels = [(METAL2_LABEL, 7.5, 4, "vdda")]
    expect(write_case("tied_ring_label", ring_to_label(3.6), labels=labels), 0, 0, 0)


def test_ntap_joined_to_pmos_source_passes():
    expect(write_case("tied_pmos_well", pmos_in_nwell()), 0, 0, 0)


def test_ntap_apart_from_pmos_source_floats():
    expect(write_case("floating_pmos_well", pmos_in_nwell(joined=False)), 0, 0, 1, [PMOS_WELL])


def test_ntap_on_pin_passes():
    boxes = pmos_in_nwell(joined=False) + [(METAL1_PIN, 20.3, 3.8, 20.7, 4.2)]
    expect(write_case("pinned_pmos_well", boxes), 0, 0, 0)


def test_isolated_pwell_tap_alone_floats():
    boxes = isolated_well() + ring_tap() + [(METAL1, 0.3, 0.3, 0.7, 0.7)]
    labels = [(METAL1_LABEL, 1, 4, "vdda")]
    expect(write_case("floating_pwell", boxes, labels=labels), 0, 0, 1, [PWELL])


# enable coupling
def test_coupling_pair_summed_both_orders():
    netlist = write_netlist("coupling_summed", [
        "Cw0 vref en 3e-16", "Cw1 en vref 3e-16",
        "Cw2 xcore_xkick_timer rgate 4e-16", "Cw3 step en 5e-17"])
    table = [["couple", "vref", "en", "0.600", "fF"],
             ["couple", "rgate", "xcore_xkick_timer", "0.400", "fF"]]
    expect_coupling(netlist, 0.6, 1, table)


def test_coupling_0p4_not_counted():
    netlist = write_netlist("coupling_0p4", ["Cw0 rgate xcore_en_b 4e-16"])
    expect_coupling(netlist, 0.4, 0)


def test_coupling_within_class_or_to_vss_ignored():
    netlist = write_netlist("coupling_same_class", [
        "Cw0 vref rgate 5e-15", "Cw1 en xcore_en_b 5e-15", "Cw2 vref vss 5e-15",
        "Cw3 vss en 5e-15"])
    expect_coupling(netlist, 0.0, 0, [])


def test_coupling_divider_top_counted():
    netlist = write_netlist("coupling_divider_top", [
        "Cw0 pgate xcore_xdivider_top 2.99e-15",
        "Cw1 xcore_xdivider_top xcore_xptat_mirror1 1.65e-15",
        "Cw2 xcore_xdivider_top xcore_en_b 3.18e-15"])
    table = [["couple", "pgate", "xcore_xdivider_top", "2.990", "fF"],
             ["couple", "xcore_xptat_mirror1", "xcore_xdivider_top", "1.650", "fF"]]
    expect_coupling(netlist, 2.99, 2, table)


def test_coupling_missing_net_fails():
    nets = [net for net in ANALOG_NETS + ENABLE_NETS if net != "xcore_xkick_kick2"]
    netlist = write_netlist("coupling_missing_net", ["Cw0 vref en 3e-16"], nets)
    expect_error(coupling_layout(), "--netlist", netlist)


def test_coupling_unparsed_line_fails():
    netlist = write_netlist("coupling_unparsed", ["Cw0 vref en 0.3fF"])
    expect_error(coupling_layout(), "--netlist", netlist)


def test_coupling_short_line_fails():
    netlist = write_netlist("coupling_short", ["Cw0 vref en"])
    expect_error(coupling_layout(), "--netlist", netlist)


# bias coupling
def test_bias_pairs_across_branches_and_to_gates():
    netlist = write_netlist("coupling_bias_pairs", [
        "Cb0 ibias_comp ibias_ramp 6e-15", "Cb1 ibias_ramp ibias_comp 3.73e-15",
        "Cb2 ibias_comp xcore_xiref_sgate 7.95e-15", "Cb3 xcore_xiref_casc2 ibias_ramp 7.53e-15",
        "Cb4 xcore_xiref_casc1 xcore_xiref_casc2 5e-17"])
    table = [["bias", "ibias_ramp", "ibias_comp", "9.730", "fF"],
             ["bias", "ibias_comp", "xcore_xiref_sgate", "7.950", "fF"],
             ["bias", "ibias_ramp", "xcore_xiref_casc2", "7.530", "fF"]]
    expect_coupling(netlist, 0.0, 0, [], 9.73, table)


def test_bias_largest_pair_printed_below_shown_limit():
    netlist = write_netlist("coupling_bias_small",
                            ["Cb0 xcore_xiref_casc1 xcore_xiref_casc2 5e-17"])
    table = [["bias", "xcore_xiref_casc1", "xcore_xiref_casc2", "0.050", "fF"]]
    expect_coupling(netlist, 0.0, 0, [], 0.05, table)


def test_bias_within_branch_or_cascode_to_gate_ignored():
    netlist = write_netlist("coupling_bias_same_branch", [
        "Cb0 ibias_ramp xcore_xiref_casc1 5e-15", "Cb1 ibias_comp xcore_xiref_casc2 5e-15",
        "Cb2 xcore_xiref_sgate xcore_xiref_cgate 5e-15",
        "Cb3 xcore_xiref_casc2 xcore_xiref_sgate 5e-15",
        "Cb4 ibias_comp vss 5e-15", "Cb5 ibias_ramp vref 5e-15"])
    expect_coupling(netlist, 0.0, 0, [], 0.0, [])


def test_bias_missing_net_fails():
    nets = ANALOG_NETS + ENABLE_NETS + [net for net in BIAS_NETS if net != "xcore_xiref_cgate"]
    netlist = write_netlist("coupling_bias_missing_net", ["Cb0 ibias_comp ibias_ramp 3e-16"], nets)
    expect_error(coupling_layout(), "--netlist", netlist)


def test_coupling_missing_file_fails():
    expect_error(coupling_layout(), "--netlist",
                 os.path.join(CASES, "does_not_exist.spice"))


def test_coupling_no_file_named_fails():
    expect_error(coupling_layout(), "--netlist")


# two kinds of each, both orders
def mixed_boxes(flip):
    lu_b = tap(0, 0) + nmos(21.2, 0) + nmos(0, 21.2)
    metal1 = line_pair(METAL1, 0.31, 0.21, 1.2, 0.2, x=0, y=10)
    metal3 = line_pair(METAL3, 10.5, 0.59, 11, x=10, y=10)
    if flip:
        metal1 = line_pair(METAL1, 0.31, 0.21, 1.2, 0.2, x=30, y=10)
        metal3 = line_pair(METAL3, 10.5, 0.59, 11, x=0, y=10)
        lu_b = tap(40, 30) + nmos(40, 51.2) + nmos(61.2, 30)
    return lu_b + metal1 + metal3


def test_two_kinds_first_order():
    expect(write_case("mixed_first", mixed_boxes(False)), 2, 2, 0)


def test_two_kinds_second_order():
    expect(write_case("mixed_second", mixed_boxes(True)), 2, 2, 0)


# bad input
def test_missing_file():
    expect_error(os.path.join(CASES, "does_not_exist.gds"))


def test_garbled_file():
    path = os.path.join(CASES, "garbled.gds")
    os.makedirs(CASES, exist_ok=True)
    with open(path, "wb") as stream:
        stream.write(b"\x00\x06\x00\x02\x02\x58" + bytes(range(256)) * 4)
    expect_error(path)


def test_text_file():
    path = os.path.join(CASES, "text.gds")
    os.makedirs(CASES, exist_ok=True)
    with open(path, "w") as stream:
        stream.write("not a layout\n")
    expect_error(path)


def test_missing_top_cell():
    expect_error(write_case("named_top", tap(0, 0)), "no_such_cell")


def test_empty_layout():
    expect_error(write_case("empty", []))


def test_no_cells():
    layout = db.Layout()
    path = os.path.join(CASES, "no_cells.gds")
    os.makedirs(CASES, exist_ok=True)
    layout.write(path)
    expect_error(path)


def main():
    tests = [(name, item) for name, item in globals().items()
             if name.startswith("test_") and callable(item)]
    passed = failed = 0
    for name, test in tests:
        try:
            test()
            passed += 1
            print(f"PASS {name}")
        except Exception as error:
            failed += 1
            print(f"FAIL {name}: {error}")
    print(f"{passed} passed, {failed} failed")
    sys.exit(1 if failed else 0)


if __name__ == "__main__":
    main()
