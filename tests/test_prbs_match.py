# ============================================================================
# test_prbs_match.py : model PRBS7 against the benches' Tcl PRBS7
# ============================================================================

import pathlib
import subprocess
import unittest

from model.patterns import prbs7_bits

ROOT = pathlib.Path(__file__).resolve().parent.parent


def tcl_bits(seed, count):
    script = f"source {ROOT / 'bench' / 'prbs.tcl'}\nputs [join [prbs7_bits {seed} {count}]]\n"
    done = subprocess.run(["tclsh"], input=script, capture_output=True, text=True, check=True)
    return [int(field) for field in done.stdout.split()]


class Prbs7(unittest.TestCase):
    def test_same_bits_for_the_lane_seeds(self):
        # the lane's victim and neighbour seeds, over two whole periods
        for seed in (1, 37, 91, 127):
            with self.subTest(seed=seed):
                bits = tcl_bits(seed, 300)
                self.assertEqual(len(bits), 300)
                self.assertEqual(bits, list(prbs7_bits(seed, 300)))

    def test_seeds_differ(self):
        self.assertNotEqual(tcl_bits(1, 40), tcl_bits(37, 40))
        self.assertEqual(tcl_bits(5, 254)[:127], tcl_bits(5, 254)[127:])


if __name__ == "__main__":
    unittest.main()
