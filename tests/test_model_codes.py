# ============================================================================
# test_model_codes.py : rotator phase of controls and code averages
# ============================================================================

import unittest

import model_cases  # noqa: F401  (puts the project on the path)
from model.codes import (PARITY_WEIGHT, UNIT_WEIGHTS, circular_mean, controls, pair_weights, phase_code,
                         unwrapped_mean)


class PhaseOfCodes(unittest.TestCase):
    def test_unit_weights(self):
        self.assertAlmostEqual(sum(UNIT_WEIGHTS) + PARITY_WEIGHT, 1.0, places=12)
        self.assertAlmostEqual(UNIT_WEIGHTS[0], 0.0468, places=4)
        self.assertAlmostEqual(min(UNIT_WEIGHTS), 0.0246, places=4)
        self.assertEqual(UNIT_WEIGHTS[0], PARITY_WEIGHT)

    def test_codes_sit_on_their_phase(self):
        for code in (0, 8, 24, 32, 64, 96, 127):
            with self.subTest(code=code):
                self.assertAlmostEqual(phase_code(controls(code)), code, places=9)

    def test_every_code_and_one_unit_a_step(self):
        for code in range(128):
            self.assertAlmostEqual(phase_code(controls(code)), code, places=9)
            units, parity, _, _ = controls(code)
            next_units, next_parity, _, _ = controls((code + 1) % 128)
            moved = bin(units ^ next_units).count("1") + (parity != next_parity)
            self.assertEqual(moved, 1, f"code {code} to {(code + 1) % 128}")

    def test_quadrant_signs(self):
        self.assertEqual(controls(40)[2:], (0, 1))
        self.assertEqual(controls(72)[2:], (0, 0))
        self.assertEqual(controls(104)[2:], (1, 0))
        self.assertEqual(controls(8)[2:], (1, 1))

    def test_idle_pair_sign_does_not_matter(self):
        # entering a boundary code the unit moves first and the sign follows
        units, parity, sign_a, sign_b = controls(32)
        self.assertAlmostEqual(phase_code((units, parity, 1 - sign_a, sign_b)), 32, places=9)
        units, parity, sign_a, sign_b = controls(64)
        self.assertAlmostEqual(phase_code((units, parity, sign_a, 1 - sign_b)), 64, places=9)
        units, parity, sign_a, sign_b = controls(0)
        self.assertAlmostEqual(phase_code((units, parity, sign_a, 1 - sign_b)), 0, places=9)

    def test_sign_ahead_of_its_unit(self):
        # 33 -> 32 -> 31 with code 32's sign on pair a at 31 sits at code 33
        units, parity, _, sign_b = controls(31)
        self.assertAlmostEqual(phase_code((units, parity, 0, sign_b)), 33, places=9)
        # 97 -> 96 -> 95 with code 96's sign on pair a at 95 sits at code 97
        units, parity, _, sign_b = controls(95)
        self.assertAlmostEqual(phase_code((units, parity, 1, sign_b)), 97, places=9)

    def test_invalid_state_maps_between_codes(self):
        units, parity, sign_a, sign_b = controls(40)
        weight_a, weight_b = pair_weights((units, parity, sign_a, sign_b))
        self.assertAlmostEqual(weight_a + weight_b, 1.0, places=12)
        halfway = phase_code((units | 1 << 30, parity, sign_a, sign_b))
        self.assertTrue(39.0 < halfway < 41.0)

    def test_out_of_range(self):
        with self.assertRaises(ValueError):
            controls(128)
        with self.assertRaises(ValueError):
            phase_code((1 << 31, 0, 1, 1))


class CodeAverages(unittest.TestCase):
    def test_mean_across_the_wrap(self):
        codes = [126] * 80 + [127] * 80 + [0] * 48 + [1] * 48
        self.assertEqual(circular_mean(codes), 127)
        self.assertAlmostEqual(unwrapped_mean(codes), 127.25)
        self.assertNotEqual(round(sum(codes) / len(codes)), 127)

    def test_both_orders(self):
        self.assertAlmostEqual(unwrapped_mean([1] * 48 + [0] * 48 + [127] * 80 + [126] * 80), 127.25 - 128)
        self.assertEqual(circular_mean([1] * 48 + [0] * 48 + [127] * 80 + [126] * 80), 127)
        self.assertEqual(circular_mean([3, 4, 4, 4]), 4)
        self.assertEqual(circular_mean([4, 4, 4, 3]), 4)

    def test_half_rounds_up(self):
        self.assertEqual(circular_mean([10, 11]), 11)
        self.assertEqual(circular_mean([127, 0]), 0)

    def test_bad_codes(self):
        with self.assertRaises(ValueError):
            circular_mean([])
        with self.assertRaises(ValueError):
            circular_mean([5, 128])
        with self.assertRaises(ValueError):
            circular_mean([-1, 5])


if __name__ == "__main__":
    unittest.main()
