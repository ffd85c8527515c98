# ============================================================================
# test_rotator_inl.py : full-range INL of the rotator sweep
# ============================================================================

import io
import math
import pathlib
import sys
import tempfile
import unittest
from contextlib import redirect_stderr, redirect_stdout

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "bench"))
import rotator_inl as ri  # noqa: E402

STEP = ri.PERIOD_PS / ri.CODES


def crossings(bow=0.0, slip=None):
    # each code read a little later than the last, with whole periods between
    times = []
    for code in range(ri.CODES):
        phase = 200.0 + code * STEP + bow * math.sin(2 * math.pi * code / 32)
        if slip is not None and code == slip:
            phase -= 2 * STEP
        times.append(phase + (3 + 2 * code) * ri.PERIOD_PS)
    return times


def table(times, order=None):
    codes = list(range(ri.CODES)) if order is None else order
    lines = ["code change_ps out_rise_ps"] + [f"{code} {code * 2000.0:.4f} {times[code]:.4f}" for code in codes]
    handle = tempfile.NamedTemporaryFile("w", suffix=".txt", delete=False)
    handle.write("\n".join(lines) + "\n")
    handle.close()
    return handle.name


class FullRangeInl(unittest.TestCase):

    def test_straight_turn(self):
        figures = ri.inl_figures(crossings())
        self.assertAlmostEqual(figures["inl_ps"], 0.0, places=6)
        self.assertAlmostEqual(figures["step_min_ps"], STEP, places=6)
        self.assertEqual(figures["reversals"], 0)

    def test_known_bow(self):
        # a 5 ps sine that repeats each quadrant peaks at codes 8, 24, 40, ...
        figures = ri.inl_figures(crossings(bow=5.0))
        self.assertAlmostEqual(figures["inl_ps"], 5.0, places=6)
        self.assertEqual(figures["inl_code"] % 16, 8)

    def test_slip_is_a_reversal(self):
        figures = ri.inl_figures(crossings(slip=70))
        self.assertEqual(figures["reversals"], 1)
        self.assertAlmostEqual(figures["inl_ps"], 2 * STEP, places=6)
        self.assertAlmostEqual(figures["step_max_ps"], 3 * STEP, places=6)

    def test_rows_in_any_order(self):
        order = list(range(ri.CODES))[::-1]
        out = io.StringIO()
        with redirect_stdout(out):
            self.assertEqual(ri.main([table(crossings(bow=3.0), order)]), 0)
        self.assertIn("inl_full_ps = 3.000", out.getvalue())

    def test_half_turn_fails(self):
        times = [200.0 + code * STEP / 2 + (3 + 2 * code) * ri.PERIOD_PS for code in range(ri.CODES)]
        with self.assertRaises(ri.InlError):
            ri.inl_figures(times)

    def test_garbled_tables_fail(self):
        good = pathlib.Path(table(crossings())).read_text().splitlines()
        cases = {
            "missing code": good[:-1],
            "repeated code": good + [good[5]],
            "text": good[:3] + ["3 0.0 soon"] + good[4:],
            "header": ["code change out"] + good[1:],
            "short row": good[:3] + ["3 0.0"] + good[4:],
        }
        for name, lines in cases.items():
            path = pathlib.Path(tempfile.mkdtemp(), "table.txt")
            path.write_text("\n".join(lines) + "\n")
            with self.subTest(name), redirect_stderr(io.StringIO()):
                self.assertEqual(ri.main([str(path)]), 1)
        with redirect_stderr(io.StringIO()):
            self.assertEqual(ri.main(["/nonexistent/table.txt"]), 1)


if __name__ == "__main__":
    unittest.main()
