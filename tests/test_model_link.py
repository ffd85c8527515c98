# ============================================================================
# test_model_link.py : word-level link on the ideal and a synthetic corner
# ============================================================================

import pathlib
import shutil
import tempfile
import unittest

import model_cases as cases
from model.codes import controls
from model.corner import Corner
from model.jitter import Asymmetric, ClosedEye, TwoValued
from model.link import Link, circular_mean
from model.patterns import FRAME_WORD, MARKER_WORD, Constant, Repeat, prbs7_bits

CENTRE = 16       # ideal corner: code 16 decides mid-bit


def held(code, offset_l=-8, offset_r=8):
    return controls(code % 128), controls((code + offset_l) % 128), controls((code + offset_r) % 128)


def d_stream(link, words, code=CENTRE, **offsets):
    bits = []
    for _ in range(words):
        samples = link.step(*held(code, **offsets))
        value = samples.d_half[0] | samples.d_half[1] << 8
        bits += [value >> j & 1 for j in range(16)]
    return bits


def errors_against_prbs(bits, seed):
    cycle = prbs7_bits(seed, 127)
    reference = cycle * (len(bits) // 127 + 2)
    return min(sum(a != b for a, b in zip(bits, reference[shift:])) for shift in range(127))


class IdealCorner(unittest.TestCase):
    def setUp(self):
        self.corner = Corner.ideal()

    def test_centred_d_is_the_prbs_of_the_bit(self):
        for bit in (0, 5):
            link = Link(self.corner, bit, seed=3)
            with self.subTest(bit=bit):
                self.assertEqual(errors_against_prbs(d_stream(link, 80), bit + 1), 0)

    def test_d_on_the_boundary_errs(self):
        link = Link(self.corner, 0, seed=3)
        self.assertGreater(errors_against_prbs(d_stream(link, 80, code=0), 1), 100)

    def test_word_halves_in_time_order(self):
        link = Link(self.corner, 0, seed=3, pattern=Repeat([1] * 8 + [0] * 8))
        halves = set()
        for _ in range(8):
            halves.add(link.step(*held(CENTRE)).d_half)
        self.assertEqual(len(halves), 1)
        low, high = halves.pop()
        stream = [low >> j & 1 for j in range(8)] + [high >> j & 1 for j in range(8)]
        self.assertEqual(stream, [1] * 8 + [0] * 8 if stream[0] else [0] * 8 + [1] * 8)
        # one more 640 MHz cycle of divider phase moves the word by 4 bits
        later = Link(self.corner, 0, seed=3, pattern=Repeat([1] * 8 + [0] * 8), divider_phase=1)
        low, high = later.step(*held(CENTRE)).d_half
        shifted = [low >> j & 1 for j in range(8)] + [high >> j & 1 for j in range(8)]
        self.assertEqual(shifted, stream[4:] + stream[:4])

    def test_edges_and_sides(self):
        link = Link(self.corner, 0, seed=3, pattern=Constant(1))
        samples = link.step(*held(CENTRE))
        self.assertEqual((samples.d_half, samples.e, samples.l, samples.r), ((255, 255), 15, 1, 1))
        # E between D0 and D1 of 1100 with D0 on the first 1 sees no edge
        link = Link(self.corner, 0, seed=3, pattern=Repeat([1, 1, 0, 0]))
        for _ in range(4):
            samples = link.step(*held(CENTRE))
            d = samples.d_half[1]
            for i in (0, 2):
                if (d >> i & 1) == (d >> (i + 1) & 1):
                    self.assertEqual(samples.e >> i & 1, d >> i & 1)

    def test_edges_and_sides_of_the_third_cycle(self):
        # eight ones then eight zeros: E, L and R hold bits 8 to 12, not 0 to 4
        link = Link(self.corner, 0, seed=3, pattern=Repeat([1] * 8 + [0] * 8))
        for _ in range(6):
            samples = link.step(*held(CENTRE))
            low, high = samples.d_half
            self.assertIn(low, (0, 255))
            self.assertEqual(high, 255 - low)
            self.assertEqual(samples.e, 15 * (high & 1))
            self.assertEqual((samples.l, samples.r), (high & 1, high & 1))

    def test_marker_then_frame_then_prbs(self):
        link = Link(self.corner, 2, seed=3)
        words = []
        for step in range(40):
            samples = link.step(*held(CENTRE), train_marker=step < 20)
            words.append(samples.d_half[0] | samples.d_half[1] << 8)
        stream = [word >> j & 1 for word in words for j in range(16)]
        text = "".join(map(str, stream))
        marker = "".join(str(MARKER_WORD >> j & 1) for j in range(16))
        frame = "".join(str(FRAME_WORD >> j & 1) for j in range(16))
        prbs = "".join(map(str, prbs7_bits(3, 64)))
        self.assertIn(marker * 4 + frame + prbs, text)

    def test_same_seed_same_samples(self):
        first = [Link(self.corner, 1, seed=9, jitter=Asymmetric()).step(*held(3)) for _ in range(2)]
        self.assertEqual(first[0], first[1])
        runs = []
        for seed in (9, 10):
            link = Link(self.corner, 1, seed=seed, jitter=Asymmetric())
            runs.append([link.step(*held(3)) for _ in range(30)])
        self.assertNotEqual(runs[0], runs[1])

    def test_phase_kept_across_the_wrap(self):
        link = Link(self.corner, 0, seed=3)
        link.step(*held(127))
        before = link.phase_d0
        link.step(*held(0))
        self.assertAlmostEqual(link.phase_d0 - before, 1562.5 / 128, places=6)
        link.step(*held(127))
        self.assertAlmostEqual(link.phase_d0, before, places=6)

    def test_centre_error(self):
        link = Link(self.corner, 0, seed=3)
        self.assertAlmostEqual(link.centre_error_codes([CENTRE] * 256), 0.0, places=9)
        self.assertAlmostEqual(link.centre_error_codes([CENTRE + 32] * 256), 0.0, places=9)
        self.assertAlmostEqual(link.centre_error_codes([18] * 100 + [19] * 100), 2.5, places=9)
        # 127.25 is 111.25 codes after code 16, 15.25 after the nearest bit's
        # centre; the arithmetic mean, 79, would read -1
        self.assertAlmostEqual(link.centre_error_codes([126] * 80 + [127] * 80 + [0] * 48 + [1] * 48),
                               15.25, places=9)
        skewed = Link(self.corner, 0, seed=3, skew_ui=0.25)
        self.assertAlmostEqual(skewed.centre_error_codes([CENTRE + 8] * 256), 0.0, places=9)

    def test_centre_moves_with_the_jitter(self):
        link = Link(self.corner, 0, seed=3, jitter=Asymmetric())
        self.assertAlmostEqual(link.centre_error_codes([CENTRE] * 256), -0.1 * 32, places=9)
        link = Link(self.corner, 0, seed=3, jitter=TwoValued())
        self.assertAlmostEqual(link.centre_error_codes([CENTRE] * 256), -39.0 / (1562.5 / 128), places=9)

    def test_drift_delays_the_edges(self):
        plain = d_stream(Link(self.corner, 0, seed=3), 80)
        late = d_stream(Link(self.corner, 0, seed=3, drift=lambda n: 390.625), 80)
        early = d_stream(Link(self.corner, 0, seed=3, drift=lambda n: -390.625), 80)
        self.assertEqual(late[1:], plain[:-1])
        self.assertEqual(early[:-1], plain[1:])
        # half a UI puts D on the edges
        edge = d_stream(Link(self.corner, 0, seed=3, drift=lambda n: 195.0), 80)
        self.assertGreater(errors_against_prbs(edge, 1), 100)

    def test_drift_follows_the_word(self):
        plain = d_stream(Link(self.corner, 0, seed=3), 80)
        moving = d_stream(Link(self.corner, 0, seed=3, drift=lambda n: 390.625 * (n >= 40)), 80)
        self.assertEqual(moving[:40 * 16], plain[:40 * 16])
        self.assertEqual(moving[40 * 16 + 1:], plain[40 * 16:-1])

    def test_centre_error_of_a_drift(self):
        link = Link(self.corner, 0, seed=3)
        step = 1562.5 / 128
        self.assertAlmostEqual(link.centre_error_codes([CENTRE + 3] * 256, drift_ps=3 * step), 0.0, places=9)
        self.assertAlmostEqual(link.centre_error_codes([CENTRE] * 256, drift_ps=2 * step), -2.0, places=9)
        self.assertAlmostEqual(link.centre_error_codes([CENTRE] * 256, drift_ps=-2 * step), 2.0, places=9)

    def test_circular_mean_is_exported(self):
        self.assertEqual(circular_mean([126] * 80 + [127] * 80 + [0] * 48 + [1] * 48), 127)


class Jitter(unittest.TestCase):
    def late_share(self, jitter, code_l):
        """Share of L decisions that still see the old bit, code_l after a boundary."""
        link = Link(Corner.ideal(), 0, seed=7, jitter=jitter, pattern=Repeat([1, 0]))
        old = 0
        for _ in range(3000):
            samples = link.step(*held(CENTRE, offset_l=code_l - CENTRE, offset_r=1))
            d0 = samples.d_half[1] & 1
            old += samples.l != d0
        return old / 3000

    def test_asymmetric_u4(self):
        # P(0.2 UI u^4 > 3 codes) = 1 - (36.6 / 78.1)^(1/4) = 0.173
        self.assertAlmostEqual(self.late_share(Asymmetric(), 3), 0.173, delta=0.03)
        self.assertAlmostEqual(self.late_share(Asymmetric(), 7), 0.0, delta=0.01)

    def test_two_valued(self):
        self.assertAlmostEqual(self.late_share(TwoValued(), 3), 0.125, delta=0.025)
        self.assertAlmostEqual(self.late_share(TwoValued(), 1), 0.125, delta=0.025)

    def test_closed_eye_errs_half_the_time(self):
        link = Link(Corner.ideal(), 0, seed=3, jitter=ClosedEye())
        bits = d_stream(link, 60)
        self.assertAlmostEqual(errors_against_prbs(bits, 1) / len(bits), 0.5, delta=0.06)

    def test_bad_arguments(self):
        with self.assertRaises(ValueError):
            Link(Corner.ideal(), 0, seed=3, divider_phase=4)
        with self.assertRaises(ValueError):
            Link(Corner.ideal(), 0, seed=3, jitter=Asymmetric(peak_ui=0.6))
        with self.assertRaises(TypeError):
            Link(Corner.ideal(), 0, seed=3, drift=3.0)


class ModelCorner(unittest.TestCase):
    def setUp(self):
        self.folder = pathlib.Path(tempfile.mkdtemp())
        self.corner = Corner.load(cases.corner_folder(self.folder, bounce_high=-0.05, bounce_low=0.03))

    def tearDown(self):
        shutil.rmtree(self.folder)

    def centre_code(self):
        # clock_path_good.txt: code c decides at 100 + 12.207 c ps
        instant = (self.corner.data_start_ps + self.corner.eye_centre_ps - 100.0) % 390.625
        return round(instant / (1562.5 / 128))

    def test_centred_link_is_error_free(self):
        link = Link(self.corner, 0, seed=3)
        code = self.centre_code()
        self.assertEqual(errors_against_prbs(d_stream(link, 60, code=code), 1), 0)
        self.assertLess(abs(link.centre_error_codes([code] * 256)), 0.5)

    def test_crossings_follow_the_pulse_model(self):
        # decisions 2 codes before the ramp crossing see the old bit, 2 after the new
        link = Link(self.corner, 0, seed=3, pattern=Repeat([1, 0]))
        crossing = (self.corner.data_start_ps + cases.DELAY + cases.RAMP / 2 - 100.0) % 390.625
        code = round(crossing / (1562.5 / 128))
        early = late = 0
        for _ in range(200):
            samples = link.step(*held(code - 16, offset_l=14, offset_r=18))
            d0 = samples.d_half[1] & 1
            early += samples.l == d0
            late += samples.r != d0
        self.assertEqual((early, late), (200, 200))


if __name__ == "__main__":
    unittest.main()
