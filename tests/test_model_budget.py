# ============================================================================
# test_model_budget.py : budgets, error-rate estimate and the skew file
# ============================================================================

import contextlib
import io
import math
import pathlib
import shutil
import tempfile
import unittest

import model_cases as cases
from model import budget
from model.__main__ import main
from model.clock import ClockPath
from model.readers import ModelError
from model.skew import load_skews


class Skews(unittest.TestCase):
    def test_good_file(self):
        skews = load_skews(cases.CASES / "clock_skew_good.txt")
        self.assertEqual((skews.samples, skews.d_ps, skews.l_ps, skews.r_ps), (40, 16.0, 22.6, 22.6))

    def test_allocation_says_so(self):
        skews = load_skews(cases.CASES / "clock_skew_allocation.txt")
        self.assertEqual(skews.samples, 0)
        _, random, _ = budget.timing_terms(ClockPath.ideal(), skews)
        self.assertIn("not measured", random.source)

    def test_bad_files_fail(self):
        for name in ("clock_skew_negative.txt", "clock_skew_garbled.txt", "clock_skew_missing.txt",
                     "clock_skew_one_sample.txt"):
            with self.subTest(file=name), self.assertRaises(ModelError):
                load_skews(cases.CASES / name)


class Timing(unittest.TestCase):
    def test_allocations_give_the_table(self):
        deterministic, random, static = budget.timing_terms(ClockPath.ideal(), load_skews(
            cases.CASES / "clock_skew_good.txt"))
        values = {term.name: term.value for term in deterministic}
        self.assertAlmostEqual(values["quantisation"], 6.1035, places=3)
        self.assertAlmostEqual(values["dither"], 12.207, places=3)
        self.assertEqual(values["d_inl"], 0.0)
        self.assertAlmostEqual(static, math.sqrt(16 ** 2 + 2 * 11.3 ** 2), places=9)
        self.assertAlmostEqual(random.value, 26.6, delta=0.05)
        needed = budget.needed_eye_ps(deterministic, random)
        self.assertAlmostEqual(needed, 2 * (6.1035 * 2 + 12.207 + 8 + 26.61) + 30, delta=0.1)

    def test_clock_path_terms_enter(self):
        columns = {name: ClockPath.ideal().unwrapped[name][:-1] % 1562.5 for name in ClockPath.ideal().unwrapped}
        columns["d2"] = (columns["d2"] + 5.0) % 1562.5
        clock = ClockPath(columns, "test")
        deterministic, _, _ = budget.timing_terms(clock, load_skews(cases.CASES / "clock_skew_good.txt"))
        values = {term.name: term.value for term in deterministic}
        self.assertAlmostEqual(values["phase_skew"], 5.0, places=6)
        self.assertAlmostEqual(values["d_inl"], 2.5, places=6)


class ErrorRate(unittest.TestCase):
    def test_gaussian_tail(self):
        self.assertAlmostEqual(budget.q_log10(0.0), math.log10(0.5), places=9)
        self.assertAlmostEqual(budget.q_log10(1.0), math.log10(0.158655), places=5)
        self.assertAlmostEqual(budget.q_log10(7.034), -12.0, delta=0.01)
        exact = math.log10(0.5 * math.erfc(20 / math.sqrt(2)))
        self.assertAlmostEqual(budget.q_log10(20.0), exact, delta=0.005)
        self.assertAlmostEqual(budget.q_log10(40.0), -349.4, delta=0.1)

    def test_tails_add_in_either_order(self):
        # 14 ps of margin at 2 ps rms and 21 mV at 3 mV rms: both 7 sigma
        both = budget.error_rate_log10(14.0, 21.0)
        self.assertAlmostEqual(both, budget.q_log10(7.0) + math.log10(2), places=9)
        self.assertAlmostEqual(budget.error_rate_log10(14.0, 300.0), budget.q_log10(7.0), places=6)
        self.assertAlmostEqual(budget.error_rate_log10(300.0, 21.0), budget.q_log10(7.0), places=6)

    def test_no_margin_is_half(self):
        self.assertAlmostEqual(budget.error_rate_log10(-5.0, 500.0), math.log10(1 - 0.5 * math.erfc(2.5 / 2 ** 0.5)),
                               places=6)


class Command(unittest.TestCase):
    def setUp(self):
        self.folder = pathlib.Path(tempfile.mkdtemp())

    def tearDown(self):
        shutil.rmtree(self.folder)

    def run_eye(self, *extra):
        output = io.StringIO()
        errors = io.StringIO()
        with contextlib.redirect_stdout(output), contextlib.redirect_stderr(errors):
            status = main(["eye", "--corner-dir", str(self.folder), *extra])
        return status, output.getvalue(), errors.getvalue()

    def test_figures_of_a_synthetic_corner(self):
        cases.corner_folder(self.folder)
        status, output, _ = self.run_eye("--skews", str(cases.CASES / "clock_skew_good.txt"), "--prefix", "model_")
        self.assertEqual(status, 0)
        figures = dict(line.split(" = ") for line in output.splitlines() if " = " in line and
                       not line.startswith("model:"))
        self.assertEqual(float(figures["model_eye_width_ui"]), 1.0)
        self.assertEqual(float(figures["model_eye_height_mv"]), 1000.0)
        self.assertIn("model_ber_estimate_log10", figures)
        self.assertIn("from the Python model", output)
        self.assertIn("2.0 ps rms random jitter", output)

    def test_missing_skews_fail(self):
        cases.corner_folder(self.folder)
        status, _, errors = self.run_eye("--skews", str(self.folder / "clock_skew.txt"))
        self.assertEqual(status, 1)
        self.assertIn("no default", errors)

    def test_missing_corner_fails(self):
        status, _, errors = self.run_eye("--skews", str(cases.CASES / "clock_skew_good.txt"))
        self.assertEqual(status, 1)
        self.assertIn("corner.txt", errors)


if __name__ == "__main__":
    unittest.main()
