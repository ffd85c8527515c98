# ============================================================================
# test_model_corner.py : corner folder reading and the eye on lane patterns
# ============================================================================

import pathlib
import shutil
import tempfile
import unittest

import numpy as np

import model_cases as cases
from model.corner import Corner
from model.pulses import edge_signal, pulse_signal
from model.readers import ModelError

# crossing of a ramp edge at VREF, ps after its boundary
RAMP_CROSSING = cases.DELAY + cases.RAMP / 2


class Folder(unittest.TestCase):
    def setUp(self):
        self.folder = pathlib.Path(tempfile.mkdtemp())

    def tearDown(self):
        shutil.rmtree(self.folder)


class Reading(Folder):
    def test_good_folder(self):
        corner = Corner.load(cases.corner_folder(self.folder))
        self.assertEqual(corner.name, "slow")
        self.assertEqual(corner.data_start_ps, 1171.875)
        self.assertAlmostEqual(corner.responses.swing, 1.0)

    def test_missing_files(self):
        for name in ("corner.txt", "clock_path.txt", "pulses.txt", "victim.txt", "crosstalk.txt", "bounce.txt"):
            folder = cases.corner_folder(self.folder / name)
            (folder / name).unlink()
            with self.subTest(missing=name), self.assertRaises(ModelError):
                Corner.load(folder)

    def test_garbled_corner_files(self):
        for case in ("corner_garbled.txt", "corner_unknown.txt", "corner_missing_key.txt"):
            folder = cases.corner_folder(self.folder / case)
            shutil.copy(cases.CASES / case, folder / "corner.txt")
            with self.subTest(case=case), self.assertRaises(ModelError):
                Corner.load(folder)

    def test_garbled_response_rows(self):
        folder = cases.corner_folder(self.folder)
        lines = (folder / "victim.txt").read_text().splitlines()
        lines[200] = lines[200].replace(" ", " x", 1)
        (folder / "victim.txt").write_text("\n".join(lines) + "\n")
        with self.assertRaises(ModelError):
            Corner.load(folder)

    def test_row_off_the_grid(self):
        folder = cases.corner_folder(self.folder)
        lines = (folder / "crosstalk.txt").read_text().splitlines()
        fields = lines[300].split()
        fields[0] = f"{float(fields[0]) + 1.0:.7f}"
        lines[300] = " ".join(fields)
        (folder / "crosstalk.txt").write_text("\n".join(lines) + "\n")
        with self.assertRaises(ModelError):
            Corner.load(folder)

    def test_unsettled_pulse(self):
        times = -cases.UI + cases.STEP * np.arange(8 * cases.POINTS)
        tail = 0.02 * (times > 6 * cases.UI)
        folder = cases.corner_folder(self.folder, left=tail)
        with self.assertRaises(ModelError):
            Corner.load(folder)

    def test_short_bounce_run(self):
        folder = cases.corner_folder(self.folder)
        lines = (folder / "bounce.txt").read_text().splitlines()
        (folder / "bounce.txt").write_text("\n".join(lines[:5000]) + "\n")
        with self.assertRaises(ModelError):
            Corner.load(folder)

    def test_runs_of_another_corner(self):
        for old, new in (("corner = slow", "corner = fast"), ("temp_c = 125", "temp_c = -40"),
                         ("vdd_v = 1.14", "vdd_v = 1.2")):
            folder = cases.corner_folder(self.folder / new.split()[0])
            text = (folder / "pulses.txt").read_text()
            self.assertIn(old, text)
            (folder / "pulses.txt").write_text(text.replace(old, new))
            with self.subTest(pulses=new), self.assertRaises(ModelError):
                Corner.load(folder)


class LaneEye(Folder):
    def test_ramp_edges_without_disturbance(self):
        corner = Corner.load(cases.corner_folder(self.folder))
        self.assertAlmostEqual(corner.eye.width_ui, 1.0, places=9)
        self.assertAlmostEqual(corner.eye.height, 1.0, places=9)
        self.assertAlmostEqual(corner.eye_centre_ps, (RAMP_CROSSING + cases.UI / 2) % cases.UI, delta=0.5 * cases.STEP)
        self.assertAlmostEqual(corner.superposition_error, 0.0, places=9)

    def test_bounce_held_high_and_low(self):
        # Crossings where the blended level reaches VREF: share s with
        # -0.5 + 0.03 + s (1 - 0.08) = 0 on both edges, so rising crossings
        # come s*50 ps and falling ones (1-s)*50 ps into their ramps.
        corner = Corner.load(cases.corner_folder(self.folder, bounce_high=-0.05, bounce_low=0.03))
        share = 0.47 / 0.92
        spread = abs(2 * share - 1) * cases.RAMP
        self.assertAlmostEqual(corner.eye.width_ui, 1 - spread / cases.UI, places=6)
        self.assertAlmostEqual(corner.eye.height, 2 * min(0.5 - 0.05, 0.5 - 0.03), places=6)
        self.assertAlmostEqual(corner.lane.bounce_down, 0.05, places=9)
        self.assertAlmostEqual(corner.lane.bounce_up, 0.03, places=9)

    def test_bounce_the_other_way(self):
        corner = Corner.load(cases.corner_folder(self.folder, bounce_high=-0.03, bounce_low=0.05))
        self.assertAlmostEqual(corner.eye.height, 2 * min(0.5 - 0.03, 0.5 - 0.05), places=6)

    def test_crosstalk_closes_the_eye_by_its_peak(self):
        times = -cases.UI + cases.STEP * np.arange(8 * cases.POINTS)
        bump = 0.04 * ((times > 0) & (times < cases.UI))
        corner = Corner.load(cases.corner_folder(self.folder, left=bump))
        self.assertAlmostEqual(corner.lane.crosstalk_peak, 0.04, places=9)
        self.assertAlmostEqual(corner.peak_distortion_eye.height, 2 * (0.5 - 0.04), places=6)

    def test_crossing_table_of_ramps(self):
        corner = Corner.load(cases.corner_folder(self.folder))
        self.assertAlmostEqual(corner.crossing_mean_ps(), RAMP_CROSSING, places=6)
        self.assertEqual(len(corner.crossings), 1 << corner.history_bits)
        for crossing in corner.crossings:
            self.assertAlmostEqual(crossing, RAMP_CROSSING, places=6)
        self.assertEqual(max(abs(value) for value in corner.crossing_deviations), 0.0)


class Superposition(unittest.TestCase):
    def test_edges_rebuild_the_levels(self):
        points, before = 16, 16
        rise = np.concatenate((np.zeros(before), np.ones(3 * points)))
        signal = edge_signal(rise, rise, 1.0, -0.5, [0, 1, 1, 0, 1], before, points, 5 * points)
        self.assertTrue(np.allclose(signal, np.repeat([0, 1, 1, 0, 1], points) - 0.5))

    def test_slow_edge_sets_the_crossing(self):
        points, before = 16, 16
        rise = np.concatenate((np.zeros(before), np.linspace(0, 1, 9)[1:], np.ones(3 * points - 8)))
        fall = np.concatenate((np.zeros(before), np.linspace(0, 1, 5)[1:], np.ones(3 * points - 4)))
        signal = edge_signal(rise, fall, 1.0, 0.0, [0, 1, 0], before, points, 3 * points)
        self.assertAlmostEqual(signal[points + 3], 0.5)
        self.assertAlmostEqual(signal[2 * points + 1], 0.5)

    def test_pulses_add(self):
        pulse = np.array([0.0, 1.0, 0.5, 0.25])
        signal = pulse_signal(pulse, [1, 1, 0], 1, 2, 6)
        self.assertTrue(np.allclose(signal, [1.0, 0.5, 1.25, 0.5, 0.25, 0.0]))


if __name__ == "__main__":
    unittest.main()
