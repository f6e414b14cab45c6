#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# test_model.py  -  known answers of the model and its bench's arithmetic
# ---------------------------------------------------------------------------
import math
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import model as bench  # noqa: E402

# ideal ramp: 30 nA into 5 pF, 6 mV/us, the reference in 1,000 half periods;
# an even offset and delay, which cancel, keep the ground crossing 5.13 us
# after release, as a working comparator's
IDEAL = {
    "vref_v": 0.375, "vref_tau_us": 0.3,
    "ramp_current_na": 30.0, "ramp_conductance_ns": 0.0,
    "ramp_capacitance_pf": 5.0, "ramp_start_mv": 0.0,
    "offset_ground_mv": 30.0, "offset_reference_mv": 30.0,
    "delay_ground_ns": 130.0, "delay_reference_ns": 130.0,
    "fall_delay_ns": 0.0, "step_delay_ns": 0.0,
}
IDEAL_SPAN_HALVES = 1000
FRACTIONS = [0.1, 0.25, 0.5, 0.75, 0.9]


class ModelRun:
    """The model and the controller in Icarus, built once."""

    folder = Path(tempfile.mkdtemp(prefix="sopra_model_test_"))
    image = folder / "model.vvp"

    @classmethod
    def build(cls):
        if not cls.image.exists():
            subprocess.run(["iverilog", "-g2012", "-I", str(ROOT / "model"), "-o", str(cls.image),
                            str(ROOT / "model" / "sopra_adc_model.sv"),
                            str(ROOT / "model" / "sopra_model_tb.sv"),
                            str(ROOT / "rtl" / "sopra_ctrl.sv")], check=True)

    @classmethod
    def run(cls, parameter_text, fractions, name):
        cls.build()
        parameters = cls.folder / f"{name}.txt"
        parameters.write_text(parameter_text)
        fraction_file = cls.folder / f"{name}_fractions.txt"
        fraction_file.write_text("".join(f"{f}\n" for f in fractions))
        return subprocess.run(["vvp", "-n", str(cls.image), f"+parameters={parameters}",
                               f"+fractions={fraction_file}"], capture_output=True, text=True)

    @classmethod
    def results(cls, parameters, fractions, name):
        text = "".join(f"{key} {value}\n" for key, value in parameters.items())
        run = cls.run(text, fractions, name)
        if run.returncode != 0:
            raise AssertionError(run.stdout + run.stderr)
        return bench.read_results(run.stdout, len(fractions))


class TestModel(unittest.TestCase):

    def test_ideal_ramp_gives_ideal_code(self):
        # two stamps of one half period each, and the rounding
        tolerance = 0.5 + 2 * 256 / IDEAL_SPAN_HALVES
        for fraction, code, overflow, n0, n1, n2 in ModelRun.results(IDEAL, FRACTIONS, "ideal"):
            self.assertEqual(overflow, 0)
            self.assertAlmostEqual(n2 - n0, IDEAL_SPAN_HALVES, delta=2)
            self.assertLessEqual(abs(code - 256 * fraction), tolerance, f"at {fraction}")

    def test_doubled_current_keeps_code(self):
        # 24 and 48 nA: spans of 1,250 and 625 half periods, both inside the
        # controller's 128 to 1,400
        single_current = dict(IDEAL, ramp_current_na=24.0)
        doubled = dict(IDEAL, ramp_current_na=48.0)
        single = ModelRun.results(single_current, FRACTIONS, "single")
        double = ModelRun.results(doubled, FRACTIONS, "double")
        for one, two in zip(single, double):
            self.assertLessEqual(abs(one[1] - two[1]), 1, f"at {one[0]}")
            self.assertAlmostEqual((two[5] - two[3]) / (one[5] - one[3]), 0.5, delta=0.01)

    def test_comparator_high_at_release_overflows(self):
        # a threshold below the held ramp: the mux steps at release, n0 is
        # under 4 half periods, and the conversion ends in overflow
        low = dict(IDEAL, offset_ground_mv=-5.0)
        result = ModelRun.results(low, [0.5], "high_at_release")[0]
        self.assertLess(result[3], 4)
        self.assertEqual(result[2], 1)
        self.assertEqual(result[1], 255)

    def test_crossings_line(self):
        # 6 mV/us: 30 mV in 5 us and 405 mV in 67.5 us, each with 130 ns of delay
        run = ModelRun.run("".join(f"{key} {value}\n" for key, value in IDEAL.items()),
                           [0.5], "crossings")
        ground, reference = bench.read_crossings(run.stdout)
        self.assertAlmostEqual(ground, 5130.0, places=3)
        self.assertAlmostEqual(reference, 67630.0, places=3)

    def test_offset_sign_moves_raw_counts(self):
        # 20 mV at 6 mV/us is 3.33 us, 53.3 half periods
        shift = 20e-3 / 6e-3 * 1e3 / 62.5
        fractions = [0.5]
        plain = ModelRun.results(IDEAL, fractions, "offset_zero")[0]
        for sign, name in [(+1, "offset_positive"), (-1, "offset_negative")]:
            shifted = dict(IDEAL, offset_ground_mv=IDEAL["offset_ground_mv"] + sign * 20.0,
                           offset_reference_mv=IDEAL["offset_reference_mv"] + sign * 20.0)
            result = ModelRun.results(shifted, fractions, name)[0]
            self.assertAlmostEqual(result[4] - plain[4], sign * shift, delta=2, msg=name)

    def test_bow_lowers_code_in_mid_range(self):
        # G v / I of 5% at the reference: the ramp slows near the top, so it
        # reaches mid-range early and mid-range codes read low
        bowed = dict(IDEAL, ramp_conductance_ns=0.05 * 30.0 / 0.375)
        plain = ModelRun.results(IDEAL, [0.5], "unbowed")[0]
        result = ModelRun.results(bowed, [0.5], "bowed")[0]
        self.assertLess(result[1], plain[1])

    def test_bad_parameter_files_fail(self):
        lines = [f"{key} {value}" for key, value in IDEAL.items()]
        cases = {
            "missing_name": "\n".join(lines[:-1]),
            "garbled_value": "\n".join(lines[:3] + ["ramp_capacitance_pf 5p"] + lines[4:]),
            "unknown_name": "\n".join(lines + ["ramp_slope 6"]),
            "twice": "\n".join(lines + [lines[0]]),
            "three_words": "\n".join(lines[:1] + ["vref_tau_us 0.3 us"] + lines[2:]),
            "empty": "",
        }
        for name, text in cases.items():
            run = ModelRun.run(text + "\n", [0.5], name)
            self.assertNotEqual(run.returncode, 0, name)
            self.assertNotIn("result", run.stdout, name)

    def test_missing_parameter_file_fails(self):
        ModelRun.build()
        fraction_file = ModelRun.folder / "missing_fractions.txt"
        fraction_file.write_text("0.5\n")
        run = subprocess.run(["vvp", "-n", str(ModelRun.image),
                              f"+parameters={ModelRun.folder / 'none.txt'}",
                              f"+fractions={fraction_file}"], capture_output=True, text=True)
        self.assertNotEqual(run.returncode, 0)
        self.assertNotIn("result", run.stdout)


class TestBenchArithmetic(unittest.TestCase):

    def test_ramp_parameters_known_answer(self):
        # C dv/dt = I - G v from 1 mV: the level after 1 us, and the held currents
        current, conductance, capacitance, start = 33.0, 0.5, 5.0, 1.0e-3
        level_low, level_high, early_ns = 0.05, 0.35, 1000.0
        low = current - conductance * level_low
        high = current - conductance * level_high
        settle = current / conductance
        early_v = settle + (start - settle) * math.exp(-conductance * early_ns / 1e6 / capacitance)
        found = bench.ramp_parameters(low, high, level_low, level_high, capacitance,
                                      early_ns, early_v)
        self.assertAlmostEqual(found["ramp_current_na"], current, places=9)
        self.assertAlmostEqual(found["ramp_conductance_ns"], conductance, places=9)
        self.assertAlmostEqual(found["ramp_start_mv"], 1.0, places=6)

    def test_ramp_parameters_without_bow(self):
        # equal currents: a straight ramp, 30 nA into 5 pF is 6 mV/us
        found = bench.ramp_parameters(30.0, 30.0, 0.05, 0.35, 5.0, 1000.0, 6.5e-3)
        self.assertEqual(found["ramp_conductance_ns"], 0.0)
        self.assertAlmostEqual(found["ramp_start_mv"], 0.5, places=9)

    def test_ramp_parameters_refuse_bad_input(self):
        for args in [(-1.0, 30.0, 0.05, 0.35, 5.0, 1000.0, 6e-3),
                     (33.0, 32.9, 0.05, 0.35, 0.0, 1000.0, 6e-3),
                     (33.0, 32.9, 0.05, 0.35, 5.0, -1.0, 6e-3),
                     (33.0, 32.9, 0.35, 0.05, 5.0, 1000.0, 6e-3),
                     (33.0, 32.9, 0.05, 0.35, 5.0, 1000.0, 0.2)]:
            with self.assertRaises(bench.BenchError, msg=str(args)):
                bench.ramp_parameters(*args)

    def test_reference_counts(self):
        # 4 us to the ground crossing, 60 us to the reference: 448 counts
        self.assertAlmostEqual(bench.reference_counts(4000.0, 60000.0), 448.0)
        # picoamperes: millions of counts, a figure all the same
        self.assertGreater(bench.reference_counts(1.0e6, 1.0e12), 1.0e6)
        with self.assertRaises(bench.BenchError):
            bench.reference_counts(4000.0, None)

    def test_read_crossings(self):
        self.assertEqual(bench.read_crossings("x\ncrossings 4000.5 60000.25\n"),
                         (4000.5, 60000.25))
        self.assertEqual(bench.read_crossings("crossings 4000.5 -1.000\n"), (4000.5, None))
        for text in ["", "crossings 4000.5\n", "crossings 4000.5 sixty\n",
                     "crossings 1 2\ncrossings 1 2\n", "crossings -5 60000\n",
                     "crossings nan 60000\n"]:
            with self.assertRaises(bench.BenchError, msg=repr(text)):
                bench.read_crossings(text)

    def test_read_transistor_stamps(self):
        line = "stamps n0 69 n1 146 n2 835, code 27, valid 1, overflow 0\n"
        self.assertEqual(bench.read_transistor_stamps(line + "converted = 1\n"),
                         (69, 146, 835, 27))
        self.assertIsNone(bench.read_transistor_stamps(line + "converted = 0\n"))
        for text in ["converted = 1\n", line, line + line + "converted = 1\n",
                     "stamps n0 69 n1 x n2 835, code 27\nconverted = 1\n"]:
            with self.assertRaises(bench.BenchError, msg=repr(text)):
                bench.read_transistor_stamps(text)

    def test_largest_difference_both_orders(self):
        self.assertEqual(bench.largest_difference([26, 128, 230], [25, 128, 232]), 2)
        self.assertEqual(bench.largest_difference([25, 128, 232], [26, 128, 230]), 2)
        self.assertEqual(bench.largest_difference([26, 130, 230], [26, 128, 230]), 2)
        for model, transistor in [([], []), ([26, 128], [26, 128, 230])]:
            with self.assertRaises(bench.BenchError):
                bench.largest_difference(model, transistor)

    def test_integral_nonlinearity(self):
        sweep = [(k + 0.5) / 4096 for k in range(4096)]

        def codes(shifts):
            # code = number of transitions at or below the fraction
            transitions = [(k - 0.5 + shifts.get(k, 0.0)) / 256 for k in range(1, 256)]
            return [sum(1 for t in transitions if t <= f) for f in sweep]

        self.assertAlmostEqual(bench.integral_nonlinearity(sweep, codes({})), 0.0, delta=1 / 16)
        self.assertAlmostEqual(bench.integral_nonlinearity(sweep, codes({100: 0.25})),
                               0.25, delta=1 / 16)
        self.assertAlmostEqual(bench.integral_nonlinearity(sweep, codes({200: -0.25})),
                               0.25, delta=1 / 16)

        # the worst of unequal errors, in both orders
        self.assertAlmostEqual(bench.integral_nonlinearity(sweep, codes({100: 0.25, 200: -0.375})),
                               0.375, delta=1 / 16)
        self.assertAlmostEqual(bench.integral_nonlinearity(sweep, codes({100: -0.375, 200: 0.25})),
                               0.375, delta=1 / 16)

        # a code never reached, or a sweep out of order
        with self.assertRaises(bench.BenchError):
            bench.integral_nonlinearity(sweep, [min(code, 254) for code in codes({})])
        with self.assertRaises(bench.BenchError):
            bench.integral_nonlinearity(list(reversed(sweep)), codes({}))

    def test_read_figures(self):
        text = "vref_v = 0.371\nnoise\noffset_ground_mv = 26.7\n"
        self.assertEqual(bench.read_figures(text, ["vref_v", "offset_ground_mv"]),
                         {"vref_v": 0.371, "offset_ground_mv": 26.7})
        with self.assertRaises(bench.BenchError):
            bench.read_figures(text, ["vref_v", "delay_ground_ns"])
        with self.assertRaises(bench.BenchError):
            bench.read_figures("vref_v = 0.3x1\n", ["vref_v"])
        with self.assertRaises(bench.BenchError):
            bench.read_figures("vref_v = nan\n", ["vref_v"])

    def test_read_results(self):
        line = "result 0.500000 128 0 68 442 817\n"
        self.assertEqual(bench.read_results(line, 1), [(0.5, 128, 0, 68, 442, 817)])
        with self.assertRaises(bench.BenchError):
            bench.read_results(line, 2)
        with self.assertRaises(bench.BenchError):
            bench.read_results("result 0.5 12x 0 68 442 817\n", 1)


if __name__ == "__main__":
    unittest.main()
