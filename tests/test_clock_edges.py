# ============================================================================
# test_clock_edges.py : known-answer tests of the clock edge figures
# ============================================================================

import io
import math
import pathlib
import sys
import tempfile
import unittest
from contextlib import redirect_stderr, redirect_stdout

HERE  = pathlib.Path(__file__).resolve().parent
CASES = HERE / "cases"
sys.path.insert(0, str(HERE.parent / "bench"))

import clock_edges as ce  # noqa: E402

STEP   = ce.PERIOD_PS / ce.CODES
OFFSET = {"d0": 100.0, "d1": 490.625, "d2": 881.25, "d3": 1271.875,
          "e0": 295.3125, "e1": 685.9375, "e2": 1076.5625, "e3": 1467.1875,
          "l": 100.0, "r": 100.0}


# ============================================================================
# Builders
# ============================================================================

def ideal(clock, code):
    return (OFFSET[clock] + code * STEP) % ce.PERIOD_PS


def raw_rows(static, gains, bounds=(16, 80, 144), periods=8):
    """Raw rows of a sweep whose swept edges carry gain x step; quadrant
    boundaries and the first code of a pass are held."""
    rows = []
    for number, (first, last) in enumerate(zip(bounds, bounds[1:])):
        codes = [code % ce.CODES for code in range(first, last + 1)]
        for clock in ce.CLOCKS:
            previous = None
            for index, code in enumerate(codes):
                hold = 8 if index == 0 else 10 if code % 32 == 0 else 2
                value = static(clock, code)
                if hold < 8:
                    value += gains[clock] * ce.wrap(value - previous)
                previous = static(clock, code)
                time = value + (periods + index) * ce.PERIOD_PS
                rows.append({"pass": number, "index": index, "code_d": code, "code_l": code,
                             "code_r": code, "hold": hold, "clock": clock, "rise_ps": time,
                             "fall_ps": time + ce.PERIOD_PS / 2})
    return rows


def raw_text(rows):
    lines = [" ".join(ce.RAW_HEAD)]
    for row in rows:
        lines.append(" ".join(str(row[name]) for name in ce.RAW_HEAD))
    return "\n".join(lines) + "\n"


def written(text):
    handle = tempfile.NamedTemporaryFile("w", suffix=".txt", delete=False)
    handle.write(text)
    handle.close()
    return handle.name


def edges_of(function):
    return {clock: [function(clock, code) for code in range(ce.CODES)] for clock in ce.CLOCKS}


# ============================================================================
# Sweep calibration
# ============================================================================

class SweepEdges(unittest.TestCase):

    def test_planted_gains_come_out(self):
        gains = {clock: 0.02 * (i - 4) for i, clock in enumerate(ce.CLOCKS)}
        edges, details = ce.sweep_edges(raw_rows(ideal, gains))
        for clock in ce.CLOCKS:
            for value in details["gains"][clock]:
                self.assertAlmostEqual(value, gains[clock], places=9)
            for code in range(ce.CODES):
                self.assertAlmostEqual(edges[clock][code], ideal(clock, code), places=6)

    def test_uneven_steps_within_a_tenth_ps(self):
        def bowed(clock, code):
            return (ideal(clock, code) + 6 * math.sin(2 * math.pi * code / 32)) % ce.PERIOD_PS
        gains = {clock: 0.15 if clock < "e" else -0.1 for clock in ce.CLOCKS}
        edges, _ = ce.sweep_edges(raw_rows(bowed, gains))
        for clock in ce.CLOCKS:
            for code in range(ce.CODES):
                self.assertLess(abs(ce.wrap(edges[clock][code] - bowed(clock, code))), 0.1)

    def test_uncorrected_sweep_would_be_off(self):
        gains = {clock: 0.1 for clock in ce.CLOCKS}
        rows = raw_rows(ideal, gains)
        swept = [row for row in rows if row["clock"] == "d0" and row["code_d"] == 10][0]
        self.assertAlmostEqual(ce.wrap(swept["rise_ps"] - ideal("d0", 10)), 0.1 * STEP, places=6)

    def test_three_passes_calibrate(self):
        gains = {clock: -0.12 for clock in ce.CLOCKS}
        edges, details = ce.sweep_edges(raw_rows(ideal, gains, bounds=(0, 43, 85, 128)))
        self.assertEqual(len(details["gains"]["e3"]), 2)
        self.assertAlmostEqual(edges["e3"][100], ideal("e3", 100), places=6)

    def test_held_boundaries_take_no_correction(self):
        gains = {clock: 0.2 for clock in ce.CLOCKS}
        rows = raw_rows(ideal, gains)
        held = [row for row in rows if row["clock"] == "l" and row["code_d"] == 64][0]
        self.assertEqual(held["hold"], 10)
        edges, details = ce.sweep_edges(rows)
        self.assertAlmostEqual(edges["l"][64], ideal("l", 64), places=6)
        self.assertAlmostEqual(edges["l"][65], ideal("l", 65), places=6)
        self.assertAlmostEqual(details["correction"]["l"][64], 0.0, places=9)

    def test_first_code_not_held_fails(self):
        rows = raw_rows(ideal, {c: 0.0 for c in ce.CLOCKS})
        for row in rows:
            if row["index"] == 0:
                row["hold"] = 2
        with self.assertRaises(ce.EdgeError):
            ce.sweep_edges(rows)

    def test_no_held_boundary_fails(self):
        rows = [row for row in raw_rows(ideal, {c: 0.0 for c in ce.CLOCKS}) if row["pass"] == 0]
        with self.assertRaises(ce.EdgeError):
            ce.sweep_edges(rows)

    def test_missing_code_fails(self):
        rows = raw_rows(ideal, {c: 0.0 for c in ce.CLOCKS}, bounds=(0, 32, 65, 96, 128))
        rows = [row for row in rows if not (row["pass"] == 1 and 40 <= row["code_d"] <= 50)]
        with self.assertRaises(ce.EdgeError):
            ce.sweep_edges(rows)


# ============================================================================
# Tree figures
# ============================================================================

class TreeFigures(unittest.TestCase):

    def test_ideal_tree(self):
        figures = ce.tree_figures(edges_of(ideal))
        self.assertAlmostEqual(figures["skew_l_to_d_ps"], 0.0, places=9)
        self.assertAlmostEqual(figures["d1_offset_ps"], 0.0, places=9)
        self.assertAlmostEqual(figures["e3_offset_ps"], 0.0, places=9)
        self.assertAlmostEqual(figures["clock_step_min_ps"], STEP, places=9)
        self.assertAlmostEqual(figures["clock_step_max_ps"], STEP, places=9)

    def test_planted_skews_both_orders(self):
        for early, late in ((10, 90), (90, 10)):
            def planted(clock, code):
                value = ideal(clock, code)
                if clock == "l" and code == early:
                    value += 2.5
                if clock == "l" and code == late:
                    value -= 4.0
                if clock == "r" and code == late:
                    value += 1.0
                return value % ce.PERIOD_PS
            figures = ce.tree_figures(edges_of(planted))
            self.assertAlmostEqual(figures["skew_l_to_d_ps"], 4.0, places=9)
            self.assertAlmostEqual(figures["skew_r_to_l_ps"], 5.0, places=9)
            self.assertAlmostEqual(figures["skew_r_to_d_ps"], 1.0, places=9)

    def test_d_and_e_offsets_keep_their_sign(self):
        for small, large in ((5, 70), (70, 5)):
            def planted(clock, code):
                value = ideal(clock, code)
                if clock == "d1" and code == small:
                    value += 3.0
                if clock == "d1" and code == large:
                    value -= 7.0
                if clock == "e2" and code == large:
                    value += 6.0
                return value % ce.PERIOD_PS
            figures = ce.tree_figures(edges_of(planted))
            self.assertAlmostEqual(figures["d1_offset_ps"], -7.0, places=9)
            self.assertAlmostEqual(figures["e2_offset_ps"], 6.0, places=9)
            # E0 sits between D0 and D1, so D1 moved by -7 puts E0 3.5 late
            self.assertAlmostEqual(figures["e0_offset_ps"], 3.5, places=9)


# ============================================================================
# Rotator windows
# ============================================================================

class RotatorWindows(unittest.TestCase):

    def column(self, function):
        return [function(code) % ce.PERIOD_PS for code in range(ce.CODES)]

    def test_ideal_column(self):
        figures = ce.window_figures(self.column(lambda c: 40 + c * STEP))
        self.assertEqual(figures["reversals"], 0)
        self.assertAlmostEqual(figures["mean_step_ps"], STEP, places=9)
        self.assertAlmostEqual(figures["inl_ps"], 0.0, places=9)

    def test_reversal_in_both_orders(self):
        for code in (3, 125):
            edges = [40 + c * STEP for c in range(ce.CODES)]
            edges[code], edges[code + 1] = edges[code + 1], edges[code]
            figures = ce.window_figures([value % ce.PERIOD_PS for value in edges])
            self.assertEqual(figures["reversals"], 1)

    def test_worst_inl_and_mean_both_orders(self):
        for first, second in ((10, 80), (80, 10)):
            def bowed(code):
                value = 40 + code * STEP
                for start, depth in ((first, 5.0), (second, 9.0)):
                    if start <= code <= start + 16:
                        value += depth * math.sin(math.pi * (code - start) / 16)
                return value
            figures = ce.window_figures(self.column(bowed))
            self.assertAlmostEqual(figures["inl_ps"], 9.0, places=6)
            self.assertEqual(figures["inl_window_start"], second)

    def test_mean_step_of_a_slow_stretch(self):
        steps = [10.0 if 20 <= c < 36 else None for c in range(ce.CODES)]
        slow = sum(1 for s in steps if s) * 10.0
        fast = (ce.PERIOD_PS - slow) / (ce.CODES - 16)
        points, value = [], 40.0
        for step in steps:
            points.append(value)
            value += step if step else fast
        figures = ce.window_figures([p % ce.PERIOD_PS for p in points])
        self.assertAlmostEqual(figures["mean_step_ps"], 10.0, places=9)
        self.assertAlmostEqual(figures["mean_step_min_ps"], 10.0, places=9)

    def test_column_that_does_not_turn_once_fails(self):
        with self.assertRaises(ce.EdgeError):
            ce.window_figures([(40 + c * STEP / 2) % ce.PERIOD_PS for c in range(ce.CODES)])
        with self.assertRaises(ce.EdgeError):
            ce.window_figures([40.0] * 100)


# ============================================================================
# Word-rate sign sequence
# ============================================================================

class SignSteps(unittest.TestCase):

    def test_reversal_in_either_half(self):
        down = [(-1, 500 - 12.2 * (k // 4)) for k in range(12)]
        up = [(1, down[-1][1] + 12.2 * (k // 4)) for k in range(1, 13)]
        self.assertAlmostEqual(ce.largest_reversal(down + up), 0.0, places=9)
        glitch_down = list(down)
        glitch_down[5] = (-1, glitch_down[5][1] + 24.4)
        self.assertAlmostEqual(ce.largest_reversal(glitch_down + up), 24.4, places=6)
        glitch_up = list(up)
        glitch_up[6] = (1, glitch_up[6][1] - 3.0)
        self.assertAlmostEqual(ce.largest_reversal(down + glitch_up), 3.0, places=6)


# ============================================================================
# Files and command line
# ============================================================================

class Files(unittest.TestCase):

    def test_tree_command_writes_a_readable_table(self):
        raw = written(raw_text(raw_rows(ideal, {c: 0.05 for c in ce.CLOCKS})))
        table = raw + ".edges"
        out = io.StringIO()
        with redirect_stdout(out):
            status = ce.main(["tree", raw, "--edges", table])
        self.assertEqual(status, 0)
        self.assertIn("block.skew_l_to_d_ps = 0.000", out.getvalue())
        edges = ce.read_edges(table)
        self.assertAlmostEqual(edges["e1"][77], ideal("e1", 77), places=3)
        with redirect_stdout(io.StringIO()):
            self.assertEqual(ce.main(["rotator", table]), 0)

    def test_garbled_files_fail(self):
        for name, command in (("clock_raw_header.txt", "tree"), ("clock_raw_text.txt", "tree"),
                              ("clock_raw_nan.txt", "tree"), ("clock_raw_short_row.txt", "tree"),
                              ("clock_edges_short.txt", "rotator"), ("clock_edges_range.txt", "rotator"),
                              ("clock_edges_order.txt", "rotator"), ("sign_steps_direction.txt", "steps"),
                              ("missing_file.txt", "steps")):
            arguments = [command, str(CASES / name)]
            if command == "tree":
                arguments += ["--edges", str(CASES / "unused_edges.txt")]
            with self.subTest(case=name), redirect_stderr(io.StringIO()), redirect_stdout(io.StringIO()):
                self.assertEqual(ce.main(arguments), 1)
            self.assertFalse((CASES / "unused_edges.txt").exists())


if __name__ == "__main__":
    unittest.main()
