# ============================================================================
# test_model_clock.py : clock-path table, its reading and its worst terms
# ============================================================================

import pathlib
import tempfile
import unittest

import numpy as np

from model_cases import CASES
from model.clock import CODE_STEP_PS, COLUMNS, PERIOD_PS, UI_PS, ClockPath
from model.readers import ModelError


def ideal_columns(offset=100.0):
    codes = offset + np.arange(128) * CODE_STEP_PS
    columns = {f"d{i}": (codes + i * UI_PS) % PERIOD_PS for i in range(4)}
    columns.update({f"e{i}": (codes + (i + 0.5) * UI_PS) % PERIOD_PS for i in range(4)})
    columns["l"] = codes % PERIOD_PS
    columns["r"] = codes % PERIOD_PS
    return columns


class Reading(unittest.TestCase):
    def test_good_table(self):
        clock = ClockPath.load(CASES / "clock_path_good.txt")
        self.assertAlmostEqual(clock.instant("d0", 0), 100.0, places=3)
        self.assertAlmostEqual(clock.instant("d0", 10.5), 100.0 + 10.5 * CODE_STEP_PS, places=3)
        self.assertAlmostEqual(clock.instant("d2", 127.5) % PERIOD_PS,
                               (100.0 + 127.5 * CODE_STEP_PS + 2 * UI_PS) % PERIOD_PS, places=3)
        self.assertAlmostEqual(clock.instant("l", 128.0) - clock.instant("l", 0.0), PERIOD_PS, places=6)

    def test_bad_tables_fail(self):
        for name in ("clock_path_garbled.txt", "clock_path_short.txt", "clock_path_frozen.txt",
                     "clock_path_unordered.txt", "clock_path_missing.txt"):
            with self.subTest(file=name), self.assertRaises(ModelError):
                ClockPath.load(CASES / name)

    def test_missing_column(self):
        lines = (CASES / "clock_path_good.txt").read_text().splitlines()
        with tempfile.TemporaryDirectory() as folder:
            path = pathlib.Path(folder) / "clock_path.txt"
            path.write_text("\n".join(" ".join(line.split()[:8] + line.split()[9:]) for line in lines[1:]))
            with self.assertRaises(ModelError):
                ClockPath.load(path)

    def test_ideal(self):
        clock = ClockPath.ideal()
        self.assertAlmostEqual(clock.instant("d0", 16), 16 * CODE_STEP_PS)
        self.assertAlmostEqual(clock.instant("e1", 0), 1.5 * UI_PS)
        self.assertEqual(clock.window_inl("d0"), 0.0)
        self.assertAlmostEqual(clock.phase_skew(), 0.0, places=9)
        self.assertAlmostEqual(clock.edge_weight_error(), 0.0, places=9)


class WorstTerms(unittest.TestCase):
    def test_inl_bump_at_either_end_of_the_row(self):
        for code in (3, 120):
            columns = ideal_columns()
            columns["l"] = columns["l"].copy()
            columns["l"][code] += 5.0
            with self.subTest(code=code):
                self.assertAlmostEqual(ClockPath(columns, "test").window_inl("l"), 5.0, places=6)

    def test_inl_across_the_wrap(self):
        columns = ideal_columns()
        columns["r"] = columns["r"].copy()
        columns["r"][0] -= 4.0
        self.assertAlmostEqual(ClockPath(columns, "test").window_inl("r"), 4.0, places=6)

    def test_phase_skew_either_sign(self):
        for skew, phase in ((7.0, "d1"), (-9.0, "d3")):
            columns = ideal_columns()
            columns[phase] = (columns[phase] + skew) % PERIOD_PS
            with self.subTest(skew=skew):
                self.assertAlmostEqual(ClockPath(columns, "test").phase_skew(), abs(skew), places=6)

    def test_edge_weight_error_either_sign(self):
        for error, phase in ((3.0, "e0"), (-4.0, "e3")):
            columns = ideal_columns()
            columns[phase] = (columns[phase] + error) % PERIOD_PS
            with self.subTest(error=error):
                self.assertAlmostEqual(ClockPath(columns, "test").edge_weight_error(), abs(error), places=6)

    def test_columns_complete(self):
        self.assertEqual(len(COLUMNS), 10)


if __name__ == "__main__":
    unittest.main()
