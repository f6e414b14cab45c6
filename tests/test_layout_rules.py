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
METAL2 = (10, 0)
METAL3 = (30, 0)
TOPMETAL2 = (134, 0)


# layout builders
def write_case(name, boxes, top="sopra_test"):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(top)
    for layer, x1, y1, x2, y2 in boxes:
        index = layout.layer(*layer)
        cell.shapes(index).insert(db.DBox(x1, y1, x2, y2))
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


def line_pair(layer, width, space, run, neighbour=0.5, x=0.0, y=0.0):
    return [(layer, x, y, x + width, y + run),
            (layer, x + width + space, y, x + width + space + neighbour, y + run)]


# script runner
def run(*arguments):
    result = subprocess.run([sys.executable, SCRIPT, *arguments],
                            capture_output=True, text=True)
    figures = {}
    for line in result.stdout.splitlines():
        if " = " in line:
            key, value = line.split(" = ")
            figures[key.strip()] = int(value)
    return result.returncode, figures, result.stdout + result.stderr


def expect(path, lu_b, wide_metal):
    code, figures, output = run(path)
    wanted = {"lu_b_violations": lu_b, "wide_metal_violations": wide_metal}
    if code != 0 or figures != wanted:
        raise AssertionError(f"exit {code}, got {figures}, wanted {wanted}\n{output}")


def expect_error(*arguments):
    code, figures, output = run(*arguments)
    if code == 0 or figures:
        raise AssertionError(f"exit {code}, figures {figures}\n{output}")


# clean cell
def test_clean():
    boxes = tap(0, 0) + nmos(3, 0) + nmos(10, 0)
    # ntap and PMOS in NWell, far from any ptap
    boxes += [(NWELL, 30, -2, 45, 4), (ACTIV, 32, 0, 33, 1), (CONT, 32.42, 0.42, 32.58, 0.58),
              (ACTIV, 36, 0, 38, 1), (PSD, 35.8, -0.2, 38.2, 1.2)]
    boxes += line_pair(METAL1, 0.31, 0.25, 1.2, x=0, y=5)
    boxes += line_pair(METAL2, 0.40, 0.30, 1.2, x=0, y=5)
    boxes += line_pair(METAL3, 10.5, 0.7, 11, x=0, y=10)
    expect(write_case("clean", boxes), 0, 0)


# wide-metal margins
def test_metal1_space_0p21_fails():
    expect(write_case("metal1_0p21", line_pair(METAL1, 0.31, 0.21, 1.2, 0.2)), 0, 1)


def test_metal1_space_0p23_passes():
    expect(write_case("metal1_0p23", line_pair(METAL1, 0.31, 0.23, 1.2, 0.2)), 0, 0)


def test_metal1_width_0p30_passes():
    expect(write_case("metal1_width_0p30", line_pair(METAL1, 0.30, 0.21, 1.2, 0.2)), 0, 0)


def test_metal1_run_1p0_passes():
    boxes = [(METAL1, 0, 0, 0.31, 1.2), (METAL1, 0.52, 0.1, 0.72, 1.1)]
    expect(write_case("metal1_run_1p0", boxes), 0, 0)


def test_metal1_two_wide_lines_fail():
    expect(write_case("metal1_two_wide", line_pair(METAL1, 0.31, 0.21, 1.2, 0.31)), 0, 1)


def test_metal2_space_0p23_fails():
    expect(write_case("metal2_0p23", line_pair(METAL2, 0.40, 0.23, 1.2, 0.2)), 0, 1)


def test_metal2_space_0p25_passes():
    expect(write_case("metal2_0p25", line_pair(METAL2, 0.40, 0.25, 1.2, 0.2)), 0, 0)


def test_metal3_space_0p59_fails():
    expect(write_case("metal3_0p59", line_pair(METAL3, 10.5, 0.59, 11)), 0, 1)


def test_metal3_space_0p61_passes():
    expect(write_case("metal3_0p61", line_pair(METAL3, 10.5, 0.61, 11)), 0, 0)


def test_metal1_space_0p21_beside_10p5_counts_once():
    expect(write_case("metal1_0p21_wide", line_pair(METAL1, 10.5, 0.21, 11)), 0, 1)


def test_topmetal2_space_4p9_fails():
    expect(write_case("topmetal2_4p9", line_pair(TOPMETAL2, 5.1, 4.9, 51, 2.0)), 0, 1)


def test_topmetal2_space_5p1_passes():
    expect(write_case("topmetal2_5p1", line_pair(TOPMETAL2, 5.1, 5.1, 51, 2.0)), 0, 0)


# latch-up margins
def test_lu_b_far_end_20p2_fails():
    # N+ starts 15.2 um from the tie; only its far end lies beyond 20 um.
    expect(write_case("lu_b_20p2", tap(0, 0) + nmos(16.2, 0, 5.0)), 1, 0)


def test_lu_b_far_end_19p8_passes():
    expect(write_case("lu_b_19p8", tap(0, 0) + nmos(15.8, 0, 5.0)), 0, 0)


def test_lu_b_whole_shape_beyond_fails():
    expect(write_case("lu_b_beyond", tap(0, 0) + nmos(21.2, 0)), 1, 0)


def test_lu_b_uncontacted_tap_fails():
    boxes = [box for box in tap(0, 0) if box[0] != CONT] + nmos(3, 0)
    expect(write_case("lu_b_no_contact", boxes), 1, 0)


def test_lu_b_isolated_pwell_passes():
    # NWell ring over nBuLay, NMOS and tap inside
    boxes = [(NBULAY, -3, -3, 13, 4), (NWELL, -4, -4, 14, -2), (NWELL, -4, 3, 14, 5),
             (NWELL, -4, -4, -2, 5), (NWELL, 12, -4, 14, 5)]
    boxes += tap(0, 0) + nmos(5, 0)
    expect(write_case("lu_b_isolated", boxes), 0, 0)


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
    expect(write_case("mixed_first", mixed_boxes(False)), 2, 2)


def test_two_kinds_second_order():
    expect(write_case("mixed_second", mixed_boxes(True)), 2, 2)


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
