# ============================================================================
# test_channel_check.py : known-answer tests of the channel |S21| check
# ============================================================================

import os
import pathlib
import subprocess
import sys
import tempfile
import unittest
import warnings

import numpy as np

HERE   = pathlib.Path(__file__).resolve().parent
SCRIPT = HERE.parent / "bench" / "channel_check.py"
sys.path.insert(0, str(SCRIPT.parent))

import channel_check  # noqa: E402

FREQUENCY = 1.28e9
STEP      = 0.5e-12
OMEGA     = 2 * np.pi * FREQUENCY


# ============================================================================
# Signal builders
# ============================================================================

def tau_for(decibels):
    """RC time constant whose first-order |H| at 1.28 GHz is decibels."""
    return np.sqrt(10 ** (-decibels / 10) - 1) / OMEGA


def ramp_response(times, begin, tau):
    """Unit-slope ramp from begin through a first-order RC low pass."""
    elapsed = np.maximum(times - begin, 0.0)
    if tau == 0:
        return elapsed
    return elapsed - tau * (1 - np.exp(-elapsed / tau))


def pulse(times, tau=0.0):
    """The deck's source, 0 to 1 V: 100 ps delay, 20 ps edges, 60 ps flat, through RC tau."""
    corners = [(100e-12, 1), (120e-12, -1), (180e-12, -1), (200e-12, 1)]
    return sum(sign * ramp_response(times, begin, tau) for begin, sign in corners) / 20e-12


def time_grid():
    return np.arange(12001) * STEP


def write_table(path, columns):
    # as ngspice wrdata prints it
    table = np.column_stack(columns)
    with open(path, "w") as handle:
        for row in table:
            handle.write("".join(f" {value:.8e}" for value in row) + " \n")


def write_tran(path, times, v_out, v_source):
    write_table(path, [times, v_out, times, v_source])


def write_ac(path, at_frequency, frequencies=None):
    """10 MHz to 5 GHz in 10 MHz steps, S21 at_frequency at 1.28 GHz only."""
    if frequencies is None:
        frequencies = 1e7 * np.arange(1, 501)
    s21 = np.full(len(frequencies), 0.3 + 0.1j)
    s21[np.abs(frequencies - FREQUENCY) < 1.0] = at_frequency
    write_table(path, [frequencies, s21.real, s21.imag])


# ============================================================================
# Transform and |S21| from the pulse
# ============================================================================

class TransformTests(unittest.TestCase):

    def setUp(self):
        self.times  = time_grid()
        self.source = pulse(self.times)

    def s21(self, v_out):
        return channel_check.s21_fft(self.times, v_out, self.source, np.array([FREQUENCY]))[0]

    def test_spectrum_of_the_source_pulse(self):
        # trapezoid: 80 ps x sinc(80 ps f) x sinc(20 ps f), centred at 150 ps
        spectrum = channel_check.spectrum(self.times, self.source, np.array([0.0, FREQUENCY]))
        self.assertAlmostEqual(spectrum[0].real / 80e-12, 1.0, delta=1e-9)
        expected = 80e-12 * np.sinc(FREQUENCY * 80e-12) * np.sinc(FREQUENCY * 20e-12)
        expected = expected * np.exp(-1j * OMEGA * 150e-12)
        self.assertAlmostEqual(abs(spectrum[1] / expected - 1), 0.0, delta=1e-5)

    def test_half_amplitude_with_delay(self):
        # far port at a quarter of the open-circuit source, 40 ps later: S21 = 0.5
        delayed = np.concatenate((np.zeros(80), self.source[:-80])) * 0.25
        s21 = self.s21(delayed)
        self.assertAlmostEqual(channel_check.decibel(s21), 20 * np.log10(0.5), delta=1e-6)
        self.assertAlmostEqual(np.angle(s21 * np.exp(1j * OMEGA * 40e-12)), 0.0, delta=1e-6)

    def test_first_order_rc(self):
        # matched divider then RC: S21 = 1 / (1 + j w tau)
        for decibels in (-2.0, -1.0, -6.0):
            with self.subTest(decibels=decibels):
                tau = tau_for(decibels)
                s21 = self.s21(0.5 * pulse(self.times, tau))
                self.assertAlmostEqual(channel_check.decibel(s21), decibels, delta=1e-3)
                self.assertAlmostEqual(np.angle(s21), -np.arctan(OMEGA * tau), delta=1e-3)

    def test_decibel(self):
        self.assertAlmostEqual(channel_check.decibel(0.6 + 0.8j), 0.0, delta=1e-12)
        self.assertAlmostEqual(channel_check.decibel(-0.1), -20.0, delta=1e-12)


# ============================================================================
# ac point and judgement
# ============================================================================

class AcPointTests(unittest.TestCase):

    def test_point_at_1g28(self):
        frequencies = 1e7 * np.arange(1, 501)
        s21 = frequencies / 1e10 + 1j
        self.assertEqual(channel_check.s21_ac_at(frequencies, s21, FREQUENCY), 0.128 + 1j)

    def test_missing_or_repeated_point_fails(self):
        cases = {
            "off grid": 1e7 * np.arange(1, 501) + 5e6,
            "repeated": np.concatenate((1e7 * np.arange(1, 501), [FREQUENCY])),
        }
        for name, frequencies in cases.items():
            with self.subTest(case=name), self.assertRaisesRegex(SystemExit, "no ac point"):
                channel_check.s21_ac_at(frequencies, np.ones(len(frequencies)), FREQUENCY)


class JudgeTests(unittest.TestCase):

    def test_within_limits_passes(self):
        self.assertEqual(channel_check.judge(-2.0, -2.0), [])
        self.assertEqual(channel_check.judge(-1.95, -2.04), [])

    def test_misses_fail(self):
        cases = {
            "ac low":        ((-2.15, -2.05), ["ac |S21| -2.150 dB misses", "differ by 0.100"]),
            "FFT high":      ((-2.0, -1.85), ["FFT |S21| -1.850 dB misses", "differ by 0.150"]),
            "disagreement":  ((-1.93, -2.07), ["ac and FFT differ by 0.140 dB"]),
            "factor of two": ((-8.02, -8.02), ["ac |S21| -8.020", "FFT |S21| -8.020"]),
        }
        for name, (figures, messages) in cases.items():
            with self.subTest(case=name):
                failures = channel_check.judge(*figures)
                for message in messages:
                    self.assertTrue(any(message in failure for failure in failures), failures)

    def test_not_a_number_fails(self):
        for figures in ((-2.0, float("nan")), (float("nan"), -2.0), (float("nan"), float("nan"))):
            with self.subTest(figures=figures):
                self.assertNotEqual(channel_check.judge(*figures), [])


# ============================================================================
# Table input
# ============================================================================

GOOD_AC = (" 1.27000000e+09  7.00000000e-01 -3.00000000e-01 \n"
           " 1.28000000e+09  6.00000000e-01 -4.00000000e-01 \n")
GOOD_TRAN = (" 0.00000000e+00  1.00000000e-01  0.00000000e+00  2.00000000e-01 \n"
             " 5.00000000e-13  3.00000000e-01  5.00000000e-13  4.00000000e-01 \n"
             " 1.00000000e-12  5.00000000e-01  1.00000000e-12  6.00000000e-01 \n")
GARBLED_TRAN = {
    "text":          GOOD_TRAN.replace("3.00000000e-01", "3.0000000Oe-01"),
    "NaN":           GOOD_TRAN.replace("3.00000000e-01", "nan"),
    "infinite":      GOOD_TRAN.replace("3.00000000e-01", "inf"),
    "short row":     GOOD_TRAN.replace("  5.00000000e-13  4.00000000e-01", ""),
    "single scale":  " 0.0 0.1 0.2\n 5.0e-13 0.3 0.4\n 1.0e-12 0.5 0.6\n",
    "one row":       GOOD_TRAN.splitlines()[0] + "\n",
    "empty":         "",
    "header":        " time v(f2) time v(src)\n" + GOOD_TRAN,
    "uneven step":   GOOD_TRAN.replace("1.00000000e-12  5", "1.10000000e-12  5"),
    "time falls":    GOOD_TRAN.replace("1.00000000e-12  5", "4.00000000e-13  5"),
    "repeated time": GOOD_TRAN.replace("1.00000000e-12  5", "5.00000000e-13  5"),
}


class TableTests(unittest.TestCase):

    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.path   = pathlib.Path(self.folder.name)

    def tearDown(self):
        self.folder.cleanup()

    def file(self, name, text):
        path = self.path / name
        path.write_text(text)
        return str(path)

    def test_ac_columns(self):
        frequencies, s21 = channel_check.read_ac(self.file("ac.txt", GOOD_AC))
        np.testing.assert_array_equal(frequencies, [1.27e9, 1.28e9])
        np.testing.assert_array_equal(s21, [0.7 - 0.3j, 0.6 - 0.4j])

    def test_tran_columns(self):
        time, v_out, v_source = channel_check.read_tran(self.file("tran.txt", GOOD_TRAN))
        np.testing.assert_array_equal(time, [0.0, 5e-13, 1e-12])
        np.testing.assert_array_equal(v_out, [0.1, 0.3, 0.5])
        np.testing.assert_array_equal(v_source, [0.2, 0.4, 0.6])

    def test_garbled_tran_fails(self):
        for name, text in GARBLED_TRAN.items():
            with self.subTest(case=name), warnings.catch_warnings():
                warnings.simplefilter("ignore")
                with self.assertRaisesRegex(SystemExit, "channel_check: .*tran.txt"):
                    channel_check.read_tran(self.file("tran.txt", text))

    def test_garbled_ac_fails(self):
        cases = {
            "tran table": GOOD_TRAN,
            "NaN":        GOOD_AC.replace("6.00000000e-01", "nan"),
            "text":       GOOD_AC.replace("6.00000000e-01", "six"),
            "one row":    GOOD_AC.splitlines()[0] + "\n",
        }
        for name, text in cases.items():
            with self.subTest(case=name), self.assertRaisesRegex(SystemExit, "channel_check: .*ac.txt"):
                channel_check.read_ac(self.file("ac.txt", text))

    def test_missing_file_fails(self):
        with self.assertRaisesRegex(SystemExit, "cannot read"):
            channel_check.read_tran(str(self.path / "no_such_file.txt"))


# ============================================================================
# Command with a stand-in ngspice
# ============================================================================

STAND_IN = """#!{python}
import os, shutil, sys
if sys.argv[1:2] != ["-b"] or not sys.argv[2].endswith("channel_fit.sp") or not os.path.isfile(sys.argv[2]):
    sys.exit(2)
source = os.environ["TABLES"]
for name in os.listdir(source):
    shutil.copy(os.path.join(source, name), name)
sys.exit(int(os.environ["EXIT"]))
"""


class CommandTests(unittest.TestCase):
    # The stand-in ngspice checks that it was given the deck, copies the
    # tables prepared by the test into the working folder and exits.

    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        root = pathlib.Path(self.folder.name)
        self.bin, self.tables, self.work = root / "bin", root / "tables", root / "work"
        for folder in (self.bin, self.tables, self.work):
            folder.mkdir()
        stand_in = self.bin / "ngspice"
        stand_in.write_text(STAND_IN.format(python=sys.executable))
        stand_in.chmod(0o755)
        self.times = time_grid()

    def tearDown(self):
        self.folder.cleanup()

    def prepare(self, ac_db=-2.0, fft_db=-2.0):
        write_ac(self.tables / "channel_ac.txt", 10 ** (ac_db / 20) * np.exp(-0.7j))
        write_tran(self.tables / "channel_tran.txt", self.times,
                   0.5 * pulse(self.times, tau_for(fft_db)), pulse(self.times))

    def run_check(self, exit_code=0, path=None):
        environment = dict(os.environ, TABLES=str(self.tables), EXIT=str(exit_code),
                           PATH=path or f"{self.bin}{os.pathsep}{os.environ.get('PATH', '')}")
        return subprocess.run([sys.executable, str(SCRIPT), str(self.work)], capture_output=True,
                              text=True, env=environment)

    def figures(self, result):
        figures = {}
        for line in result.stdout.splitlines():
            if " = " in line:
                name, value = line.split(" = ")
                figures[name] = float(value)
        return figures

    def test_on_target(self):
        self.prepare()
        result = self.run_check()
        self.assertEqual(result.returncode, 0, result.stdout + result.stderr)
        figures = self.figures(result)
        self.assertAlmostEqual(figures["s21_ac_db"], -2.0, delta=2e-4)
        self.assertAlmostEqual(figures["s21_fft_db"], -2.0, delta=2e-3)
        self.assertAlmostEqual(figures["s21_difference_db"], 0.0, delta=2e-3)

    def test_figures_follow_the_tables(self):
        self.prepare(ac_db=-2.5, fft_db=-1.7)
        result = self.run_check()
        self.assertEqual(result.returncode, 1)
        figures = self.figures(result)
        self.assertAlmostEqual(figures["s21_ac_db"], -2.5, delta=2e-4)
        self.assertAlmostEqual(figures["s21_fft_db"], -1.7, delta=2e-3)
        self.assertIn("ac |S21| -2.500 dB misses", result.stdout)
        self.assertIn("FFT |S21| -1.700 dB misses", result.stdout)

    def test_disagreement_fails(self):
        self.prepare(ac_db=-1.94, fft_db=-2.06)
        result = self.run_check()
        self.assertEqual(result.returncode, 1)
        self.assertIn("ac and FFT differ by 0.12", result.stdout)

    def test_ngspice_failure_fails(self):
        self.prepare()
        result = self.run_check(exit_code=1)
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("ngspice exited 1", result.stderr)

    def test_stale_tables_are_not_read(self):
        # a previous good run left its tables; this run writes none
        self.prepare()
        for name in ("channel_ac.txt", "channel_tran.txt"):
            (self.work / name).write_text((self.tables / name).read_text())
            (self.tables / name).unlink()
        result = self.run_check()
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("cannot read", result.stderr)

    def test_garbled_table_fails(self):
        self.prepare()
        (self.tables / "channel_tran.txt").write_text(GARBLED_TRAN["short row"])
        result = self.run_check()
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("channel_tran.txt", result.stderr)

    def test_missing_ngspice_fails(self):
        self.prepare()
        result = self.run_check(path=str(self.tables))
        self.assertNotEqual(result.returncode, 0)

    def test_silent_pulse_fails(self):
        # a source that never fires leaves both transient columns at zero
        self.prepare()
        zeros = np.zeros_like(self.times)
        write_tran(self.tables / "channel_tran.txt", self.times, zeros, zeros)
        result = self.run_check()
        self.assertNotEqual(result.returncode, 0, result.stdout)


if __name__ == "__main__":
    unittest.main()
