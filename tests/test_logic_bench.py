# ============================================================================
# test_logic_bench.py : checks of the logic bench against known answers
# ============================================================================

import random
import sys
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tb"))

import bench_checks as checks  # noqa: E402


def with_signs(word, sign_a, sign_b):
    return (word & ~0b11) | (sign_a << 1) | sign_b


class PhaseTest(unittest.TestCase):
    def test_every_code_maps_to_itself(self):
        for code in range(128):
            phase = checks.control_phase(checks.code_controls(code))
            self.assertAlmostEqual(checks.wrap_difference(phase, code), 0.0, places=9, msg=f"code {code}")

    def test_boundary_controls(self):
        # code 32: every unit and the parity unit on pair b, pair a negative
        units, parity, sign_a, sign_b = checks.split_controls(checks.code_controls(32))
        self.assertEqual((units, parity, sign_a, sign_b), ((1 << 31) - 1, 1, 0, 1))
        # code 96: pair b negative, all current on b, sign of a back to +
        self.assertAlmostEqual(checks.control_phase(checks.code_controls(96)), 96.0, places=9)

    def test_swapped_sign_moves_the_phase(self):
        word = checks.code_controls(10)
        self.assertAlmostEqual(checks.control_phase(with_signs(word, 1, 0)), 118.0, places=9)
        self.assertAlmostEqual(checks.control_phase(with_signs(word, 0, 1)), 54.0, places=9)

    def test_garbled_controls(self):
        with self.assertRaises(ValueError):
            checks.split_controls(1 << 34)
        with self.assertRaises(ValueError):
            checks.code_controls(128)


class CodeTest(unittest.TestCase):
    def test_peak_to_peak_across_the_wrap(self):
        self.assertEqual(checks.peak_to_peak([127, 0, 1, 0, 127]), 2)
        self.assertEqual(checks.peak_to_peak([30, 32, 34]), 4)

    def test_wrap_difference_both_orders(self):
        self.assertEqual(checks.wrap_difference(1, 127), 2)
        self.assertEqual(checks.wrap_difference(127, 1), -2)

    def test_empty_codes(self):
        with self.assertRaises(ValueError):
            checks.peak_to_peak([])


class VoteTest(unittest.TestCase):
    def test_early_and_late(self):
        # D0 = 0 and D1..D4 = 1: an edge sample still at 0 is early
        self.assertEqual(checks.word_vote(0b11110, 0b0000), (1, True))
        self.assertEqual(checks.word_vote(0b11110, 0b0001), (-1, True))

    def test_majority_and_tie(self):
        # edges between D0/D1 (rising) and D2/D3 (falling)
        self.assertEqual(checks.word_vote(0b00110, 0b0100), (1, True))
        self.assertEqual(checks.word_vote(0b00110, 0b0001), (-1, True))
        self.assertEqual(checks.word_vote(0b00110, 0b0000), (0, True))

    def test_no_transition(self):
        self.assertEqual(checks.word_vote(0b11111, 0b0101), (0, False))


class LoopDelayTest(unittest.TestCase):
    def setUp(self):
        rng = random.Random(3)
        self.votes = [rng.choice((-1, 0, 1)) for _ in range(2000)]

    def steps_after(self, lag):
        rng = random.Random(5)
        steps = [0] * len(self.votes)
        for n in range(lag, len(self.votes)):
            if self.votes[n - lag] and rng.random() < 0.2:
                steps[n] = self.votes[n - lag]
        return steps

    def test_known_lags(self):
        for lag in (2, 3, 5):
            found, agree, count = checks.loop_delay(self.votes, self.steps_after(lag))
            self.assertEqual(found, lag)
            self.assertEqual(agree, 1.0)
            self.assertGreater(count, 100)

    def test_garbled_inputs(self):
        with self.assertRaises(ValueError):
            checks.loop_delay(self.votes, self.steps_after(3)[:-1])
        with self.assertRaises(ValueError):
            checks.loop_delay(self.votes, [0] * len(self.votes))


class SequenceTest(unittest.TestCase):
    def good_up(self):
        # 30, 31, 32 with the old sign of a, 32 with the new sign, 33
        c = checks.code_controls
        return [c(30), c(31), with_signs(c(32), 1, 1), c(32), c(33)]

    def test_two_word_crossing_passes(self):
        self.assertEqual(checks.sequence_faults(self.good_up(), 1), [])
        self.assertEqual(checks.sequence_faults(list(reversed(self.good_up())), -1), [])

    def test_sign_with_the_unit_fails(self):
        c = checks.code_controls
        faults = checks.sequence_faults([c(30), c(31), c(32), c(33)], 1)
        self.assertTrue(any("sa changes" in f for f in faults), faults)

    def test_sign_a_word_late_going_down_fails(self):
        # 33 -> 32 -> 31 with 32's sign held at 31: the phase jumps to 33
        c = checks.code_controls
        late = [c(33), c(32), with_signs(c(31), 0, 1), c(31)]
        faults = checks.sequence_faults(late, -1)
        self.assertTrue(any("moves back" in f for f in faults), faults)

    def test_reversal_and_two_units(self):
        c = checks.code_controls
        self.assertTrue(checks.sequence_faults([c(10), c(11), c(10)], 1))
        self.assertTrue(any("2 units" in f for f in checks.sequence_faults([c(10), c(12)], 1)))

    def test_garbled_arguments(self):
        with self.assertRaises(ValueError):
            checks.sequence_faults(self.good_up(), 0)
        with self.assertRaises(ValueError):
            checks.sequence_faults([checks.code_controls(3)], 1)


class Prbs7Test(unittest.TestCase):
    def test_first_words(self):
        # x^7 + x^6 + 1 from seed 1, bit 0 sent first: 0000011000010100...
        self.assertEqual(checks.prbs7_words(1, 3), [0x2860, 0x689E, 0x7CAE])

    def test_period(self):
        words = checks.prbs7_words(9, 254)
        self.assertEqual(words[:127], words[127:])
        self.assertNotEqual(words[0], words[1])

    def test_bad_seed(self):
        with self.assertRaises(ValueError):
            checks.prbs7_words(0, 1)


if __name__ == "__main__":
    unittest.main()
