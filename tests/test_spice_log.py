# ============================================================================
# test_spice_log.py : ngspice log check of the bench scripts
# ============================================================================

import pathlib
import subprocess
import tempfile
import unittest

BENCH = pathlib.Path(__file__).resolve().parent.parent / "bench"

OP_FALLBACK = """Note: Starting dynamic gmin stepping
Warning: singular matrix:  check node xlane.xrt_e.x12.clkpos
Warning: Dynamic gmin stepping failed
Warning: singular matrix:  check node xlane.xclk.xbuf90.gn
Note: Starting source stepping
Warning: source stepping failed
Note: Transient op started
Note: Transient op finished successfully
Initial Transient Solution
"""


def check(text, status=0):
    with tempfile.TemporaryDirectory() as folder:
        log = pathlib.Path(folder) / "run.log"
        log.write_text(text)
        script = pathlib.Path(folder) / "check.tcl"
        script.write_text(f"source {BENCH / 'spice.tcl'}\nspice_log_check run {log} {status}\n")
        return subprocess.run(["tclsh", str(script)], capture_output=True, text=True)


class SpiceLogCheck(unittest.TestCase):
    def test_singular_before_transient_op_passes(self):
        self.assertEqual(check(OP_FALLBACK).returncode, 0)

    def test_singular_before_gmin_completion_passes(self):
        text = "Warning: singular matrix:  check node a\nNote: Dynamic gmin stepping completed\n"
        self.assertEqual(check(text).returncode, 0)

    def test_singular_before_source_stepping_passes(self):
        # the notes of a rotator step run at ff, 1.26 V, -40 C, wcs passives
        text = ("Note: Starting dynamic gmin stepping\nWarning: Dynamic gmin stepping failed\n"
                "Note: Starting true gmin stepping\nWarning: singular matrix:  check node n.xclk.xcv_r.xr6.nr1#i1\n"
                "Warning: True gmin stepping failed\nNote: Starting source stepping\n"
                "Note: Source stepping completed\nInitial Transient Solution\n")
        self.assertEqual(check(text).returncode, 0)
        self.assertNotEqual(check(text + "Warning: singular matrix:  check node b\n").returncode, 0)

    def test_singular_after_operating_point_fails(self):
        result = check(OP_FALLBACK + "Warning: singular matrix:  check node b\n")
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("singular matrix", result.stderr)

    def test_singular_without_operating_point_fails(self):
        self.assertNotEqual(check("Warning: singular matrix:  check node a\n").returncode, 0)

    def test_failed_run_fails(self):
        self.assertNotEqual(check("Note: Dynamic gmin stepping completed\n", status=1).returncode, 0)
        self.assertNotEqual(check("doAnalyses: TRAN:  Timestep too small\n").returncode, 0)
