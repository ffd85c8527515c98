# ============================================================================
# test_drift_stimulus.py : edge drift and its centre errors in the logic bench
# ============================================================================

import math
import sys
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tb"))
sys.path.insert(0, str(ROOT))

import stimulus  # noqa: E402
from model.corner import Corner  # noqa: E402
from model.link import Link  # noqa: E402

CENTRE = 16                      # ideal corner: code 16 decides mid-bit
STEP   = 1562.5 / 128


def stairs(word):
    """One code later every 100 words."""
    return STEP * (word // 100)


class Shapes(unittest.TestCase):
    def test_ramp_turns(self):
        self.assertAlmostEqual(stimulus.ramp(150), STEP, places=9)
        self.assertAlmostEqual(stimulus.ramp(20000), STEP * 20000 / 150, places=6)
        self.assertAlmostEqual(stimulus.ramp(20150), STEP * 19850 / 150, places=6)
        self.assertAlmostEqual(stimulus.ramp(40000), 0.0, places=6)

    def test_wander(self):
        self.assertAlmostEqual(stimulus.wander(250), 1.5 * STEP, places=9)
        self.assertAlmostEqual(stimulus.wander(750), -1.5 * STEP, places=9)
        self.assertAlmostEqual(stimulus.wander(1000), 0.0, places=9)

    def test_steady_rate_and_turn(self):
        shape = stimulus.steady(100, 10000)
        self.assertAlmostEqual(shape(100), STEP, places=9)
        self.assertAlmostEqual(shape(10000), 100 * STEP, places=6)
        self.assertAlmostEqual(shape(10100), 99 * STEP, places=6)
        self.assertAlmostEqual(shape(20000), 0.0, places=6)
        with self.assertRaises(ValueError):
            stimulus.steady(0, 10000)

    def test_drift_starts_when_set(self):
        moving = stimulus.Drift(stimulus.ramp)
        self.assertEqual(moving(500), 0.0)
        moving.start = 400
        self.assertEqual(moving(399), 0.0)
        self.assertAlmostEqual(moving(550), STEP, places=9)


class GapsTest(unittest.TestCase):
    def words(self, gaps, count):
        return [gaps.word() for _ in range(count)]

    def test_idle_words_hold_the_last_level(self):
        plain = self.words(stimulus.Sent(4, stimulus.Command()), 60)
        gaps = stimulus.Gaps(stimulus.Sent(4, stimulus.Command()), data_words=8, idle_words=8)
        words = self.words(gaps, 4)
        gaps.begin(40)
        words += self.words(gaps, 56)
        self.assertEqual(words[:12], plain[:12])
        for n in range(12, 20):
            level = plain[11] >> 15 & 1
            self.assertEqual(words[n], 0xFFFF if level else 0, f"word {n}")
        self.assertEqual(words[20:28], plain[20:28])
        self.assertEqual(words[44:], plain[44:])

    def test_no_transition_in_an_idle_span(self):
        gaps = stimulus.Gaps(stimulus.Sent(7, stimulus.Command()), data_words=3, idle_words=5)
        gaps.begin(80)
        bits = []
        for value in self.words(gaps, 80):
            bits += [value >> j & 1 for j in range(16)]
        for block in range(10):
            idle = bits[(8 * block + 3) * 16 - 1:(8 * block + 8) * 16]
            self.assertEqual(len(set(idle)), 1, f"block {block}")

    def test_garbled_gaps(self):
        with self.assertRaises(ValueError):
            stimulus.Gaps(stimulus.Sent(0, stimulus.Command()), data_words=0)


class Errors(unittest.TestCase):
    def setUp(self):
        self.link = Link(Corner.ideal(), 0, seed=3)
        self.moving = stimulus.Drift(stairs)
        self.moving.start = 0

    def test_following_d_has_no_error(self):
        codes = [CENTRE + n // 100 for n in range(1000)]
        self.assertEqual(stimulus.span_errors(self.link, codes, self.moving, 0, 1000, 100), [0.0] * 10)
        self.assertAlmostEqual(stimulus.rms_error(self.link, codes, self.moving, 0), 0.0, places=9)

    def test_held_d_falls_behind(self):
        codes = [CENTRE] * 1000
        errors = stimulus.span_errors(self.link, codes, self.moving, 0, 1000, 100)
        for n, error in enumerate(errors):
            self.assertAlmostEqual(error, -n, places=9)
        # spans that straddle a step see its mean
        errors = stimulus.span_errors(self.link, codes, self.moving, 50, 1000, 100)
        self.assertAlmostEqual(errors[0], -0.5, places=9)
        self.assertEqual(len(errors), 9)
        expected = math.sqrt(sum(k * k for k in range(10)) / 10)
        self.assertAlmostEqual(stimulus.rms_error(self.link, codes, self.moving, 0), expected, places=9)

    def test_late_d_is_positive(self):
        codes = [CENTRE + 2 + n // 100 for n in range(400)]
        self.assertEqual(stimulus.span_errors(self.link, codes, self.moving, 0, 400, 200), [2.0, 2.0])
        self.assertAlmostEqual(stimulus.rms_error(self.link, codes, self.moving, 200), 2.0, places=9)

    def test_missing_or_garbled(self):
        with self.assertRaises(ValueError):
            stimulus.span_errors(self.link, [CENTRE] * 100, self.moving, 0, 100, 256)
        with self.assertRaises(ValueError):
            stimulus.rms_error(self.link, [CENTRE] * 100, self.moving, 100)
        with self.assertRaises(ValueError):
            stimulus.span_errors(self.link, [CENTRE] * 99 + [200], self.moving, 0, 100, 100)


if __name__ == "__main__":
    unittest.main()
