# ============================================================================
# test_model_budget.py : budgets, midpoint term and the sample readers
# ============================================================================

import contextlib
import io
import math
import pathlib
import shutil
import tempfile
import unittest

import numpy as np

import model_cases as cases
from model import budget
from model.__main__ import main
from model.clock import PERIOD_PS, ClockPath
from model.readers import ModelError
from model.sampler import load_sampler
from model.skew import load_skews, sigma_upper_factor


class Folder(unittest.TestCase):
    def setUp(self):
        self.folder = pathlib.Path(tempfile.mkdtemp())

    def tearDown(self):
        shutil.rmtree(self.folder)


# ----------------------------------------------------------------------------
# Readers of the mismatch samples
# ----------------------------------------------------------------------------
class Interval(unittest.TestCase):
    def test_upper_ends(self):
        # chi-square quantiles 23.654 (39) and 2.700 (9) at 2.5 %
        self.assertAlmostEqual(sigma_upper_factor(40), math.sqrt(39 / 23.654), delta=0.003)
        self.assertAlmostEqual(sigma_upper_factor(10), math.sqrt(9 / 2.700), delta=0.01)

    def test_one_sample_fails(self):
        with self.assertRaises(ModelError):
            sigma_upper_factor(1)


class Skews(Folder):
    def test_known_sigmas(self):
        cases.clock_samples(self.folder, 2.0, 3.0)
        skews = load_skews(self.folder)
        factor = sigma_upper_factor(40)
        self.assertEqual(skews.samples, 40)
        self.assertAlmostEqual(skews.sigma_d0_ps, 2.0, places=6)
        self.assertAlmostEqual(skews.sigma_duty_ps, math.sqrt(13), places=6)
        self.assertAlmostEqual(skews.d_ps, 3 * factor * 3 * math.sqrt(2), places=6)
        self.assertAlmostEqual(skews.l_ps, 3 * factor * 2 * math.sqrt(2), places=6)
        self.assertAlmostEqual(skews.r_ps, skews.l_ps, places=9)

    def test_swapped_sigmas(self):
        cases.clock_samples(self.folder, 3.0, 2.0)
        skews = load_skews(self.folder)
        factor = sigma_upper_factor(40)
        self.assertAlmostEqual(skews.d_ps, 3 * factor * 3 * math.sqrt(2), places=6)
        self.assertAlmostEqual(skews.l_ps, 3 * factor * 3 * math.sqrt(2), places=6)

    def test_duty_picked_when_largest(self):
        # D2 follows D0 with the opposite sign: D2 against D0 is twice the spread
        first, _ = cases.unit_patterns()
        with open(self.folder / "clock_samples.txt", "w") as handle:
            handle.write("sample rise_p_ps rise_n_ps\n")
            for k in range(40):
                handle.write(f"{k + 1} {5000 + 2 * first[k]:.10f} {4200 - 2 * first[k]:.10f}\n")
        self.assertAlmostEqual(load_skews(self.folder).d_ps, 3 * sigma_upper_factor(40) * 4.0, places=6)

    def test_bad_samples_fail(self):
        cases.clock_samples(self.folder, 2.0, 3.0)
        path = self.folder / "clock_samples.txt"
        lines = path.read_text().splitlines()
        broken = {
            "garbled": lines[:5] + [lines[5].replace(".", ".x", 1)] + lines[6:],
            "few":     lines[:7],
            "order":   lines[:3] + [lines[4], lines[3]] + lines[5:],
            "same":    ["sample rise_p_ps rise_n_ps"] + ["%d 5000 4200" % k for k in range(1, 41)],
        }
        for name, text in broken.items():
            with self.subTest(case=name):
                path.write_text("\n".join(text) + "\n")
                with self.assertRaises(ModelError):
                    load_skews(self.folder)

    def test_missing_samples_fail(self):
        with self.assertRaises(ModelError):
            load_skews(self.folder)


class Sampler(Folder):
    def test_known_sigma(self):
        cases.sampler_samples(self.folder, 4.0)
        sampler = load_sampler(self.folder)
        self.assertAlmostEqual(sampler.sigma_mv, 4.0, places=6)
        self.assertAlmostEqual(sampler.mean_mv, 1.5, places=6)
        self.assertAlmostEqual(sampler.offset_sigma_mv, 4.0 * sigma_upper_factor(40), places=6)
        self.assertEqual(sampler.resolve_ps, 342.0)
        self.assertEqual(sampler.resolve_mv, 25.0)

    def test_bad_inputs_fail(self):
        cases.sampler_samples(self.folder, 4.0, resolve="sampler_resolve_garbled.txt")
        with self.assertRaises(ModelError):
            load_sampler(self.folder)
        cases.sampler_samples(self.folder, 4.0)
        path = self.folder / "sampler_offsets.txt"
        path.write_text(path.read_text().replace("\n12 ", "\n12 nan #", 1))
        with self.assertRaises(ModelError):
            load_sampler(self.folder)
        (self.folder / "sampler_offsets.txt").unlink()
        with self.assertRaises(ModelError):
            load_sampler(self.folder)


# ----------------------------------------------------------------------------
# Midpoint term
# ----------------------------------------------------------------------------
def bowed(amplitude_ps, shift_ps=None):
    """Ideal clock path with a sine bow repeating every quadrant on every column."""
    ideal = ClockPath.ideal()
    codes = np.arange(128)
    columns = {}
    for name, column in ideal.unwrapped.items():
        columns[name] = (column[:-1] + amplitude_ps * np.sin(2 * np.pi * codes / 32)
                         + (shift_ps or {}).get(name, 0.0)) % PERIOD_PS
    return ClockPath(columns, "bowed")


class Midpoint(unittest.TestCase):
    def test_ideal_clock_has_none(self):
        errors = budget.midpoint_errors(ClockPath.ideal(), [8, 9, 10], -15, 14)
        self.assertTrue(all(abs(value) < 1e-9 for value in errors.values()))

    def test_quadrant_bow_thirty_codes_apart(self):
        # 10 ps x (1 - cos(2 pi 15/32)) at the bow's crest
        errors = budget.midpoint_errors(bowed(10.0), [8] * 200 + [7] * 56, -15, 15)
        self.assertAlmostEqual(errors[8], 10 * (1 - math.cos(2 * math.pi * 15 / 32)), places=6)
        self.assertAlmostEqual(errors[8], 19.8, delta=0.05)
        self.assertLess(abs(errors[7]), abs(errors[8]))
        self.assertAlmostEqual(budget.midpoint_errors(bowed(10.0), [24], -15, 15)[24], -errors[8], places=6)

    def test_side_skews_kept_with_sign(self):
        late_l = budget.midpoint_errors(bowed(0.0, {"l": 4.0}), [20], -15, 15)[20]
        late_r = budget.midpoint_errors(bowed(0.0, {"r": 6.0}), [20], -15, 15)[20]
        late_d = budget.midpoint_errors(bowed(0.0, {"d0": 4.0}), [20], -15, 15)[20]
        self.assertAlmostEqual(late_l, -2.0, places=6)
        self.assertAlmostEqual(late_r, -3.0, places=6)
        self.assertAlmostEqual(late_d, 4.0, places=6)

    def test_wraps_across_code_zero(self):
        errors = budget.midpoint_errors(bowed(0.0, {"d0": 3.0}), [126, 1], -15, 14)
        self.assertAlmostEqual(errors[126], 3.0, places=6)
        self.assertAlmostEqual(errors[1], 3.0, places=6)

    def test_bad_codes_fail(self):
        for codes in ([], [128], [3.5]):
            with self.subTest(codes=codes), self.assertRaises(ValueError):
                budget.midpoint_errors(ClockPath.ideal(), codes, -15, 15)


# ----------------------------------------------------------------------------
# Timing and voltage terms
# ----------------------------------------------------------------------------
class Terms(Folder):
    def setUp(self):
        super().setUp()
        cases.clock_samples(self.folder, 2.0, 3.0)
        cases.sampler_samples(self.folder, 4.0)
        self.skews = load_skews(self.folder)
        self.sampler = load_sampler(self.folder)

    def test_timing_terms(self):
        deterministic, random, static = budget.timing_terms(ClockPath.ideal(), self.skews, 19.8)
        values = {term.name: term.value for term in deterministic}
        self.assertAlmostEqual(values["quantisation"], 6.1035, places=3)
        self.assertAlmostEqual(values["dither"], 12.207, places=3)
        self.assertEqual(values["d_inl"], 0.0)
        self.assertEqual(values["midpoint"], 19.8)
        self.assertNotIn("lr_inl", values)
        self.assertAlmostEqual(static, math.hypot(self.skews.d_ps, self.skews.l_ps / 2, self.skews.r_ps / 2),
                               places=9)
        self.assertAlmostEqual(random.value, math.hypot(static, 14.0), places=9)
        self.assertIn("40 mismatch samples", random.source)
        self.assertIn("allocation", random.source)
        needed = budget.needed_eye_ps(deterministic, random)
        self.assertAlmostEqual(needed, 2 * (6.1035 * 2 + 19.8 + 12.207 + 8 + random.value) + 30, delta=0.01)

    def test_clock_path_terms_enter(self):
        columns = {name: ClockPath.ideal().unwrapped[name][:-1] % PERIOD_PS for name in ClockPath.ideal().unwrapped}
        columns["d2"] = (columns["d2"] + 5.0) % PERIOD_PS
        deterministic, _, _ = budget.timing_terms(ClockPath(columns, "test"), self.skews, 0.0)
        values = {term.name: term.value for term in deterministic}
        self.assertAlmostEqual(values["phase_skew"], 5.0, places=6)
        self.assertAlmostEqual(values["d_inl"], 2.5, places=6)

    def test_voltage_terms_follow_the_sampler(self):
        terms, shown = budget.voltage_terms(20.0, self.sampler)
        values = {term.name: term.value for term in terms}
        self.assertAlmostEqual(values["offset_noise"], math.hypot(7 * 4.0 * sigma_upper_factor(40), 21.0), places=6)
        self.assertEqual(values["sensitivity"], 25.0)
        self.assertIn("allocation", {term.name: term.source for term in terms}["vref"])
        self.assertEqual(shown.value, 20.0)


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


# ----------------------------------------------------------------------------
# Commands
# ----------------------------------------------------------------------------
class Command(Folder):
    def run_model(self, *arguments):
        output = io.StringIO()
        errors = io.StringIO()
        with contextlib.redirect_stdout(output), contextlib.redirect_stderr(errors):
            status = main(list(arguments))
        return status, output.getvalue(), errors.getvalue()

    def write_codes(self, codes):
        path = self.folder / "d_codes.txt"
        path.write_text("word d_code\n" + "".join(f"{k} {code}\n" for k, code in enumerate(codes)))
        return path

    def budget(self, codes=(9,) * 256):
        return self.run_model("budget", "--corner-dir", str(self.folder), "--d-codes", str(self.write_codes(codes)),
                              "--offset-l", "-15", "--offset-r", "14")

    def figures(self, output):
        return dict(line.split(" = ") for line in output.splitlines() if " = " in line and
                    not line.startswith("model:"))

    def test_eye_of_a_synthetic_corner(self):
        cases.corner_folder(self.folder)
        status, output, _ = self.run_model("eye", "--corner-dir", str(self.folder), "--prefix", "model_")
        self.assertEqual(status, 0)
        figures = self.figures(output)
        self.assertEqual(float(figures["model_eye_width_ui"]), 1.0)
        self.assertEqual(float(figures["model_eye_height_mv"]), 1000.0)
        self.assertNotIn("model_t_margin_ps", figures)
        self.assertIn("from the Python model", output)

    def test_budget_of_a_synthetic_corner(self):
        cases.corner_folder(self.folder)
        cases.clock_samples(self.folder, 2.0, 3.0)
        cases.sampler_samples(self.folder, 4.0)
        status, output, errors = self.budget()
        self.assertEqual(status, 0, errors)
        figures = self.figures(output)
        self.assertAlmostEqual(float(figures["d_skew_3sigma_ps"]), 3 * sigma_upper_factor(40) * 3 * math.sqrt(2),
                               delta=0.05)
        self.assertIn("t_margin_ps", figures)
        self.assertIn("t_midpoint_ps", figures)
        self.assertIn("ber_estimate_log10", figures)
        self.assertIn("2.0 ps rms random jitter", output)
        self.assertIn("allocations, not measured", output)

    def test_slow_sampler_stops_the_budget(self):
        cases.corner_folder(self.folder)
        cases.clock_samples(self.folder, 2.0, 3.0)
        cases.sampler_samples(self.folder, 4.0, resolve="sampler_resolve_slow.txt")
        status, output, errors = self.budget()
        self.assertEqual(status, 1)
        self.assertIn("612 ps", errors)
        self.assertNotIn("t_margin_ps", output)

    def test_missing_inputs_fail(self):
        cases.corner_folder(self.folder)
        cases.sampler_samples(self.folder, 4.0)
        status, _, errors = self.budget()
        self.assertEqual(status, 1)
        self.assertIn("clock_samples.txt", errors)
        cases.clock_samples(self.folder, 2.0, 3.0)
        status, _, errors = self.budget(codes=(9, 200))
        self.assertEqual(status, 1)
        self.assertIn("0..127", errors)

    def test_skews_without_the_logic(self):
        cases.clock_samples(self.folder, 2.0, 3.0)
        status, output, errors = self.run_model("skews", "--corner-dir", str(self.folder))
        self.assertEqual(status, 0, errors)
        figures = self.figures(output)
        factor = sigma_upper_factor(40)
        self.assertEqual(figures["skew_samples"], "40")
        self.assertAlmostEqual(float(figures["skew_sigma_d0_ps"]), 2.0, delta=0.005)
        self.assertAlmostEqual(float(figures["skew_sigma_d2_ps"]), 3.0, delta=0.005)
        self.assertAlmostEqual(float(figures["skew_sigma_duty_ps"]), math.sqrt(13), delta=0.005)
        self.assertAlmostEqual(float(figures["d_skew_3sigma_ps"]), 3 * factor * 3 * math.sqrt(2), delta=0.05)
        self.assertAlmostEqual(float(figures["l_skew_3sigma_ps"]), 3 * factor * 2 * math.sqrt(2), delta=0.05)
        self.assertIn("with no logic run", output)

    def test_skews_with_the_sigmas_swapped(self):
        cases.clock_samples(self.folder, 3.0, 2.0)
        status, output, errors = self.run_model("skews", "--corner-dir", str(self.folder), "--prefix", "model_")
        self.assertEqual(status, 0, errors)
        figures = self.figures(output)
        factor = sigma_upper_factor(40)
        self.assertAlmostEqual(float(figures["model_d_skew_3sigma_ps"]), 3 * factor * 3 * math.sqrt(2), delta=0.05)
        self.assertAlmostEqual(float(figures["model_r_skew_3sigma_ps"]), 3 * factor * 3 * math.sqrt(2), delta=0.05)

    def test_skews_of_missing_or_garbled_samples_fail(self):
        status, output, errors = self.run_model("skews", "--corner-dir", str(self.folder))
        self.assertEqual(status, 1)
        self.assertIn("clock_samples.txt", errors)
        self.assertNotIn("d_skew_3sigma_ps", output)
        cases.clock_samples(self.folder, 2.0, 3.0)
        path = self.folder / "clock_samples.txt"
        lines = path.read_text().splitlines()
        path.write_text("\n".join(lines[:4] + [lines[4].replace(".", ".x", 1)] + lines[5:]) + "\n")
        status, output, _ = self.run_model("skews", "--corner-dir", str(self.folder))
        self.assertEqual(status, 1)
        self.assertNotIn("d_skew_3sigma_ps", output)

    def test_missing_corner_fails(self):
        status, _, errors = self.run_model("eye", "--corner-dir", str(self.folder))
        self.assertEqual(status, 1)
        self.assertIn("corner.txt", errors)


if __name__ == "__main__":
    unittest.main()
