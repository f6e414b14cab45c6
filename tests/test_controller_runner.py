#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# test_controller_runner.py  -  tests of the controller runner's figures
# ---------------------------------------------------------------------------
import os
import subprocess
import tempfile
import unittest

ROOT   = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
RUNNER = os.path.join(ROOT, "tests", "controller", "run.sh")


# Exit status and output of the runner's figure mode on a log
def figure(name, text):
    with tempfile.TemporaryDirectory() as folder:
        log = os.path.join(folder, "run.log")
        with open(log, "w") as handle:
            handle.write(text)
        result = subprocess.run(["bash", RUNNER, "figure", name, log],
                                capture_output=True, text=True)
    return result.returncode, result.stdout.strip()


class Figure(unittest.TestCase):

    def test_known_count(self):
        log = "FAIL typical at 0.0%: code outside the bound\ncases 409\nfailures = 3\n"
        self.assertEqual(figure("failures", log), (0, "3"))

    def test_zero_is_a_figure(self):
        self.assertEqual(figure("unknown_outputs", "31 resets\nunknown_outputs = 0\n"), (0, "0"))

    def test_larger_count(self):
        self.assertEqual(figure("failures", "failures = 151\n"), (0, "151"))

    def test_missing_line(self):
        status, output = figure("failures", "cases 409\n$finish called\n")
        self.assertNotEqual(status, 0)
        self.assertEqual(output, "")

    def test_other_name_only(self):
        status, output = figure("failures", "icarus_failures = 2\nfailures_seen = 4\n")
        self.assertNotEqual(status, 0)
        self.assertEqual(output, "")

    def test_garbled_numbers(self):
        for value in ["3x", "", "-1", "1.5", "three", "3 4", "0x10", "3\r"]:
            with self.subTest(value=value):
                status, output = figure("failures", "failures = %s\n" % value)
                self.assertNotEqual(status, 0)
                self.assertEqual(output, "")

    def test_two_lines(self):
        status, output = figure("failures", "failures = 0\nfailures = 2\n")
        self.assertNotEqual(status, 0)
        self.assertEqual(output, "")

    def test_missing_log(self):
        result = subprocess.run(["bash", RUNNER, "figure", "failures",
                                 os.path.join(ROOT, "build", "no_such_folder", "run.log")],
                                capture_output=True, text=True)
        self.assertNotEqual(result.returncode, 0)
        self.assertEqual(result.stdout, "")


# Stand-ins for the simulators: each run prints the figure that its
# environment variable gives, or exits 3 where that is "crash"
FAKE_IVERILOG = """#!/usr/bin/env bash
while [ $# -gt 0 ]; do
    case $1 in
        -o) out=$2; shift ;;
        *reset_tb.sv) kind=reset ;;
    esac
    shift
done
echo "${kind:-bench}" > "$out"
"""

FAKE_VVP = """#!/usr/bin/env bash
if [ "$(cat "$2")" = reset ]; then value=$FAKE_RESET; name=unknown_outputs
else value=$FAKE_ICARUS; name=failures; fi
[ "$value" = crash ] && exit 3
echo "$name = $value"
"""

FAKE_VERILATOR = """#!/usr/bin/env bash
while [ $# -gt 0 ]; do
    case $1 in
        -Mdir) folder=$2; shift ;;
        -o) name=$2; shift ;;
    esac
    shift
done
mkdir -p "$folder"
printf '#!/usr/bin/env bash\\n[ "$FAKE_VERILATOR" = crash ] && exit 3\\necho "failures = $FAKE_VERILATOR"\\n' > "$folder/$name"
chmod +x "$folder/$name"
"""


def run_with_fakes(icarus, verilator, reset):
    with tempfile.TemporaryDirectory() as folder:
        tools = {}
        for name, text in [("iverilog", FAKE_IVERILOG), ("vvp", FAKE_VVP),
                           ("verilator", FAKE_VERILATOR)]:
            tools[name] = os.path.join(folder, name)
            with open(tools[name], "w") as handle:
                handle.write(text)
            os.chmod(tools[name], 0o755)
        environment = dict(os.environ, IVERILOG=tools["iverilog"], VVP=tools["vvp"],
                           VERILATOR=tools["verilator"],
                           CONTROLLER_OUT=os.path.join(folder, "out"),
                           FAKE_ICARUS=icarus, FAKE_VERILATOR=verilator, FAKE_RESET=reset)
        result = subprocess.run(["bash", RUNNER], capture_output=True, text=True,
                                env=environment)
    return result.returncode, result.stdout.splitlines()


class Runner(unittest.TestCase):

    def test_sum_of_unequal_counts(self):
        self.assertEqual(run_with_fakes("2", "5", "1"),
                         (0, ["icarus_failures = 2", "verilator_failures = 5",
                              "failures = 7", "unknown_outputs = 1"]))
        self.assertEqual(run_with_fakes("5", "2", "0"),
                         (0, ["icarus_failures = 5", "verilator_failures = 2",
                              "failures = 7", "unknown_outputs = 0"]))

    def test_crashed_simulator(self):
        status, lines = run_with_fakes("2", "crash", "0")
        self.assertNotEqual(status, 0)
        self.assertEqual(lines, ["icarus_failures = 2", "unknown_outputs = 0"])

    def test_garbled_count(self):
        status, lines = run_with_fakes("2x", "0", "0")
        self.assertNotEqual(status, 0)
        self.assertEqual(lines, ["verilator_failures = 0", "unknown_outputs = 0"])

    def test_crashed_reset_test(self):
        status, lines = run_with_fakes("0", "0", "crash")
        self.assertNotEqual(status, 0)
        self.assertEqual(lines, ["icarus_failures = 0", "verilator_failures = 0",
                                 "failures = 0"])

    # A missing simulator stops the runner before any build, with no figure
    def test_missing_simulator(self):
        with tempfile.TemporaryDirectory() as folder:
            environment = dict(os.environ, VERILATOR=os.path.join(folder, "verilator"),
                               CONTROLLER_OUT=os.path.join(folder, "out"))
            result = subprocess.run(["bash", RUNNER], capture_output=True, text=True,
                                    env=environment)
        self.assertNotEqual(result.returncode, 0)
        self.assertNotIn("failures", result.stdout)
        self.assertNotIn("unknown_outputs", result.stdout)


if __name__ == "__main__":
    unittest.main()
