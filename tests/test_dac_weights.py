# ============================================================================
# test_dac_weights.py : rotator DAC weights against the arctangent law
# ============================================================================

import io
import math
import pathlib
import sys
import tempfile
import unittest
from contextlib import redirect_stderr, redirect_stdout

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "bench"))
import dac_weights as dw  # noqa: E402


def outputs(gain=0.12, offset=0.003, error=None):
    values = [offset + gain * dw.law(step) for step in range(dw.STEPS + 1)]
    if error:
        step, amount = error
        values[step] += amount * gain
    return values


def table(values, order=None):
    codes = list(range(len(values))) if order is None else order
    handle = tempfile.NamedTemporaryFile("w", suffix=".txt", delete=False)
    handle.write("code out_v\n" + "".join(f"{code} {values[code]:.9f}\n" for code in codes))
    handle.close()
    return handle.name


class Weights(unittest.TestCase):

    def test_law_has_no_error(self):
        figures = dw.weight_figures(outputs())
        self.assertAlmostEqual(figures["weight_error_pct"], 0.0, places=6)
        self.assertAlmostEqual(figures["unit_ratio"], dw.law(1) / (dw.law(16) - dw.law(15)), places=6)
        self.assertAlmostEqual(figures["phase_error_ps"], 0.0, places=6)
        self.assertEqual(figures["reversals"], 0)
        self.assertAlmostEqual(figures["full_scale_mv"], 120.0, places=6)

    def test_known_error_and_its_phase(self):
        # 1 % of full scale more on pair b at step 8
        figures = dw.weight_figures(outputs(error=(8, 0.01)))
        self.assertAlmostEqual(figures["weight_error_pct"], 1.0, places=6)
        self.assertEqual(figures["weight_error_code"], 8)
        weight = dw.law(8) + 0.01
        angle = math.atan2(weight, 1 - weight) - 8 * math.pi / 64
        self.assertAlmostEqual(figures["phase_error_ps"], angle * 390.625 / (math.pi / 2), places=6)
        self.assertGreater(figures["phase_error_ps"], 0)

    def test_unit_on_the_wrong_pair_is_a_reversal(self):
        values = outputs()
        unit = values[17] - values[16]
        for step in range(17, dw.STEPS + 1):
            values[step] -= 2 * unit
        values[dw.STEPS] += 2 * unit
        figures = dw.weight_figures(values)
        self.assertEqual(figures["reversals"], 1)

    def test_falling_output_fails(self):
        with self.assertRaises(dw.WeightError):
            dw.weight_figures(list(reversed(outputs())))

    def test_rows_in_any_order(self):
        out = io.StringIO()
        with redirect_stdout(out):
            self.assertEqual(dw.main([table(outputs(), order=list(range(dw.STEPS, -1, -1)))]), 0)
        self.assertIn("reversals = 0", out.getvalue())

    def test_garbled_tables_fail(self):
        good = pathlib.Path(table(outputs())).read_text().splitlines()
        cases = {
            "missing code": good[:-1],
            "repeated code": good + [good[4]],
            "text": good[:3] + ["2 low"] + good[4:],
            "header": ["code volts"] + good[1:],
            "nan": good[:3] + ["2 nan"] + good[4:],
        }
        for name, lines in cases.items():
            path = pathlib.Path(tempfile.mkdtemp(), "dac.txt")
            path.write_text("\n".join(lines) + "\n")
            with self.subTest(name), redirect_stderr(io.StringIO()):
                self.assertEqual(dw.main([str(path)]), 1)
        with redirect_stderr(io.StringIO()):
            self.assertEqual(dw.main(["/nonexistent/dac.txt"]), 1)


if __name__ == "__main__":
    unittest.main()
