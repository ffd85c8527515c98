# ============================================================================
# test_converter_edges.py : known-answer tests of the converter figures
# ============================================================================

import io
import pathlib
import re
import sys
import tempfile
import unittest
from contextlib import redirect_stderr, redirect_stdout

import numpy as np

HERE  = pathlib.Path(__file__).resolve().parent
CASES = HERE / "cases"
sys.path.insert(0, str(HERE.parent / "bench"))

import converter_edges as cv  # noqa: E402

PERIOD = 1562.5e-12
VDD    = 1.2
STEP   = 6.25 * PERIOD       # at a peak of the input, so the jump adds no crossing
SHIFT  = 48.8e-12


# ============================================================================
# Builders
# ============================================================================

def ramps(events, low, high, stop):
    """A level that starts low and toggles at each event time with a 10 ps
    ramp centred on it, as (times, values)."""
    times, values, level = [0.0], [low], low
    for when in sorted(events):
        other = high if level == low else low
        times += [when - 5e-12, when + 5e-12]
        values += [level, other]
        level = other
    times.append(stop)
    values.append(level)
    return np.array(times), np.array(values)


def chain_waves(time, swing, delays, late_first_fall=0.0, common=0.9):
    """Sine inputs of the given single-ended swing and common mode with a
    phase step, and outputs whose edges follow the input crossings by the
    given delays (rise_p, fall_p); outn mirrors outp. The first fall_p after
    the step is late_first_fall later."""
    shift = np.where(time > STEP, SHIFT, 0.0)
    phase = 2 * np.pi * (time - shift) / PERIOD
    inp = common + swing / 2 * np.sin(phase)
    inn = common - swing / 2 * np.sin(phase)
    rise_in = [k * PERIOD + (SHIFT if k * PERIOD > STEP else 0) for k in range(1, 12)]
    fall_in = [(k + 0.5) * PERIOD + (SHIFT if (k + 0.5) * PERIOD > STEP else 0) for k in range(0, 12)]
    rise_p, fall_p = delays
    first_after = min(t for t in fall_in if t > STEP)
    p_events = [t + rise_p for t in rise_in] + \
               [t + fall_p + (late_first_fall if t == first_after else 0.0) for t in fall_in[1:]]
    n_events = [t + rise_p for t in fall_in] + [t + fall_p for t in rise_in]
    stop = time[-1]
    outp = np.interp(time, *ramps([PERIOD / 2 + fall_p] + p_events, VDD, 0.0, stop))
    outn = np.interp(time, *ramps(n_events, 0.0, VDD, stop))
    return inp, inn, outp, outn


def write_swing(path, chains, commons=None):
    time = np.arange(0, 11 * PERIOD, 0.5e-12)
    columns = {"time": time}
    commons = commons or [0.9] * len(chains)
    for k, ((swing, delays, late), common) in enumerate(zip(chains, commons)):
        inp, inn, outp, outn = chain_waves(time, swing, delays, late, common)
        columns[f"v(mp{k})"] = inp
        columns[f"v(mn{k})"] = inn
        columns[f"v(op{k})"] = outp
        columns[f"v(on{k})"] = outn
        columns[f"i(vcv{k})"] = np.full_like(time, -500e-6)
    with open(path, "w") as handle:
        handle.write(" ".join(columns) + "\n")
        np.savetxt(handle, np.column_stack(list(columns.values())), fmt="%.9e")


def write_calibration(path, levels):
    """Mixer outputs only, as sines of the given (swing, common mode) over
    three periods, the points uneven in time as ngspice writes them."""
    time = np.sort(np.concatenate((np.arange(0, 3 * PERIOD, 1e-12), np.arange(0.3e-12, 3 * PERIOD, 7e-12))))
    columns = {"time": time}
    for k, (swing, common) in enumerate(levels):
        columns[f"v(mp{k})"] = common + swing / 2 * np.sin(2 * np.pi * time / PERIOD)
        columns[f"v(mn{k})"] = common - swing / 2 * np.sin(2 * np.pi * time / PERIOD)
    with open(path, "w") as handle:
        handle.write(" ".join(columns) + "\n")
        np.savetxt(handle, np.column_stack(list(columns.values())), fmt="%.9e")


def write_offsets(path, thresholds):
    sweep = np.arange(-0.02, 0.02 + 1e-9, 0.0001)
    columns = {"v-sweep": sweep, "v(inp,inn)": sweep}
    for k, threshold in enumerate(thresholds):
        columns[f"v(op{k})"] = VDD / (1 + np.exp(-(sweep - threshold) / 0.001))
        columns[f"v(on{k})"] = VDD - columns[f"v(op{k})"]
    with open(path, "w") as handle:
        handle.write(" ".join(columns) + "\n")
        np.savetxt(handle, np.column_stack(list(columns.values())), fmt="%.9e")


def run(argv):
    out, err = io.StringIO(), io.StringIO()
    with redirect_stdout(out), redirect_stderr(err):
        status = cv.main(argv)
    return status, out.getvalue(), err.getvalue()


def figures(text):
    found = {}
    for line in text.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            found[name] = float(value)
    return found


# ============================================================================
# Tests
# ============================================================================

class CrossingTest(unittest.TestCase):
    def test_linear_crossings(self):
        x = np.array([0.0, 1.0, 2.0, 3.0])
        y = np.array([-1.0, 1.0, -1.0, 3.0])
        np.testing.assert_allclose(cv.crossings(x, y, 0.0, True), [0.5, 2.25])
        np.testing.assert_allclose(cv.crossings(x, y, 0.0, False), [1.5])


class ChainTest(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.path = pathlib.Path(self.folder.name) / "swing.txt"

    def tearDown(self):
        self.folder.cleanup()

    def test_delay_duty_and_settling(self):
        write_swing(self.path, [(0.35, (100e-12, 120e-12), 10e-12)])
        columns = cv.read_columns(self.path, "time")
        row = cv.chain_figures(columns["time"], columns["v(mp0)"], columns["v(mn0)"], columns["v(op0)"],
                               columns["v(on0)"], columns["i(vcv0)"], VDD, PERIOD, STEP)
        self.assertAlmostEqual(row["swing_v"], 0.35, delta=0.002)
        self.assertAlmostEqual(row["common_v"], 0.9, delta=0.0005)
        self.assertAlmostEqual(row["delay_rise_p_ps"], 100.0, delta=0.2)
        self.assertAlmostEqual(row["delay_rise_n_ps"], 100.0, delta=0.2)
        self.assertAlmostEqual(row["duty_pct"], 50 + 20e-12 / PERIOD * 100, delta=0.02)
        # the late edge is the first after the step; the next crossing, half a
        # period on, is settled
        self.assertAlmostEqual(row["settle_ps"], PERIOD / 2 * 1e12 + 100.0, delta=0.5)
        self.assertAlmostEqual(row["current_ua"], 500.0, delta=0.01)

    def test_settled_at_once(self):
        write_swing(self.path, [(0.35, (100e-12, 100e-12), 0.0)])
        columns = cv.read_columns(self.path, "time")
        row = cv.chain_figures(columns["time"], columns["v(mp0)"], columns["v(mn0)"], columns["v(op0)"],
                               columns["v(on0)"], columns["i(vcv0)"], VDD, PERIOD, STEP)
        self.assertAlmostEqual(row["settle_ps"], 100.0, delta=0.5)
        self.assertAlmostEqual(row["duty_pct"], 50.0, delta=0.02)

    def test_swing_figures(self):
        chains = [(0.20, (100e-12, 100e-12), 0.0), (0.35, (104e-12, 130e-12), 0.0),
                  (0.50, (103e-12, 103e-12), 0.0)]
        write_swing(self.path, chains)
        status, out, err = run(["swing", str(self.path), "--vdd", "1.2", "--period-ps", "1562.5",
                                "--step-ps", str(STEP * 1e12), "--chains", "3", "--nominal", "1"])
        self.assertEqual(status, 0, err)
        found = figures(out)
        # 101.333 at 0.25 V, 104 at 0.35 V, 103.333 at 0.45 V
        self.assertAlmostEqual(found["delay_change_ps"], 104 - 101.333, delta=0.1)
        self.assertAlmostEqual(found["duty_pct"], 50 + 26e-12 / PERIOD * 100, delta=0.02)
        self.assertAlmostEqual(found["delay_ps"], 104.0, delta=0.2)

    def test_range_ends_at_largest_swing(self):
        chains = [(0.20, (100e-12, 100e-12), 0.0), (0.30, (104e-12, 104e-12), 0.0),
                  (0.40, (110e-12, 110e-12), 0.0)]
        write_swing(self.path, chains, commons=[0.905, 0.903, 0.897])
        status, out, err = run(["swing", str(self.path), "--vdd", "1.2", "--period-ps", "1562.5",
                                "--step-ps", str(STEP * 1e12), "--chains", "3", "--nominal", "1"])
        self.assertEqual(status, 0, err)
        found = figures(out)
        # 102 at 0.25 V, 110 at 0.40 V, the largest swing
        self.assertAlmostEqual(found["delay_change_ps"], 8.0, delta=0.1)
        self.assertAlmostEqual(found["swing_top_v"], 0.40, delta=0.002)
        self.assertAlmostEqual(found["common_v"], 0.9017, delta=0.0005)
        self.assertAlmostEqual(found["common_spread_mv"], 8.0, delta=0.3)

    def test_common_mode_must_hold(self):
        chains = [(0.20, (100e-12, 100e-12), 0.0), (0.50, (103e-12, 103e-12), 0.0)]
        write_swing(self.path, chains, commons=[0.9, 0.912])
        status, _, err = run(["swing", str(self.path), "--vdd", "1.2", "--period-ps", "1562.5",
                              "--step-ps", str(STEP * 1e12), "--chains", "2", "--nominal", "0"])
        self.assertEqual(status, 1)
        self.assertIn("common mode moves by 12.0 mV", err)

    def test_swings_must_cover_range(self):
        write_swing(self.path, [(0.30, (100e-12, 100e-12), 0.0), (0.50, (103e-12, 103e-12), 0.0)])
        status, _, err = run(["swing", str(self.path), "--vdd", "1.2", "--period-ps", "1562.5",
                              "--step-ps", str(STEP * 1e12), "--chains", "2", "--nominal", "0"])
        self.assertEqual(status, 1)
        self.assertIn("do not cover", err)

    def test_missing_chain_fails(self):
        write_swing(self.path, [(0.35, (100e-12, 100e-12), 0.0)])
        status, _, err = run(["swing", str(self.path), "--vdd", "1.2", "--period-ps", "1562.5",
                              "--step-ps", str(STEP * 1e12), "--chains", "2", "--nominal", "0"])
        self.assertEqual(status, 1)
        self.assertIn("no column", err)


class OverSwingTest(unittest.TestCase):
    def test_order_does_not_matter(self):
        forward = cv.over_swing([0.2, 0.35, 0.5], [100.0, 104.0, 103.0])
        backward = cv.over_swing([0.5, 0.35, 0.2], [103.0, 104.0, 100.0])
        np.testing.assert_allclose(sorted(forward), sorted(backward))
        self.assertAlmostEqual(max(forward) - min(forward), 104 - 101.3333, places=3)

    def test_worst_duty_either_side(self):
        low = cv.over_swing([0.2, 0.5], [48.0, 50.0])
        high = cv.over_swing([0.2, 0.5], [52.0, 50.0])
        self.assertAlmostEqual(low[np.argmax(np.abs(low - 50))], 48 + 2 * 0.05 / 0.3, places=6)
        self.assertAlmostEqual(high[np.argmax(np.abs(high - 50))], 52 - 2 * 0.05 / 0.3, places=6)


class CalibrationTest(unittest.TestCase):
    AMPLITUDES = "0.01,0.02,0.04,0.08,0.16"

    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.path = pathlib.Path(self.folder.name) / "calibration.txt"

    def tearDown(self):
        self.folder.cleanup()

    def calibrate(self, levels, band="8"):
        write_calibration(self.path, levels)
        return run(["calibrate", str(self.path), "--vdd", "1.2", "--period-ps", "1562.5",
                    "--amplitudes", self.AMPLITUDES, "--points", "4", "--from", "0.22", "--to", "0.46",
                    "--nominal", "0.35", "--band-mv", band])

    def test_points_within_band(self):
        # the last run is 10 mV off the first, so the points end at 0.40 V
        status, out, err = self.calibrate([(0.1, 0.900), (0.2, 0.900), (0.3, 0.899), (0.4, 0.897),
                                           (0.45, 0.890)])
        self.assertEqual(status, 0, err)
        picked = [float(value) for value in re.findall(r"^point \d+: amplitude (\S+) V", out, re.M)]
        expected = [0.02 * 2 ** 0.2, 0.02 * 2 ** 0.8, 0.04 * 2 ** 0.4, 0.08]
        np.testing.assert_allclose(picked, expected, rtol=1e-3)
        self.assertIn("nominal point 2", out)
        self.assertAlmostEqual(float(re.search(r"^common mode (\S+) V at the nominal", out, re.M).group(1)),
                               0.898, delta=0.0002)
        self.assertIn("at most 0.400 V of swing within 8 mV", out)

    def test_points_end_at_range_top(self):
        status, out, err = self.calibrate([(0.1, 0.9), (0.2, 0.9), (0.3, 0.9), (0.4, 0.9), (0.5, 0.9)])
        self.assertEqual(status, 0, err)
        self.assertIn("amplitude 0.12126 V for a swing of 0.460 V", out)

    def test_smallest_swing_too_large(self):
        status, _, err = self.calibrate([(0.23, 0.9), (0.3, 0.9), (0.35, 0.9), (0.4, 0.9), (0.45, 0.9)])
        self.assertEqual(status, 1)
        self.assertIn("above 0.22 V", err)

    def test_band_left_below_range(self):
        status, _, err = self.calibrate([(0.1, 0.9), (0.2, 0.9), (0.3, 0.88), (0.4, 0.87), (0.45, 0.86)])
        self.assertEqual(status, 1)
        self.assertIn("not above 0.25 V", err)


class OffsetTest(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.path = pathlib.Path(self.folder.name) / "offset.txt"

    def tearDown(self):
        self.folder.cleanup()

    def test_known_sigma(self):
        thresholds = [-0.002, 0.0, 0.001, 0.003]
        write_offsets(self.path, thresholds)
        status, out, err = run(["offset", str(self.path), "--vdd", "1.2", "--count", "4"])
        self.assertEqual(status, 0, err)
        found = figures(out)
        self.assertAlmostEqual(found["offset_sigma_mv"], np.std(np.array(thresholds) * 1e3, ddof=1), delta=0.01)
        self.assertAlmostEqual(found["offset_min_mv"], -2.0, delta=0.01)
        self.assertAlmostEqual(found["offset_max_mv"], 3.0, delta=0.01)
        self.assertAlmostEqual(found["offset_mean_mv"], 0.5, delta=0.01)

    def test_equal_instances_fail(self):
        write_offsets(self.path, [0.001, 0.001, 0.001])
        status, _, err = run(["offset", str(self.path), "--vdd", "1.2", "--count", "3"])
        self.assertEqual(status, 1)
        self.assertIn("do not differ", err)

    def test_instance_without_switching_fails(self):
        write_offsets(self.path, [0.001, 0.05])
        status, _, err = run(["offset", str(self.path), "--vdd", "1.2", "--count", "2"])
        self.assertEqual(status, 1)
        self.assertIn("instance 1", err)


class InputTest(unittest.TestCase):
    def test_missing_file(self):
        status, _, err = run(["offset", str(CASES / "no_such_file.txt"), "--vdd", "1.2", "--count", "2"])
        self.assertEqual(status, 1)
        self.assertIn("cannot read", err)

    def test_garbled_file(self):
        status, _, err = run(["offset", str(CASES / "converter_garbled.txt"), "--vdd", "1.2", "--count", "2"])
        self.assertEqual(status, 1)
        self.assertIn("not a number", err)

    def test_short_row(self):
        status, _, err = run(["swing", str(CASES / "converter_short_row.txt"), "--vdd", "1.2",
                              "--period-ps", "1562.5", "--step-ps", "9375", "--chains", "1", "--nominal", "0"])
        self.assertEqual(status, 1)
        self.assertIn("fields", err)


if __name__ == "__main__":
    unittest.main()
