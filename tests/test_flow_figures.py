#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# test_flow_figures.py  -  made-up flow reports through flow/flow_figures.py
# ---------------------------------------------------------------------------
import json
import os
import subprocess
import sys
import tempfile
import unittest

HERE   = os.path.dirname(os.path.abspath(__file__))
SCRIPT = os.path.join(HERE, "..", "flow", "flow_figures.py")

# flow folders under the work folder
REPORTS = os.path.join("reports", "ihp-sg13g2", "sopra_ctrl", "base")
LOGS    = os.path.join("logs", "ihp-sg13g2", "sopra_ctrl", "base")

# three entries in the detailed router's format
DRC_THREE = """violation type: Metal Spacing
\tsrcs: net:clknet_5_5__leaf_clk
\tbbox = (32.9050, 119.1350) - (33.0150, 119.4250) on Layer Metal2
violation type: Metal Spacing
\tsrcs: net:_0761_ net:_0815_
\tbbox = (117.0200, 88.3000) - (117.2200, 88.4750) on Layer Metal2
violation type: Short
\tsrcs: net:_0609_ net:VDD
\tbbox = (129.0200, 118.5850) - (129.2250, 118.7600) on Layer Metal3
"""

# The script reads only whether the antenna report is empty.
ANTENNA_TWO = """Net: _0195_
  Pin: _1021_/A (sg13g2_nand2_1)
    Layer: Metal3
      Partial area ratio:   512.30  Required:  400.00 (Gate area) VIOLATED
Net: _0771_
  Pin: _0988_/B (sg13g2_nor2_1)
    Layer: Metal4
      Partial area ratio:   433.10  Required:  400.00 (Gate area) VIOLATED
"""


# a whole work folder of reports
def slack_report(corner, setup, hold):
    return f"corner    {corner}\nsetup_ns  {setup}\nhold_ns   {hold}\n"


def default_files():
    return {
        os.path.join(REPORTS, "6_slack_slow.rpt"): slack_report("slow", "36.7093", "0.2512"),
        os.path.join(REPORTS, "6_slack_fast.rpt"): slack_report("fast", "37.1824", "0.1066"),
        os.path.join(LOGS, "6_report.json"): json.dumps({
            "finish__timing__setup__ws": 36.7093,
            "finish__timing__hold__ws": 0.106574,
        }),
        os.path.join(LOGS, "5_2_route.json"): json.dumps({
            "detailedroute__route__drc_errors": 0,
            "detailedroute__antenna__violating__nets": 0,
        }),
        os.path.join(REPORTS, "5_route_drc.rpt"): "",
        os.path.join(REPORTS, "drt_antennas.log"): "",
    }


def run_case(changes=None, removed=()):
    files = default_files()
    files.update(changes or {})
    with tempfile.TemporaryDirectory() as work:
        for name, text in files.items():
            if name in removed:
                continue
            path = os.path.join(work, name)
            os.makedirs(os.path.dirname(path), exist_ok=True)
            with open(path, "w") as stream:
                stream.write(text)
        result = subprocess.run([sys.executable, SCRIPT, work],
                                capture_output=True, text=True, timeout=60)
    return result


def expect(changes, slack, violations):
    result = run_case(changes)
    if result.returncode != 0:
        raise AssertionError(f"exit {result.returncode}: {result.stderr.strip()}")
    wanted = f"slack_ns = {slack}\nviolations = {violations}\n"
    if result.stdout != wanted:
        raise AssertionError(f"printed {result.stdout!r}, wanted {wanted!r}")


def expect_error(changes=None, removed=()):
    result = run_case(changes, removed)
    if result.returncode == 0:
        raise AssertionError(f"passed with {result.stdout!r}")
    if "=" in result.stdout:
        raise AssertionError(f"printed a figure: {result.stdout!r}")


def slow(setup, hold):
    return {os.path.join(REPORTS, "6_slack_slow.rpt"): slack_report("slow", setup, hold)}


def fast(setup, hold):
    return {os.path.join(REPORTS, "6_slack_fast.rpt"): slack_report("fast", setup, hold)}


def route(drc, antenna):
    return {os.path.join(LOGS, "5_2_route.json"): json.dumps({
        "detailedroute__route__drc_errors": drc,
        "detailedroute__antenna__violating__nets": antenna,
    })}


# known answer
def test_routed_run():
    expect({}, "0.1066", 0)


# worst of unequal slacks, both orders
def test_setup_worse_than_hold():
    expect(slow("-0.2500", "0.5000"), "-0.2500", 0)


def test_hold_worse_than_setup():
    expect(slow("0.5000", "-0.2500"), "-0.2500", 0)


def test_slow_worse_than_fast():
    changes = slow("3.0000", "0.0400")
    changes.update(fast("5.0000", "0.0800"))
    expect(changes, "0.0400", 0)


def test_fast_worse_than_slow():
    changes = slow("5.0000", "0.0800")
    changes.update(fast("3.0000", "0.0400"))
    expect(changes, "0.0400", 0)


def test_flow_worse_than_corners():
    changes = {os.path.join(LOGS, "6_report.json"): json.dumps({
        "finish__timing__setup__ws": 36.7093,
        "finish__timing__hold__ws": -0.031,
    })}
    expect(changes, "-0.0310", 0)


# violations, routing and antenna added
def test_drc_and_antenna():
    changes = route(3, 2)
    changes[os.path.join(REPORTS, "5_route_drc.rpt")] = DRC_THREE
    changes[os.path.join(REPORTS, "drt_antennas.log")] = ANTENNA_TWO
    expect(changes, "0.1066", 5)


def test_drc_alone():
    changes = route(3, 0)
    changes[os.path.join(REPORTS, "5_route_drc.rpt")] = DRC_THREE
    expect(changes, "0.1066", 3)


def test_drc_report_disagrees():
    changes = route(2, 0)
    changes[os.path.join(REPORTS, "5_route_drc.rpt")] = DRC_THREE
    expect_error(changes)


def test_antenna_report_disagrees():
    changes = {os.path.join(REPORTS, "drt_antennas.log"): ANTENNA_TWO}
    expect_error(changes)


# missing reports
def test_missing_each_report():
    for name in default_files():
        try:
            expect_error(removed=(name,))
        except AssertionError as error:
            raise AssertionError(f"without {name}: {error}") from None


def test_missing_work_folder():
    result = subprocess.run([sys.executable, SCRIPT, os.path.join(HERE, "no_such_folder")],
                            capture_output=True, text=True, timeout=60)
    if result.returncode == 0 or "=" in result.stdout:
        raise AssertionError(f"passed with {result.stdout!r}")


# garbled input
def test_garbled_slack_line():
    changes = {os.path.join(REPORTS, "6_slack_slow.rpt"):
               "corner    slow\nsetup_ns  36.70.93\nhold_ns   0.2512\n"}
    expect_error(changes)


def test_unread_slack_line():
    changes = {os.path.join(REPORTS, "6_slack_fast.rpt"):
               slack_report("fast", "37.1824", "0.1066") + "worst slack max 37.18\n"}
    expect_error(changes)


def test_unconstrained_slack():
    expect_error(fast("37.1824", "unconstrained"))


def test_path_less_slack():
    expect_error(slow("1e+30", "0.2512"))


def test_missing_hold_line():
    changes = {os.path.join(REPORTS, "6_slack_slow.rpt"): "corner    slow\nsetup_ns  36.7093\n"}
    expect_error(changes)


def test_wrong_corner_name():
    changes = {os.path.join(REPORTS, "6_slack_slow.rpt"): slack_report("fast", "36.7093", "0.2512")}
    expect_error(changes)


def test_garbled_drc_line():
    changes = route(3, 0)
    changes[os.path.join(REPORTS, "5_route_drc.rpt")] = DRC_THREE.replace("bbox =", "box:")
    expect_error(changes)


def test_drc_entry_cut_short():
    changes = route(3, 0)
    changes[os.path.join(REPORTS, "5_route_drc.rpt")] = DRC_THREE.rsplit("\n", 2)[0] + "\n"
    expect_error(changes)


def test_garbled_metrics():
    expect_error({os.path.join(LOGS, "5_2_route.json"): '{"detailedroute__route__drc_errors": 0,'})


def test_missing_metric():
    changes = {os.path.join(LOGS, "6_report.json"): json.dumps({"finish__timing__setup__ws": 36.7})}
    expect_error(changes)


def test_negative_count():
    expect_error(route(-1, 0))


def test_text_count():
    expect_error(route("0", 0))


def main():
    suite = unittest.TestSuite(unittest.FunctionTestCase(item, description=name)
                               for name, item in globals().items()
                               if name.startswith("test_") and callable(item))
    result = unittest.TextTestRunner(verbosity=2).run(suite)
    sys.exit(0 if result.wasSuccessful() else 1)


if __name__ == "__main__":
    main()
