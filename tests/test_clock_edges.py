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


COARSE_PASSES = ([0, 1, 4, 8, 12, 16, 20, 24, 28, 31, 32, 33, 36, 40, 44, 48, 52, 56, 60, 63, 64],
                 [64, 65, 68, 72, 76, 80, 84, 88, 92, 95, 96, 97, 100, 104, 108, 112, 116, 120, 124, 127, 0])
FULL_PASSES   = (list(range(0, 33)), list(range(32, 65)))


def raw_rows(static, passes=COARSE_PASSES, periods=4, late=None):
    """Raw rows of passes whose edges are static(clock, code) a whole number
    of periods on; late maps (pass, index) to a shift of every clock there."""
    rows = []
    for number, codes in enumerate(passes):
        for index, code in enumerate(codes):
            for clock in ce.CLOCKS:
                time = static(clock, code) + (periods + index) * ce.PERIOD_PS
                time += (late or {}).get((number, index), 0.0)
                rows.append({"pass": number, "index": index, "code_d": code, "code_l": code,
                             "code_r": code, "clock": clock, "rise_ps": time,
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
# Coarse schedule and interpolation
# ============================================================================

def bowed(clock, code):
    return (ideal(clock, code) + 6 * math.sin(2 * math.pi * code / 32)) % ce.PERIOD_PS


class Interpolation(unittest.TestCase):

    def test_coarse_codes(self):
        codes = ce.coarse_codes()
        self.assertEqual(len(codes), 40)
        self.assertEqual(codes[:12], [0, 1, 4, 8, 12, 16, 20, 24, 28, 31, 32, 33])
        self.assertEqual(codes[-3:], [120, 124, 127])

    def test_straight_line_is_exact(self):
        codes = [0, 1, 4, 8, 12, 16, 20, 24, 28, 31, 32]
        found = ce.interpolate(codes, [7 + 3.5 * code for code in codes], range(33))
        for code in range(33):
            self.assertAlmostEqual(found[code], 7 + 3.5 * code, places=9)

    def test_cubic_within_a_quadrant_is_exact(self):
        def cubic(code):
            return 0.01 * code ** 3 - 0.3 * code ** 2 + 2 * code + 5
        codes = [32, 33, 36, 40, 44, 48, 52, 56, 60, 63, 64]
        found = ce.interpolate(codes, [cubic(code) for code in codes], range(32, 65))
        for code in range(32, 65):
            self.assertAlmostEqual(found[code], cubic(code), places=9)

    def test_quadrants_are_not_mixed(self):
        # a kink at code 32: each side is a straight line of its own
        def kinked(code):
            return 10.0 * code if code <= 32 else 320 + 14.0 * (code - 32)
        codes = [0, 1, 4, 8, 12, 16, 20, 24, 28, 31, 32, 33, 36, 40, 44, 48, 52, 56, 60, 63, 64]
        found = ce.interpolate(codes, [kinked(code) for code in codes], range(65))
        self.assertAlmostEqual(found[30], 300.0, places=9)
        self.assertAlmostEqual(found[34], 348.0, places=9)

    def test_sine_bow_within_a_tenth_ps(self):
        # a 6 ps bow of one quadrant's period, read every fourth code: linear
        # interpolation would miss by 0.46 ps, the cubics by under 0.06
        codes = ce.coarse_codes()
        codes = codes + [128]
        values = [6 * math.sin(2 * math.pi * code / 32) for code in codes]
        found = ce.interpolate(codes, values, range(129))
        errors = [abs(found[code] - 6 * math.sin(2 * math.pi * code / 32)) for code in range(129)]
        self.assertLess(max(errors), 0.06)
        self.assertGreater(max(errors), 0.001)

    def test_boundary_code_is_no_node(self):
        # code 32 sits 4 ps off a line that runs through both quadrants
        def displaced(code):
            return 12.0 * code + (-4.0 if code == 32 else 0.0)
        codes = [0, 1, 4, 8, 12, 16, 20, 24, 28, 31, 32, 33, 36, 40, 44, 48, 52, 56, 60, 63, 64]
        found = ce.interpolate(codes, [displaced(code) for code in codes], range(65))
        for code in (29, 30, 34, 35):
            self.assertAlmostEqual(found[code], 12.0 * code, places=9)
        self.assertAlmostEqual(found[32], 12.0 * 32 - 4.0, places=9)

    def test_code_without_an_inner_node_below_fails(self):
        codes = [0, 4, 8, 12, 16, 20, 24, 28, 31, 32]
        with self.assertRaises(ce.EdgeError):
            ce.interpolate(codes, [float(code) for code in codes], range(33))

    def test_missing_boundary_fails(self):
        with self.assertRaises(ce.EdgeError):
            ce.interpolate([0, 4, 8, 12, 16, 20, 24, 28], [0.0] * 8, range(32))

    def test_edge_table_of_a_bowed_tree(self):
        measured, settle = ce.measured_edges(raw_rows(bowed))
        self.assertAlmostEqual(settle, 0.0, places=9)
        edges, duty = ce.edge_table(measured)
        for clock in ce.CLOCKS:
            for code in range(ce.CODES):
                self.assertLess(abs(ce.wrap(edges[clock][code] - bowed(clock, code))), 0.06)
            self.assertAlmostEqual(max(abs(value) for value in duty[clock]), 0.0, places=9)

    def test_settle_shows_a_late_pass_end(self):
        # code 64 read 0.7 ps late at the end of pass 0, held at the start of pass 1
        measured, settle = ce.measured_edges(raw_rows(ideal, late={(0, 20): 0.7}))
        self.assertAlmostEqual(settle, 0.7, places=9)
        self.assertAlmostEqual(measured["d0"][64][0] % ce.PERIOD_PS, ideal("d0", 64), places=6)

    def test_missing_code_fails(self):
        passes = (COARSE_PASSES[0], [code for code in COARSE_PASSES[1] if code != 96])
        rows = raw_rows(ideal, passes=passes)
        measured, _ = ce.measured_edges(rows)
        with self.assertRaises(ce.EdgeError):
            ce.edge_table(measured)

    def test_gap_in_indices_fails(self):
        rows = [row for row in raw_rows(ideal) if not (row["pass"] == 0 and row["index"] == 5)]
        with self.assertRaises(ce.EdgeError):
            ce.measured_edges(rows)

    def test_code_read_twice_unheld_fails(self):
        passes = ([0, 4, 8], [4, 8, 12])
        rows = raw_rows(ideal, passes=passes)
        with self.assertRaises(ce.EdgeError):
            ce.measured_edges(rows)


# ============================================================================
# Rotator over two quadrants
# ============================================================================

class TwoQuadrants(unittest.TestCase):

    def test_ideal_sweep(self):
        figures, _ = ce.rotator_figures(*ce.measured_edges(raw_rows(ideal, passes=FULL_PASSES)))
        self.assertEqual(figures["reversals"], 0)
        self.assertAlmostEqual(figures["mean_step_ps"], STEP, places=9)
        self.assertAlmostEqual(figures["inl_ps"], 0.0, places=9)
        self.assertAlmostEqual(figures["inl_two_quadrants_ps"], 0.0, places=9)
        self.assertAlmostEqual(figures["interp_error_ps"], 0.0, places=9)

    def test_two_quadrant_inl_of_a_bow(self):
        # a bow of 9 ps peak at code 32 over codes 0..64
        def arched(clock, code):
            return (ideal(clock, code) + 9 * math.sin(math.pi * code / 64)) % ce.PERIOD_PS
        figures, _ = ce.rotator_figures(*ce.measured_edges(raw_rows(arched, passes=FULL_PASSES)))
        self.assertAlmostEqual(figures["inl_two_quadrants_ps"], 9.0, places=6)
        self.assertLess(figures["inl_ps"], 9.0 * 0.2)

    def test_interpolation_error_worst_in_both_orders(self):
        for first, second in ((10, 50), (50, 10)):
            def bumped(clock, code):
                value = ideal(clock, code)
                if clock == "e2" and code == first:
                    value += 0.8
                if clock == "l" and code == second:
                    value -= 1.3
                return value % ce.PERIOD_PS
            figures, clock = ce.rotator_figures(*ce.measured_edges(raw_rows(bumped, passes=FULL_PASSES)))
            self.assertAlmostEqual(figures["interp_error_ps"], 1.3, places=6)
            self.assertEqual((clock, figures["interp_error_code"]), ("l", second))

    def test_reversal_in_the_sweep(self):
        def swapped(clock, code):
            value = ideal(clock, code)
            if clock == "l" and code in (40, 41):
                value += STEP if code == 40 else -STEP
            return value % ce.PERIOD_PS
        figures, _ = ce.rotator_figures(*ce.measured_edges(raw_rows(swapped, passes=FULL_PASSES)))
        self.assertEqual(figures["reversals"], 1)

    def test_short_sweep_fails(self):
        measured, settle = ce.measured_edges(raw_rows(ideal, passes=(list(range(0, 40)),)))
        with self.assertRaises(ce.EdgeError):
            ce.rotator_figures(measured, settle)


# ============================================================================
# Tree figures
# ============================================================================

class TreeFigures(unittest.TestCase):

    def test_ideal_tree(self):
        figures, systematic = ce.tree_figures(edges_of(ideal))
        self.assertAlmostEqual(figures["skew_l_to_d_ps"], 0.0, places=9)
        self.assertAlmostEqual(figures["d1_offset_ps"], 0.0, places=9)
        self.assertAlmostEqual(figures["e3_offset_ps"], 0.0, places=9)
        self.assertAlmostEqual(figures["clock_step_min_ps"], STEP, places=9)
        self.assertAlmostEqual(figures["clock_step_max_ps"], STEP, places=9)
        self.assertAlmostEqual(systematic["d_offset_ps"], 0.0, places=9)
        self.assertAlmostEqual(systematic["e_offset_ps"], 0.0, places=9)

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
            figures, _ = ce.tree_figures(edges_of(planted))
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
            figures, _ = ce.tree_figures(edges_of(planted))
            self.assertAlmostEqual(figures["d1_offset_ps"], -7.0, places=9)
            self.assertAlmostEqual(figures["e2_offset_ps"], 6.0, places=9)
            # E0 sits between D0 and D1, so D1 moved by -7 puts E0 3.5 late
            self.assertAlmostEqual(figures["e0_offset_ps"], 3.5, places=9)

    def test_d_offset_is_the_largest_mean_magnitude(self):
        # one D clock 4 ps late at every code, another 10 ps early over half
        # the codes (mean -5), in both orders
        for late, early in (("d2", "d3"), ("d3", "d2")):
            def planted(clock, code):
                value = ideal(clock, code)
                if clock == late:
                    value += 4.0
                if clock == early and code < 64:
                    value -= 10.0
                return value % ce.PERIOD_PS
            _, systematic = ce.tree_figures(edges_of(planted))
            self.assertAlmostEqual(systematic["d_offset_ps"], 5.0, places=9)

    def test_e_offset_is_the_largest_mean_magnitude(self):
        for e3, e1 in ((-12.0, 2.0), (-2.0, 12.0)):
            def planted(clock, code):
                return (ideal(clock, code) + {"e3": e3, "e1": e1}.get(clock, 0.0)) % ce.PERIOD_PS
            figures, systematic = ce.tree_figures(edges_of(planted))
            self.assertAlmostEqual(figures["e3_offset_mean_ps"], e3, places=9)
            self.assertAlmostEqual(systematic["e_offset_ps"], 12.0, places=9)


# ============================================================================
# Rotator windows
# ============================================================================

class RotatorWindows(unittest.TestCase):

    def test_ideal_points(self):
        figures = ce.window_figures([40 + c * STEP for c in range(65)])
        self.assertEqual(figures["reversals"], 0)
        self.assertAlmostEqual(figures["mean_step_ps"], STEP, places=9)
        self.assertAlmostEqual(figures["inl_ps"], 0.0, places=9)

    def test_reversal_in_both_orders(self):
        for code in (3, 60):
            points = [40 + c * STEP for c in range(65)]
            points[code], points[code + 1] = points[code + 1], points[code]
            self.assertEqual(ce.window_figures(points)["reversals"], 1)

    def test_worst_inl_and_mean_both_orders(self):
        for first, second in ((10, 40), (40, 10)):
            def bowed_at(code):
                value = 40 + code * STEP
                for start, depth in ((first, 5.0), (second, 9.0)):
                    if start <= code <= start + 16:
                        value += depth * math.sin(math.pi * (code - start) / 16)
                return value
            figures = ce.window_figures([bowed_at(c) for c in range(65)])
            self.assertAlmostEqual(figures["inl_ps"], 9.0, places=6)
            self.assertEqual(figures["inl_window_start"], second)

    def test_mean_step_of_a_slow_stretch(self):
        points, value = [], 40.0
        for code in range(65):
            points.append(value)
            value += 10.0 if 20 <= code < 36 else STEP
        figures = ce.window_figures(points)
        self.assertAlmostEqual(figures["mean_step_ps"], 10.0, places=9)
        self.assertAlmostEqual(figures["mean_step_min_ps"], 10.0, places=9)

    def test_too_few_codes_fail(self):
        with self.assertRaises(ce.EdgeError):
            ce.window_figures([40 + c * STEP for c in range(16)])

    def test_column_that_does_not_turn_once_fails(self):
        codes = list(range(ce.CODES))
        with self.assertRaises(ce.EdgeError):
            ce.closed_turn(*ce.continuous({c: (40 + c * STEP / 2) % ce.PERIOD_PS for c in codes}))
        with self.assertRaises(ce.EdgeError):
            ce.continuous({0: 40.0, 4: 40.0 + ce.PERIOD_PS / 4})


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

    def test_tree_command_writes_a_table_the_model_reads(self):
        sys.path.insert(0, str(HERE.parent))
        from model.clock import ClockPath
        raw = written(raw_text(raw_rows(bowed)))
        table = raw + ".edges"
        out = io.StringIO()
        with redirect_stdout(out):
            status = ce.main(["tree", raw, "--edges", table])
        self.assertEqual(status, 0)
        self.assertIn("block.skew_l_to_d_ps = 0.000", out.getvalue())
        self.assertIn("block.sweep_codes = 40", out.getvalue())
        self.assertIn("d_offset_ps = 0.000", out.getvalue())
        path = ClockPath.load(table)
        self.assertLess(abs(ce.wrap(path.instant("e1", 77) - bowed("e1", 77))), 0.06)

    def test_rotator_command(self):
        raw = written(raw_text(raw_rows(ideal, passes=FULL_PASSES)))
        out = io.StringIO()
        with redirect_stdout(out):
            self.assertEqual(ce.main(["rotator", raw]), 0)
        self.assertIn("reversals = 0", out.getvalue())
        self.assertIn("interp_error_ps = 0.000", out.getvalue())

    def test_gate_figures(self):
        rows = ce.read_gates(CASES / "gate_swing_good.txt")
        rows.append({"code": "48", "pair": "a", "buffer_swing_v": 0.40, "gate_swing_v": 0.30,
                     "buffer_rise_ps": 100.0, "gate_rise_ps": 94.0})
        figures, node = ce.gate_figures(rows, ce.read_drains(CASES / "unit_drains_good.txt"))
        self.assertAlmostEqual(figures["strobe_swing_v"], 0.40, places=9)
        self.assertAlmostEqual(figures["gate_swing_ratio"], 0.75, places=9)
        # 4 ps late at code 16 and 6 ps early at 48: the larger one, signed
        self.assertAlmostEqual(figures["gate_lag_ps"], -6.0, places=9)
        self.assertAlmostEqual(figures["unit_drain_min_v"], 0.19, places=9)
        # c0 has the higher drain but the larger saturation voltage
        self.assertAlmostEqual(figures["unit_margin_min_v"], 0.03, places=9)
        self.assertEqual(node, "c0")
        rows[1]["gate_rise_ps"] = 100.0 + 57.0
        drains = {"c0": (0.3, 0.1), "c1": (0.2, 0.05)}
        figures, node = ce.gate_figures(rows, drains)
        self.assertAlmostEqual(figures["gate_lag_ps"], 57.0, places=9)
        self.assertAlmostEqual(figures["unit_margin_min_v"], 0.15, places=9)
        self.assertEqual(node, "c1")
        # below saturation the margin is negative
        figures, node = ce.gate_figures(rows, {"c0": (0.1, 0.15), "c1": (0.2, 0.1)})
        self.assertAlmostEqual(figures["unit_margin_min_v"], -0.05, places=9)

    def test_garbled_files_fail(self):
        for name, command in (("clock_raw_header.txt", "tree"), ("clock_raw_text.txt", "tree"),
                              ("clock_raw_nan.txt", "tree"), ("clock_raw_short_row.txt", "tree"),
                              ("clock_raw_text.txt", "rotator"), ("missing_file.txt", "rotator"),
                              ("gate_swing_pair.txt", "gates"), ("gate_swing_short_row.txt", "gates"),
                              ("unit_drains_garbled.txt", "drains"),
                              ("sign_steps_direction.txt", "steps"), ("missing_file.txt", "steps")):
            arguments = [command, str(CASES / name)]
            if command == "tree":
                arguments += ["--edges", str(CASES / "unused_edges.txt")]
            if command == "gates":
                arguments += ["--drains", str(CASES / "unit_drains_good.txt")]
            if command == "drains":
                arguments = ["gates", str(CASES / "gate_swing_good.txt"), "--drains", str(CASES / name)]
            with self.subTest(case=name), redirect_stderr(io.StringIO()), redirect_stdout(io.StringIO()):
                self.assertEqual(ce.main(arguments), 1)
            self.assertFalse((CASES / "unused_edges.txt").exists())


if __name__ == "__main__":
    unittest.main()
