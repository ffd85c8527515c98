# ============================================================================
# test_model_eye.py : known answers of the pattern and peak-distortion eyes
# ============================================================================

import unittest

import numpy as np

import model_cases  # noqa: F401  (puts the project on the path)
from model.eye import fold, opening, pattern_eye, peak_distortion
from model.patterns import prbs7_bits
from model.pulses import pulse_signal

POINTS = 128
BITS   = prbs7_bits(1, 140)


def pulse_eye(pulse, before, reference, anchor):
    """Eye of PRBS7 bits through a pulse, read on bits 6 to 133."""
    signal = pulse_signal(pulse, BITS, before, POINTS, len(BITS) * POINTS) - reference
    return pattern_eye(signal, BITS[6:133], 6 * POINTS, POINTS, anchor)


def trapezoid(start, edge):
    """A 1 UI pulse with linear edges edge samples long, from sample start."""
    samples = np.arange(4 * POINTS, dtype=float)
    return np.clip((samples - start) / edge, 0, 1) - np.clip((samples - start - POINTS) / edge, 0, 1)


class PatternEye(unittest.TestCase):
    def test_rectangular_pulse(self):
        eye = pulse_eye(trapezoid(POINTS, 4), POINTS, 0.5, POINTS / 2)
        self.assertAlmostEqual(eye.width_ui, 1.0, places=9)
        self.assertAlmostEqual(eye.height, 1.0, places=9)

    def test_rectangular_pulse_reference_off_centre(self):
        # rising edges cross 0.3 at 0.3 of their 4 samples, falling ones at 0.7
        eye = pulse_eye(trapezoid(POINTS, 4), POINTS, 0.3, POINTS / 2)
        self.assertAlmostEqual(eye.width_ui, 1.0 - 0.4 * 4 / POINTS, places=9)
        self.assertAlmostEqual(eye.height, 0.6, places=9)

    def test_triangle_pulse(self):
        # peak 1 at one UI after the boundary, base +-1.5 UI: neighbours add
        # 1/3 each, so the worst 0 is 2/3 and the worst 1 falls 1/1.5 per UI
        times = np.arange(5 * POINTS) / POINTS - 1.0
        pulse = np.clip(1 - np.abs(times - 1.0) / 1.5, 0, None)
        eye = pulse_eye(pulse, POINTS, 0.75, POINTS)
        self.assertAlmostEqual(eye.width_ui, 0.75, places=6)
        self.assertAlmostEqual(eye.height, 2 * (0.75 - 2 / 3), places=6)
        self.assertAlmostEqual(eye.centre, POINTS, places=6)

    def test_centre_found_from_a_poor_anchor(self):
        eye = pulse_eye(trapezoid(POINTS + 40, 4), POINTS, 0.5, 10)
        self.assertAlmostEqual(eye.width_ui, 1.0, places=9)
        self.assertAlmostEqual(eye.centre, 40 + 2 + POINTS / 2, places=9)


    def test_unsettled_fold_fails(self):
        # the poor anchor needs several passes, so one or two must give no centre
        pulse = trapezoid(POINTS + 40, 4)
        signal = pulse_signal(pulse, BITS, POINTS, POINTS, len(BITS) * POINTS) - 0.5
        for passes in (1, 2):
            with self.subTest(passes=passes), self.assertRaises(ValueError):
                pattern_eye(signal, BITS[6:133], 6 * POINTS, POINTS, 10, passes=passes)
        eye = pattern_eye(signal, BITS[6:133], 6 * POINTS, POINTS, 10)
        self.assertAlmostEqual(eye.centre, 40 + 2 + POINTS / 2, places=9)


class Opening(unittest.TestCase):
    def test_worst_bit_first_or_last(self):
        signal = np.concatenate([np.full(POINTS, value) for value in (0.9, -1, 1, -1, 1, -0.8)])
        bits = [1, 0, 1, 0, 1, 0]
        lowest_one, highest_zero = fold(signal, bits, 0, POINTS)
        self.assertTrue(np.allclose(lowest_one, 0.9) and np.allclose(highest_zero, -0.8))
        self.assertAlmostEqual(opening(lowest_one, highest_zero, POINTS).height, 1.6)
        lowest_one, highest_zero = fold(signal[::-1].copy(), bits[::-1], 0, POINTS)
        self.assertTrue(np.allclose(lowest_one, 0.9) and np.allclose(highest_zero, -0.8))

    def test_smaller_margin_sets_the_height(self):
        self.assertAlmostEqual(opening([0.3] * 8, [-0.5] * 8, 8).height, 0.6)
        self.assertAlmostEqual(opening([0.5] * 8, [-0.3] * 8, 8).height, 0.6)

    def test_interpolated_edges(self):
        phase = np.arange(POINTS)
        lowest_one = 1 - np.abs(phase - 64) / 32.0
        highest_zero = -np.ones(POINTS)
        found = opening(lowest_one, highest_zero, POINTS)
        self.assertAlmostEqual(found.width_ui, 64 / POINTS, places=9)
        self.assertAlmostEqual(found.middle, 64, places=9)

    def test_longest_run_wins(self):
        margin = np.full(POINTS, -1.0)
        margin[5:15] = 1.0
        margin[60:100] = 1.0
        found = opening(margin, -margin, POINTS)
        self.assertTrue(60 <= found.middle <= 100)

    def test_closed_eye(self):
        found = opening([-0.1] * POINTS, [0.2] * POINTS, POINTS)
        self.assertEqual(found.width_ui, 0.0)
        self.assertAlmostEqual(found.height, -0.4)

    def test_fold_needs_both_values(self):
        with self.assertRaises(ValueError):
            fold(np.zeros(4 * POINTS), [1, 1, 1], 0, POINTS)
        with self.assertRaises(ValueError):
            fold(np.zeros(2 * POINTS), [1, 0, 1], 0, POINTS)


class PeakDistortion(unittest.TestCase):
    @staticmethod
    def cursors(pre, main, post):
        # flat cursors over each UI: bit k's pulse spans k-1..k+2 UI
        return np.repeat([0.0, pre, main, post, 0.0], POINTS)

    def test_two_cursors(self):
        # worst 1 = 1.0 - 0.1 = 0.9, worst 0 = 0.3, reference 0.5
        pulse = self.cursors(-0.1, 1.0, 0.3)
        eye = peak_distortion(pulse, 2 * POINTS, POINTS, POINTS / 2, 0.0, reference=0.5)
        self.assertGreater(eye.width_ui, 0.99)
        self.assertAlmostEqual(eye.height, 0.4, places=9)

    def test_two_cursors_swapped(self):
        pulse = self.cursors(0.3, 1.0, -0.1)
        eye = peak_distortion(pulse, 2 * POINTS, POINTS, POINTS / 2, 0.0, reference=0.5)
        self.assertAlmostEqual(eye.height, 0.4, places=9)
        eye = peak_distortion(pulse, 2 * POINTS, POINTS, POINTS / 2, 0.0, reference=0.65)
        self.assertAlmostEqual(eye.height, 0.5, places=9)

    def test_pattern_eye_meets_peak_distortion(self):
        pulse = self.cursors(-0.1, 1.0, 0.3)
        peak = peak_distortion(pulse, 2 * POINTS, POINTS, POINTS / 2, 0.0, reference=0.5)
        eye = pulse_eye(pulse, 2 * POINTS, 0.5, POINTS / 2)
        self.assertAlmostEqual(eye.height, peak.height, places=9)

    def test_neighbours_and_bounce(self):
        pulse = self.cursors(0.0, 1.0, 0.0)
        neighbour = self.cursors(0.05, -0.02, 0.0)
        eye = peak_distortion(pulse, 2 * POINTS, POINTS, POINTS / 2, 0.0, neighbours=(neighbour, neighbour),
                              bounce_down=0.01, bounce_up=0.03, reference=0.5)
        # worst 1 = 1 - 2*0.02 - 0.01, worst 0 = 2*0.05 + 0.03
        self.assertAlmostEqual(eye.height, 2 * min(0.95 - 0.5, 0.5 - 0.13), places=9)

    def test_triangle(self):
        times = np.arange(5 * POINTS) / POINTS - 1.0
        pulse = np.clip(1 - np.abs(times - 1.0) / 1.5, 0, None)
        eye = peak_distortion(pulse, POINTS, POINTS, POINTS, 0.0, reference=0.75)
        self.assertAlmostEqual(eye.width_ui, 0.75, places=6)
        self.assertAlmostEqual(eye.height, 2 * (0.75 - 2 / 3), places=6)


if __name__ == "__main__":
    unittest.main()
