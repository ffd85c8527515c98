# ============================================================================
# test_group_cases.py : frame stimulus and read checks of the group cases
# ============================================================================

import sys
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
for folder in (str(ROOT), str(ROOT / "tb")):
    if folder not in sys.path:
        sys.path.insert(0, folder)

import bench_checks as checks  # noqa: E402
import logic_cases as cases    # noqa: E402
import stimulus                # noqa: E402
from model import patterns     # noqa: E402

MARKER = patterns.MARKER_WORD
FRAME = patterns.FRAME_WORD


def stream(pattern, count, marker_from=4, marker_to=10):
    """Words of a pattern, with the marker asked for sent words marker_from to marker_to."""
    pattern.command.update(marker_from - stimulus.Command.LATENCY, True)
    pattern.command.update(marker_to - stimulus.Command.LATENCY, False)
    return [pattern.word() for _ in range(count)]


def sent(bit=3):
    return stimulus.Sent(bit, stimulus.Command())


class FrameErrorTest(unittest.TestCase):
    def test_frame_word_has_one_bit_wrong(self):
        plain = stream(sent(), 30)
        wrong = stream(stimulus.FrameError(sent()), 30)
        self.assertEqual(plain[10], FRAME)
        self.assertEqual(wrong[10], 0xFE00)
        self.assertEqual(wrong[:10], plain[:10])
        self.assertEqual(wrong[11:], plain[11:])

    def test_prbs_after_the_frame_starts_from_the_seed(self):
        words = stream(stimulus.FrameError(sent(3)), 20)
        self.assertEqual(words[11:15], checks.prbs7_words(4, 4))

    def test_empty_mask(self):
        with self.assertRaises(ValueError):
            stimulus.FrameError(sent(), flip=0)
        with self.assertRaises(ValueError):
            stimulus.FrameError(sent(), flip=1 << 16)


class MarkerErrorTest(unittest.TestCase):
    def test_marker_words_have_one_bit_wrong(self):
        plain = stream(sent(), 30)
        wrong = stream(stimulus.MarkerError(sent()), 30)
        self.assertEqual(plain[4:10], [MARKER] * 6)
        self.assertEqual(wrong[4:10], [0x01FF] * 6)
        self.assertEqual(wrong[:4], plain[:4])
        self.assertEqual(wrong[10:], plain[10:])

    def test_no_rotation_of_the_wrong_markers_is_the_marker(self):
        wrong = stream(stimulus.MarkerError(sent()), 30)
        stream_bits = wrong[4] | wrong[5] << 16
        self.assertFalse(any((stream_bits >> shift) & 0xFFFF == MARKER for shift in range(16)))

    def test_empty_mask(self):
        with self.assertRaises(ValueError):
            stimulus.MarkerError(sent(), flip=0)


class WindowShareTest(unittest.TestCase):
    def test_share_at_the_limit(self):
        result = cases.Result("test")
        ends = [(100, 0, 11), (200, 1, -11), (300, 2, 4), (400, 3, 0), (50, 4, 11)]
        cases.limited_windows(result, ends, 100)
        self.assertEqual(result.figures["b_windows"], 4)
        self.assertEqual(result.figures["b_limit_share"], 0.5)

    def test_beyond_the_limit_counts(self):
        result = cases.Result("test")
        cases.limited_windows(result, [(100, 0, 16), (100, 1, -13), (100, 2, 1)], 0)
        self.assertAlmostEqual(result.figures["b_limit_share"], 0.667)

    def test_no_window_fails(self):
        result = cases.Result("test")
        cases.limited_windows(result, [(10, 0, 0)], 100)
        self.assertTrue(result.failures)


class LateFrameTest(unittest.TestCase):
    def test_two_words_late(self):
        plain = stream(sent(), 40)
        late = stimulus.LateFrame(sent())
        late.late = 2
        words = stream(late, 40)
        self.assertEqual(words[:10], plain[:10])
        self.assertEqual(words[10:12], [MARKER, MARKER])
        self.assertEqual(words[12], FRAME)
        self.assertEqual(words[12:], plain[10:38])

    def test_one_word_late(self):
        plain = stream(sent(), 40)
        late = stimulus.LateFrame(sent())
        late.late = 1
        words = stream(late, 40)
        self.assertEqual(words[10], MARKER)
        self.assertEqual(words[11:], plain[10:39])

    def test_not_late(self):
        self.assertEqual(stream(stimulus.LateFrame(sent()), 30), stream(sent(), 30))


class LateBitTest(unittest.TestCase):
    def test_latest_bit_and_its_delay(self):
        first = [14] * 16
        first[6] = 15
        self.assertEqual(stimulus.late_bit(first), (6, 1))
        first = [15] * 16
        first[6] = 14
        self.assertEqual(stimulus.late_bit(first), (0, 1))

    def test_no_spread(self):
        self.assertEqual(stimulus.late_bit([20] * 16), (0, 2))

    def test_missing_or_wide(self):
        first = [14] * 16
        first[3] = None
        with self.assertRaises(ValueError):
            stimulus.late_bit(first)
        with self.assertRaises(ValueError):
            stimulus.late_bit([14] * 15)
        first = [14] * 16
        first[2] = 17
        with self.assertRaises(ValueError):
            stimulus.late_bit(first)


class FakeBench:
    def __init__(self, read_words=(), done=()):
        self.read_words = list(read_words)
        self.done = list(done)


def group_reads(count, start=5, wrong=None):
    """rd_data of count words from PRBS7 word start, with one bit's word wrong."""
    words = [checks.prbs7_words(b + 1, start + count)[start:] for b in range(16)]
    reads = []
    for n in range(count):
        value = sum(words[b][n] << (16 * b) for b in range(16))
        if wrong is not None and n == wrong[1]:
            value ^= 1 << (16 * wrong[0] + 3)
        reads.append((100 + n, value))
    return reads


class PrbsCheckBitsTest(unittest.TestCase):
    def run_check(self, reads, bits, first_word=100):
        result = cases.Result("test")
        cases.prbs_check(FakeBench(reads), result, first_word, bits=bits)
        return result

    def test_clean_reads(self):
        result = self.run_check(group_reads(80), list(range(16)))
        self.assertEqual(result.failures, [])
        self.assertEqual(result.figures["read_word_errors"], 0)
        self.assertEqual(result.figures["words_compared"], 80)

    def test_one_wrong_word(self):
        result = self.run_check(group_reads(80, wrong=(9, 40)), list(range(16)))
        self.assertEqual(result.figures["read_word_errors"], 1)
        self.assertTrue(result.failures)

    def test_excluded_bit_is_not_counted(self):
        bits = [b for b in range(16) if b != 9]
        result = self.run_check(group_reads(80, wrong=(9, 40)), bits)
        self.assertEqual(result.failures, [])

    def test_too_few_or_garbled_reads(self):
        self.assertTrue(self.run_check(group_reads(20), list(range(16))).failures)
        self.assertTrue(self.run_check([], list(range(16))).failures)
        garbled = [(w, v ^ 0xFFFF) for w, v in group_reads(80)]
        self.assertTrue(self.run_check(garbled, list(range(16))).failures)

    def test_two_segments_add(self):
        result = cases.Result("test")
        bench = FakeBench(group_reads(80))
        cases.prbs_check(bench, result, 100, last_word=140)
        cases.prbs_check(bench, result, 140)
        self.assertEqual(result.figures["words_compared"], 80)


class DoneAgainTest(unittest.TestCase):
    def test_rise_after_a_fall(self):
        done = [False] * 5 + [True] * 5 + [False] * 4 + [True] * 3
        self.assertEqual(cases.done_again(FakeBench(done=done), 6), 14)
        self.assertEqual(cases.done_again(FakeBench(done=done), 0), 5)

    def test_no_fall_or_no_rise(self):
        self.assertIsNone(cases.done_again(FakeBench(done=[True] * 8), 2))
        self.assertIsNone(cases.done_again(FakeBench(done=[True] * 4 + [False] * 4), 2))


if __name__ == "__main__":
    unittest.main()
