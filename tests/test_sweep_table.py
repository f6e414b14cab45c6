#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# test_sweep_table.py  -  made-up conversion logs through sweep_table.py
# ---------------------------------------------------------------------------
import os
import subprocess
import sys
import tempfile
import unittest

HERE   = os.path.dirname(os.path.abspath(__file__))
SCRIPT = os.path.join(HERE, "..", "scripts", "sweep_table.py")


# the lines of a conversion log that the script reads
def completed_log(n0, n1, n2, code, error, cpu="231.5", points="31008"):
    return ("Circuit: SOPRA one conversion\n"
            f"stamps n0 {n0} n1 {n1} n2 {n2}, code {code}, valid 1, overflow 0\n"
            "converted = 1\n"
            "first_code_us = 82.836\n"
            f"error_lsb = {error}\n"
            "raw_error_lsb = -2.51899\n"
            f"Accepted timepoints = {points}\n"
            f"Total analysis time (seconds) = {cpu}\n")


STOPPED_LOG = (
    "Circuit: SOPRA one conversion\n"
    "doAnalyses: TRAN:  Timestep too small; time = 8.02433e-05, timestep = 1.25e-20: trouble with "
    "xadc.xref.xcore_xdivider_xq:npn13g2_nx_vbic-instance q.xadc.xref.xcore_xdivider_xq.qnpn13g2\n"
    "tran simulation(s) aborted\n"
    "stamps n0 60 n1 264 n2 0, code 0, valid 0, overflow 0\n"
    "converted = 0\n"
    "valid low at the end: no code error, times or currents\n"
    "Accepted timepoints = 62397\n"
    "Total analysis time (seconds) = 608.394\n")

OUT_OF_ORDER_LOG = (
    "stamps n0 75 n1 767 n2 60, code 12, valid 1, overflow 0\n"
    "converted = 0\n"
    "error_lsb = -218.4\n"
    "Accepted timepoints = 31000\n"
    "Total analysis time (seconds) = 240\n")


def default_logs():
    return {
        ("typical", "0.13"):  completed_log(70, 168, 839, 33, -0.28),
        ("slow_cold", "0.13"): completed_log(60, 158, 818, 36, 2.72),
        ("typical", "1.03"):  completed_log(70, 839, 839, 255, 0),
        ("slow_cold", "1.03"): completed_log(60, 818, 818, 251, -4),
    }


def run_case(logs, corners="typical,slow_cold", fractions="0.13,1.03"):
    with tempfile.TemporaryDirectory() as work:
        for (corner, fraction), text in logs.items():
            folder = os.path.join(work, "spec", "conversion", f"{corner}_fraction_{fraction}")
            os.makedirs(folder)
            with open(os.path.join(folder, "run.log"), "w") as stream:
                stream.write(text)
        return subprocess.run([sys.executable, SCRIPT, work, "--corners", corners,
                               "--fractions", fractions, "--commit", "abc1234"],
                              capture_output=True, text=True, timeout=60)


def rows(output):
    """Table rows as lists of cells, the header first."""
    found, cells = [], None
    for line in output.splitlines():
        if line.startswith("   * - "):
            cells = [line[7:]]
            found.append(cells)
        elif line.startswith("     - ") and cells is not None:
            cells.append(line[7:])
    return found


class SweepTable(unittest.TestCase):

    def test_known_answer(self):
        result = run_case(default_logs())
        self.assertEqual(result.returncode, 0, result.stderr)
        table = {(cells[0], cells[1]): cells for cells in rows(result.stdout)[1:]}
        self.assertEqual(len(table), 4)
        # 0.13 of 256 is 33.28: code 33 is 0.28 low, code 36 is 2.72 high
        self.assertEqual(table["0.13", "typical"][2:5], ["33", "33.28", "-0.28"])
        self.assertEqual(table["0.13", "typical"][10], "met")
        self.assertEqual(table["0.13", "slow_cold"][4], "+2.72")
        self.assertIn("miss, error beyond 1.5 LSB", table["0.13", "slow_cold"][10])
        # clipped at 255 above the reference
        self.assertEqual(table["1.03", "typical"][3:5], ["255.00", "+0.00"])
        self.assertEqual(table["1.03", "slow_cold"][4], "-4.00")
        self.assertEqual(table["0.13", "typical"][8:10], ["232", "31008"])
        self.assertIn("commit abc1234", result.stdout)
        self.assertIn("2 of the 4 runs are met and 2 missed", result.stdout)

    def test_stopped_run_listed(self):
        logs = default_logs()
        logs["slow_cold", "0.13"] = STOPPED_LOG
        result = run_case(logs)
        self.assertEqual(result.returncode, 0, result.stderr)
        table = {(cells[0], cells[1]): cells for cells in rows(result.stdout)[1:]}
        self.assertEqual(table["0.13", "slow_cold"][4], "")
        self.assertEqual(table["0.13", "slow_cold"][10],
                         "miss, timestep too small at 80.24 us in xadc.xref.xcore_xdivider_xq (npn13g2)")

    def test_out_of_order_listed(self):
        logs = default_logs()
        logs["typical", "1.03"] = OUT_OF_ORDER_LOG
        result = run_case(logs)
        self.assertEqual(result.returncode, 0, result.stderr)
        table = {(cells[0], cells[1]): cells for cells in rows(result.stdout)[1:]}
        self.assertEqual(table["1.03", "typical"][10], "miss, no valid code (stamps out of order)")

    def test_missing_run_fails(self):
        logs = default_logs()
        del logs["typical", "1.03"]
        result = run_case(logs)
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("missing run", result.stderr)

    def test_cut_off_run_listed(self):
        logs = default_logs()
        logs["typical", "0.13"] = "Circuit: SOPRA one conversion\nOperating point simulation skipped by 'uic',\n"
        result = run_case(logs)
        self.assertEqual(result.returncode, 0, result.stderr)
        table = {(cells[0], cells[1]): cells for cells in rows(result.stdout)[1:]}
        self.assertEqual(table["0.13", "typical"][2], "")
        self.assertEqual(table["0.13", "typical"][10], "miss, cut off before its result")
        self.assertIn("1 of the 4 runs are met and 3 missed", result.stdout)

    def test_other_log_fails(self):
        logs = default_logs()
        logs["typical", "0.13"] = "make: *** [Makefile:12] Error 1\n"
        self.assertNotEqual(run_case(logs).returncode, 0)

    def test_missing_time_points_fail(self):
        logs = default_logs()
        logs["typical", "0.13"] = logs["typical", "0.13"].replace("Accepted timepoints = 31008\n", "")
        self.assertNotEqual(run_case(logs).returncode, 0)

    def test_garbled_stamps_fail(self):
        logs = default_logs()
        logs["typical", "0.13"] = logs["typical", "0.13"].replace("code 33", "code x33")
        self.assertNotEqual(run_case(logs).returncode, 0)

    def test_error_against_code_fails(self):
        logs = default_logs()
        logs["typical", "0.13"] = logs["typical", "0.13"].replace("error_lsb = -0.28", "error_lsb = 0.28")
        self.assertNotEqual(run_case(logs).returncode, 0)

    def test_garbled_fraction_fails(self):
        self.assertNotEqual(run_case(default_logs(), fractions="0.13,1.o3").returncode, 0)


if __name__ == "__main__":
    unittest.main()
