# ============================================================================
# test_pulses_tcl.py : waveform reading and windows of bench/pulses.tcl
# ============================================================================

import pathlib
import subprocess
import tempfile
import unittest

HERE   = pathlib.Path(__file__).resolve().parent
SCRIPT = HERE.parent / "bench" / "pulses.tcl"
CASES  = HERE / "cases"

# a grid of 1 ps, 4 samples a UI, bit 0 at 8 ps, windows 1 UI before and 3 long
SETUP = """
source {script}
set ui 4e-12
set samples_per_ui 4
set step 1e-12
set data_start 8e-12
set before_ui 1
set window_ui 3
set edge 2e-12
"""


def tcl(body):
    """Runs body after the setup as a script file, so an error ends it."""
    with tempfile.NamedTemporaryFile("w", suffix=".tcl") as handle:
        handle.write(SETUP.format(script=SCRIPT) + body)
        handle.flush()
        return subprocess.run(["tclsh", handle.name], capture_output=True, text=True)


class Waveforms(unittest.TestCase):
    def test_difference_settled_and_window(self):
        result = tcl(f"""
set values [read_difference {CASES / 'pulses_wrdata_good.txt'}]
puts [format %.6f [lindex $values 7]]
puts [format %.6f [settled $values 1]]
puts [join [lmap value [window $values 2 0.5 -1] {{format %.2f $value}}]]
""")
        self.assertEqual(result.returncode, 0, result.stderr)
        lines = result.stdout.split("\n")
        self.assertEqual(lines[0], "0.700000")
        # samples 8, 9 and 10: the 3/4 UI ending 1/4 UI before bit 1
        self.assertEqual(lines[1], "0.900000")
        # samples 12 to 23 less 0.5, negated
        self.assertEqual(lines[2].split(), [f"{0.5 - 0.1 * i:.2f}" for i in range(12, 24)])

    def test_garbled_waveforms_fail(self):
        for name in ("pulses_wrdata_off_grid.txt", "pulses_wrdata_header.txt", "pulses_wrdata_short_row.txt",
                     "pulses_wrdata_missing.txt"):
            with self.subTest(file=name):
                result = tcl(f"read_difference {CASES / name}\nputs read")
                self.assertNotEqual(result.returncode, 0)
                self.assertNotIn("read", result.stdout)

    def test_window_outside_the_run_fails(self):
        result = tcl(f"""
set values [read_difference {CASES / 'pulses_wrdata_good.txt'}]
window $values 5 0.0 1
puts read
""")
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("outside the run", result.stderr)

    def test_pattern_source_edges(self):
        result = tcl("set vdd 1.2\nputs [pattern_source data_victim data_victim_in {0 1 1 0}]")
        self.assertEqual(result.returncode, 0, result.stderr)
        lines = result.stdout.strip().split("\n")
        # boundaries of bits 1 and 3 at 12 and 20 ps, 2 ps edges about them
        self.assertEqual(lines[0], "Vdata_victim data_victim_in_source 0 "
                                   "pwl(0 0 11.0000p 0 13.0000p 1.2 19.0000p 1.2 21.0000p 0)")
        self.assertEqual(lines[1], "Rdata_victim data_victim_in_source data_victim_in 25")

    def test_needs_its_corner_folder(self):
        result = subprocess.run(["tclsh", str(SCRIPT)], capture_output=True, text=True)
        self.assertEqual(result.returncode, 2)
        self.assertIn("usage", result.stderr)


if __name__ == "__main__":
    unittest.main()
