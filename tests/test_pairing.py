# ============================================================================
# test_pairing.py : known-answer tests of the retimer pairing measurement
# ============================================================================

import contextlib
import io
import pathlib
import shutil
import sys
import tempfile
import unittest

import numpy as np

HERE = pathlib.Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent / "bench"))

import pairing  # noqa: E402
import test_measure as builders  # noqa: E402
from measure import MeasureError  # noqa: E402

UI    = 390.625e-12
VDD   = 1.2
START = 2e-9
RAMP  = 30e-12
CLOCK_TO_Q = 150e-12


# ============================================================================
# A lane's retimer outputs
# ============================================================================

def lane(path, words=40, e_shift=0, l_shift=0, r_shift=0, seed=5):
    """Waveforms as the retimers give them: q moves a clock-to-output after
    each falling edge of ck320 and holds d_half for the next rising edge;
    qe, ql and qr move after each falling edge of ck160 and hold E, L and R
    of bits 0 to 4 of that d_half, moved by the shifts in bits."""
    rng   = np.random.default_rng(seed)
    halves = 2 * words + 2
    bits  = rng.integers(0, 2, 8 * halves + 64).astype(np.int8)
    end   = START + (halves + 1) * 8 * UI
    d_rise = START + 8 * UI * np.arange(halves)
    w_rise = d_rise[::2]
    signals = {"ck320": builders.clock(d_rise, 4 * UI, RAMP, end),
               "ck160": builders.clock(w_rise, 8 * UI, RAMP, end)}

    for m in range(8):
        changes = d_rise - 4 * UI + CLOCK_TO_Q
        levels  = [VDD * bits[8 * j + m + 32] for j in range(halves)]
        signals[f"q{m}"] = builders.steps(changes, levels, 0.0, RAMP, end)

    def held(node, index_of, shift):
        changes = w_rise - 8 * UI + CLOCK_TO_Q
        levels  = []
        for k in range(len(w_rise)):
            n = 16 * k + 32 + index_of + shift
            if node.startswith("qe") and bits[n] != bits[n + 1]:
                levels.append(VDD * rng.integers(0, 2))
            else:
                levels.append(VDD * bits[n])
        signals[node] = builders.steps(changes, levels, 0.0, RAMP, end)

    for i in range(4):
        held(f"qe{i}", i, e_shift)
    held("ql", 0, l_shift)
    held("qr", 0, r_shift)
    grid = builders.grid_of(*signals.values(), spacing=20e-12, end=end)
    builders.write_wrdata(path, grid, {name: builders.on_grid(grid, signal) for name, signal in signals.items()})


def run(paths, *extra):
    output = io.StringIO()
    errors = io.StringIO()
    with contextlib.redirect_stdout(output), contextlib.redirect_stderr(errors):
        code = pairing.main([str(p) for p in paths] + ["--ui", str(UI), "--vdd", str(VDD),
                                                        "--settle-ui", "0"] + list(extra))
    figures = {}
    for line in output.getvalue().splitlines():
        name, _, value = line.partition(" = ")
        figures[name] = float(value)
    return code, figures, errors.getvalue()


class PairingTests(unittest.TestCase):
    def setUp(self):
        self.folder = pathlib.Path(tempfile.mkdtemp())

    def tearDown(self):
        shutil.rmtree(self.folder)

    def waves(self, name="lane.txt", **kwargs):
        path = self.folder / name
        lane(path, **kwargs)
        return path

    def test_retimer_timing_pairs_at_the_rising_edge(self):
        code, figures, errors = run([self.waves()])
        self.assertEqual(code, 0, errors)
        for label in ("e0", "e1", "e2", "e3", "l", "r"):
            self.assertEqual(figures[f"pairing_{label}_misses"], 0, label)
            self.assertGreater(figures[f"pairing_{label}_reads"], 0, label)
        self.assertEqual((figures["pairing_e_bits"], figures["pairing_side_bits"]), (0, 0))
        self.assertEqual(figures["pairing_worst_bits"], 0)
        self.assertEqual(figures["pairing_misses"], 0)
        # d_half moves half a clk320 period before the read less its clock-to-output
        self.assertAlmostEqual(figures["boundary_setup_ps"], (4 * UI - CLOCK_TO_Q) * 1e12, delta=1)
        self.assertAlmostEqual(figures["boundary_hold_ps"], (4 * UI + CLOCK_TO_Q) * 1e12, delta=1)

    def test_falling_edge_read_is_a_word_half_early(self):
        # the logic's read before the mend: e on the falling edge, L and R
        # against first_half[0]; the retimer holds bits 8 UI away from both
        code, figures, errors = run([self.waves()], "--e-read", "fall:0", "--side-read", "rise:-8")
        self.assertEqual(code, 0, errors)
        self.assertEqual((figures["pairing_e_bits"], figures["pairing_side_bits"]), (-8, 8))
        self.assertEqual(figures["pairing_worst_bits"], 8)
        self.assertGreater(figures["pairing_misses"], 0)
        # e is read on the edge where it changes
        self.assertAlmostEqual(figures["boundary_hold_ps"], CLOCK_TO_Q * 1e12, delta=1)

    def test_planted_shifts_and_the_worst(self):
        for e_shift, side_shift in ((3, -5), (-5, 3)):
            with self.subTest(e_shift=e_shift, side_shift=side_shift):
                code, figures, errors = run([self.waves(e_shift=e_shift, l_shift=side_shift,
                                                        r_shift=side_shift)])
                self.assertEqual(code, 0, errors)
                self.assertEqual((figures["pairing_e_bits"], figures["pairing_side_bits"]), (e_shift, side_shift))
                self.assertEqual(figures["pairing_worst_bits"], 5)
        code, figures, errors = run([self.waves(e_shift=1)])
        self.assertEqual(figures["pairing_e_bits"], 1)
        self.assertGreater(figures["pairing_e2_misses"], 0)
        self.assertEqual(figures["pairing_l_misses"], 0)

    def test_sides_that_disagree_fail(self):
        # L and R come from one edge, so an L alone off its bit pairs at no offset
        code, _, errors = run([self.waves(l_shift=3)])
        self.assertEqual(code, 1)
        self.assertIn("no offset within", errors)

    def test_segments_add_their_reads(self):
        one = self.waves("one.txt", seed=5)
        two = self.waves("two.txt", seed=6)
        _, alone, _ = run([one])
        code, both, errors = run([one, two])
        self.assertEqual(code, 0, errors)
        self.assertGreater(both["pairing_side_reads"], alone["pairing_side_reads"])
        self.assertEqual(both["pairing_worst_bits"], 0)

    def test_windows_about_the_reads(self):
        changes = np.array([1.0, 5.0, 9.0])
        setup, hold = pairing.windows(changes, np.array([0.5, 4.0, 6.0, 9.5]))
        np.testing.assert_allclose(setup, [np.nan, 3.0, 1.0, 0.5])
        np.testing.assert_allclose(hold, [0.5, 1.0, 3.0, np.nan])

    def test_missing_and_garbled_inputs_fail(self):
        path = self.waves()
        code, _, errors = run([path], "--r-node", "qz")
        self.assertEqual(code, 1)
        self.assertIn("no column for 'qz'", errors)
        code, _, errors = run([self.folder / "none.txt"])
        self.assertEqual(code, 1)
        self.assertIn("cannot read", errors)
        with self.assertRaises(SystemExit), contextlib.redirect_stderr(io.StringIO()):
            pairing.parse_arguments([str(path), "--ui", str(UI), "--vdd", str(VDD), "--settle-ui", "0",
                                     "--e-read", "middle:0"])

    def test_too_few_or_equal_reads_fail(self):
        spans = lambda count: np.tile([0, 1], (count, 1))
        # 0011 read as ones pairs two bits either side alike
        d_bits = np.tile(np.array([0, 0, 1, 1], dtype=np.int8), 50)
        with self.assertRaisesRegex(MeasureError, "pair equally at offsets"):
            pairing.pairing([(d_bits, np.arange(20, 180, 16), np.ones(10, dtype=np.int8), spans(10))])
        d_bits = np.zeros(200, dtype=np.int8)
        with self.assertRaisesRegex(MeasureError, "or more deciding reads"):
            pairing.pairing([(d_bits, np.array([50, 66]), np.zeros(2, dtype=np.int8), spans(2))])
        # random samples against random bits pair at no offset
        rng = np.random.default_rng(1)
        d_bits = rng.integers(0, 2, 2000).astype(np.int8)
        with self.assertRaisesRegex(MeasureError, "no offset within"):
            pairing.pairing([(d_bits, np.arange(40, 1900, 16), rng.integers(0, 2, 117), spans(117))])
        with self.assertRaisesRegex(MeasureError, "differ in length"):
            pairing.pairing([(d_bits, np.arange(40, 1900, 16), rng.integers(0, 2, 116), spans(117))])

if __name__ == "__main__":
    unittest.main()
