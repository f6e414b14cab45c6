#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# test_ref_loops.py  -  known answers of the loop bench's opened copies
# ---------------------------------------------------------------------------
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import ref_loops as bench  # noqa: E402

# a flat cell in the extraction's form: the mirror unit with its drain on
# pgate (drain and source as Magic may swap them), a cascode, a bank
# device, the diode-connected pair fingers, a capacitor and an npn
CELL = """* sopra_ref, extracted by Magic
.subckt sopra_ref vdda vss en vref ibias_ramp ibias_comp
X0 pgate pgate vdda vdda sg13_lv_pmos w=4u l=4u
X1 vdda pgate pgate vdda sg13_lv_pmos w=4u l=4u
X2 pgate rgate ncasc vss sg13_lv_nmos w=10u l=1u
X3 tail pgate vdda vdda sg13_lv_pmos w=4u l=4u
X4 step step tail tail sg13_lv_pmos w=4u l=2u
X5 vref vref tail2 tail2 sg13_lv_pmos w=4u l=2u
X6 rgate rgate ptail ptail sg13_lv_pmos w=10u l=2u
X7 step vss cap_cmim l=15u w=15u
Xq vbe vbe vss vss npn13g2 nx=1
Cw0 pgate rgate 4.08e-14
.ends sopra_ref
"""


def cell_file(text):
    path = Path(tempfile.mkdtemp(prefix="sopra_loops_test_")) / "cells.spice"
    path.write_text(text)
    return path


def device(text, name):
    return next(line.split() for line in text.splitlines() if line.startswith(name + " "))


class OpenedCopies(unittest.TestCase):
    def setUp(self):
        self.ports, self.body = bench.read_cell(cell_file(CELL), "sopra_ref")

    def opened(self, net):
        _, rules, new_net = next(loop for loop in bench.LOOPS if loop[0] == net)
        return bench.opened(self.ports, self.body, net, rules, new_net)

    def test_core_loop_moves_the_drains(self):
        text = self.opened("pgate")
        self.assertIn(".subckt sopra_ref_open_pgate vdda vss en vref ibias_ramp ibias_comp pgate pdiode",
                      text)
        self.assertEqual(device(text, "X0")[1:5], ["pdiode", "pgate", "vdda", "vdda"])
        self.assertEqual(device(text, "X1")[1:5], ["vdda", "pgate", "pdiode", "vdda"])
        self.assertEqual(device(text, "X2")[1:5], ["pdiode", "rgate", "ncasc", "vss"])
        self.assertEqual(device(text, "X3")[1:5], ["tail", "pgate", "vdda", "vdda"])
        self.assertIn("Cw0 pgate rgate 4.08e-14", text)

    def test_follower_loops_move_the_gates(self):
        for net, sense, name in (("step", "step_sense", "X4"), ("vref", "vref_sense", "X5"),
                                 ("rgate", "rsense", "X6")):
            text = self.opened(net)
            self.assertEqual(device(text, name)[2], sense)
            self.assertEqual(device(text, "X0")[1:5], ["pgate", "pgate", "vdda", "vdda"])

    def test_vref_is_a_port_once(self):
        first = self.opened("vref").splitlines()[0]
        self.assertEqual(first.split()[2:], self.ports + ["vref_sense"])

    def test_no_device_to_move_fails(self):
        body = [words for words in self.body if words[0] != "X4"]
        _, rules, new_net = next(loop for loop in bench.LOOPS if loop[0] == "step")
        with self.assertRaises(bench.BenchError):
            bench.opened(self.ports, body, "step", rules, new_net)

    def test_hierarchical_cell_fails(self):
        text = CELL.replace("Xq vbe vbe vss vss npn13g2 nx=1",
                            "xcore vdda vss en vref ibias_ramp ibias_comp sopra_ref_core")
        ports, body = bench.read_cell(cell_file(text), "sopra_ref")
        with self.assertRaises(bench.BenchError):
            bench.opened(ports, body, "pgate", *next(loop for loop in bench.LOOPS if loop[0] == "pgate")[1:])

    def test_missing_cell_fails(self):
        with self.assertRaises(bench.BenchError):
            bench.read_cell(cell_file(CELL), "sopra_comp")


if __name__ == "__main__":
    unittest.main()
