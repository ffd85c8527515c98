# ============================================================================
# test_logic_size.py : Yosys cell count of the logic from its stat text
# ============================================================================

import os
import sys
import tempfile
import unittest
from pathlib import Path
from unittest import mock

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent / "tb"))

import logic_size  # noqa: E402


def stat(name):
    return (HERE / "cases" / name).read_text()


class CellCountTest(unittest.TestCase):
    # the group's generic synth: 50,869 cells, 9,613 of them flip-flops
    def test_known_count(self):
        self.assertEqual(logic_size.cell_count(stat("yosys_stat_good.txt")), (50869, 9613))

    def test_kinds_that_miss_the_total_fail(self):
        with self.assertRaises(ValueError):
            logic_size.cell_count(stat("yosys_stat_sum.txt"))

    def test_other_module_fails(self):
        with self.assertRaises(ValueError):
            logic_size.cell_count(stat("yosys_stat_other_top.txt"))

    def test_latch_fails(self):
        with self.assertRaises(ValueError):
            logic_size.cell_count(stat("yosys_stat_latch.txt"))

    def test_empty_or_garbled_fails(self):
        for text in ("", "=== apaeyetrack_group ===\n  many cells\n"):
            with self.subTest(text=text):
                with self.assertRaises(ValueError):
                    logic_size.cell_count(text)



class SynthesiseTest(unittest.TestCase):
    # without yosys the count fails, never skips
    def test_missing_yosys_fails(self):
        with tempfile.TemporaryDirectory() as folder, mock.patch.dict(os.environ, {"PATH": folder}):
            with self.assertRaises(FileNotFoundError):
                logic_size.synthesise(Path(folder) / "yosys")


if __name__ == "__main__":
    unittest.main()
