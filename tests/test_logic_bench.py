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


class SideTransitionTest(unittest.TestCase):
    def test_each_side_on_its_own_bits(self):
        # 1100 with D0 on the first 1: the bit before differs, the bit after not
        self.assertEqual(checks.side_transitions([0x3333] * 5), (5, 0))
        # 1001 with D0 on the first 1: the bit after differs, the bit before not
        self.assertEqual(checks.side_transitions([0x9999] * 5), (0, 5))

    def test_bit_eight_against_seven_and_nine(self):
        self.assertEqual(checks.side_transitions([0x0100]), (1, 1))
        self.assertEqual(checks.side_transitions([0x0180]), (0, 1))
        self.assertEqual(checks.side_transitions([0x0300]), (1, 0))
        # bits 0, 1 and 15 are not the sides' bits
        self.assertEqual(checks.side_transitions([0x8001, 0x0002]), (0, 0))

    def test_garbled_words(self):
        with self.assertRaises(ValueError):
            checks.side_transitions([])
        with self.assertRaises(ValueError):
            checks.side_transitions([0x3333, 1 << 16])


class VoteDelayTest(unittest.TestCase):
    def run_of(self, lag, sign, start=16, count=6, spacing=16):
        """Controls that step one code in the vote's direction lag words after it."""
        code = start
        controls, votes = [], []
        length = count * spacing + 2 * spacing
        moves_at = {}
        for k in range(count):
            moves_at[spacing + k * spacing + lag] = sign
        for n in range(length):
            votes.append(sign if n in [m - lag for m in moves_at] else 0)
            code += moves_at.get(n, 0)
            controls.append(checks.code_controls(code % 128))
        return controls, votes

    def test_known_lags_both_signs(self):
        for lag in (2, 3, 5):
            for sign in (1, -1):
                moves = checks.vote_delays(*self.run_of(lag, sign))
                self.assertEqual(len(moves), 6)
                self.assertEqual({m[2] for m in moves}, {lag})
                for word, vote, delay, move in moves:
                    self.assertEqual(vote, sign)
                    self.assertAlmostEqual(move, sign, places=9)

    def test_vote_without_move_counts_nothing(self):
        controls, votes = self.run_of(3, 1)
        votes[4] = -1
        self.assertEqual(len(checks.vote_delays(controls, votes)), 6)

    def test_two_word_boundary_step_is_one_move(self):
        c = checks.code_controls
        controls = [c(31)] * 5 + [c(32)] + [with_signs(c(32), 0, 1)] * 5
        controls[6:] = [c(32)] * 5
        controls[5] = with_signs(c(32), 1, 1)
        votes = [0, 0, 1] + [0] * 8
        moves = checks.vote_delays(controls, votes)
        self.assertEqual([(w, v, d) for w, v, d, _ in moves], [(2, 1, 3)])

    def test_garbled_inputs(self):
        controls, votes = self.run_of(3, 1)
        with self.assertRaises(ValueError):
            checks.vote_delays(controls, votes[:-1])
        with self.assertRaises(ValueError):
            checks.vote_delays(controls, [0] * len(votes))
        with self.assertRaises(ValueError):
            checks.vote_delays([controls[0]] * len(votes), votes)
        close = list(votes)
        close[close.index(1) + 4] = 1
        with self.assertRaises(ValueError):
            checks.vote_delays(controls, close)
        with self.assertRaises(ValueError):
            checks.vote_delays(controls, [2] + votes[1:])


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


class StepTest(unittest.TestCase):
    def dither(self):
        # 62 -> 63 -> 64 (unit, then sign) -> 63 (sign, then unit) -> 63 rests
        c = checks.code_controls
        return ([c(62)] * 3 + [c(63)] * 3 + [with_signs(c(64), 0, 1), c(64), c(64)]
                + [with_signs(c(64), 0, 1), c(63), c(63)])

    def test_steps_both_ways_pass(self):
        faults, steps = checks.step_faults(self.dither())
        self.assertEqual(faults, [])
        self.assertEqual([(a, b) for _, a, b in steps], [(62, 63), (63, 64), (64, 63)])
        self.assertEqual(checks.boundary_steps(steps, 64), (1, 1))
        self.assertEqual(checks.boundary_steps(steps, 96), (0, 0))

    def test_late_sign_on_the_way_down_fails(self):
        # 33 -> 32, then 32 -> 31 with 32's sign kept for a word: phase 33 between
        c = checks.code_controls
        words = [c(33)] * 2 + [c(32)] * 3 + [with_signs(c(31), 0, 1), c(31), c(31)]
        faults, _ = checks.step_faults(words)
        self.assertTrue(any("moves back" in f for f in faults), faults)

    def test_two_code_jump_fails(self):
        c = checks.code_controls
        faults, _ = checks.step_faults([c(10), c(10), c(12), c(12)])
        self.assertTrue(any("+2.000 codes" in f for f in faults), faults)
        self.assertTrue(any("2 units" in f for f in faults), faults)

    def test_boundary_across_the_wrap(self):
        c = checks.code_controls
        _, steps = checks.step_faults([c(127), c(127), with_signs(c(0), 1, 0), c(0), c(0)])
        self.assertEqual(checks.boundary_steps(steps, 0), (1, 0))

    def test_short_run(self):
        with self.assertRaises(ValueError):
            checks.step_faults([checks.code_controls(3)])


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
