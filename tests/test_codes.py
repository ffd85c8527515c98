# ============================================================================
# test_codes.py : rotator code table against the quadrant table
# ============================================================================

import math
import pathlib
import subprocess
import unittest

HERE  = pathlib.Path(__file__).resolve().parent
CODES = HERE.parent / "bench" / "codes.tcl"
UNITS = 31


def tcl(script):
    # tclsh reading stdin carries on after an error, so the script exits itself
    wrapped = f"source {CODES}\nif {{[catch {{{script}}} message]}} {{puts stderr $message; exit 1}}\n"
    result = subprocess.run(["tclsh"], input=wrapped, capture_output=True, text=True, timeout=60)
    return result.returncode, result.stdout, result.stderr


def all_controls():
    status, out, err = tcl("for {set c 0} {$c < 128} {incr c} {"
                           " puts \"$c [rotator_controls $c]\" }")
    if status != 0:
        raise AssertionError(err)
    table = {}
    for line in out.splitlines():
        words = line.split()
        table[int(words[0])] = dict(zip(words[1::2], map(int, words[2::2])))
    return table


def pair_b_units(controls):
    """Units on pair b, the parity unit as unit 31."""
    units = {j for j in range(UNITS) if controls[f"t{j}"]}
    if controls["par"]:
        units.add(UNITS)
    return units


def row(t_bits, par, sa, sb):
    controls = {f"t{j}": int(bit) for j, bit in enumerate(t_bits)}
    controls.update(par=par, sa=sa, sb=sb)
    return controls


class CodeTable(unittest.TestCase):

    @classmethod
    def setUpClass(cls):
        cls.table = all_controls()

    # rows of the quadrant table
    def test_known_rows(self):
        ones, zeros = "1" * UNITS, "0" * UNITS
        expected = {
            0:   row(zeros,                 0, 1, 1),
            5:   row("11111" + zeros[5:],   0, 1, 1),
            32:  row(ones,                  1, 0, 1),
            37:  row("00000" + ones[5:],    1, 0, 1),
            64:  row(zeros,                 0, 0, 0),
            69:  row("11111" + zeros[5:],   0, 0, 0),
            96:  row(ones,                  1, 1, 0),
            101: row("00000" + ones[5:],    1, 1, 0),
        }
        for code, controls in expected.items():
            with self.subTest(code=code):
                self.assertEqual(self.table[code], controls)

    # one unit per code step, 127 -> 0 too
    def test_one_unit_moves(self):
        for code in range(128):
            following = (code + 1) % 128
            moved = pair_b_units(self.table[code]) ^ pair_b_units(self.table[following])
            with self.subTest(code=code):
                self.assertEqual(len(moved), 1)

    # sign changes only where that pair is idle
    def test_sign_change_on_idle_pair(self):
        for code in range(128):
            following = (code + 1) % 128
            now, after = self.table[code], self.table[following]
            on_b = len(pair_b_units(after))
            if now["sa"] != after["sa"]:
                self.assertEqual(on_b, UNITS + 1, f"pair a carries current at {following}")
            if now["sb"] != after["sb"]:
                self.assertEqual(on_b, 0, f"pair b carries current at {following}")

    # gaining pair holds units 0..k-1 in every quadrant
    def test_gaining_pair_units(self):
        for code in range(128):
            quadrant, step = code >> 5, code & 31
            on_b = pair_b_units(self.table[code])
            gaining = on_b if quadrant % 2 == 0 else set(range(UNITS + 1)) - on_b
            with self.subTest(code=code):
                self.assertEqual(gaining, set(range(step)))

    # phase of each code from the arctangent unit weights, within 0.01 step
    def test_phase_law(self):
        def weight(k):
            angle = k * math.pi / 64
            return math.sin(angle) / (math.sin(angle) + math.cos(angle))
        units = [weight(j + 1) - weight(j) for j in range(UNITS)] + [weight(1)]
        for code in range(128):
            controls = self.table[code]
            on_b = pair_b_units(controls)
            b = sum(units[j] for j in on_b)
            a = sum(units) - b
            sign_a = 1 if controls["sa"] else -1
            sign_b = 1 if controls["sb"] else -1
            phase = math.atan2(sign_b * b, sign_a * a) % (2 * math.pi)
            with self.subTest(code=code):
                self.assertAlmostEqual(phase / (2 * math.pi) * 128, code, delta=0.01)

    # codes outside 0..127 and garbage fail
    def test_bad_codes_fail(self):
        for code in ("128", "-1", "x", "3.5", "{}"):
            status, _, _ = tcl(f"rotator_controls {code}")
            with self.subTest(code=code):
                self.assertNotEqual(status, 0)



class LogicCodes(unittest.TestCase):
    """The lane's reading of the logic's codes from tb/run_corner.py."""

    def read(self, name):
        path = HERE / "cases" / name
        return tcl(f"set fh [open {path}]; set text [read $fh]; close $fh\n"
                   "set codes [logic_codes $text]\n"
                   "puts \"[dict get $codes code_d] [dict get $codes offset_l] [dict get $codes offset_r]\"")

    # a listed miss of another case leaves the codes in use
    def test_codes_of_a_good_lock(self):
        status, out, err = self.read("run_corner_good.txt")
        self.assertEqual(status, 0, err)
        self.assertEqual(out.split(), ["119", "-14", "16"])

    # the lane stops on a failed lock, a count without names or no count
    def test_failed_lock_stops(self):
        status, _, err = self.read("run_corner_lock_failed.txt")
        self.assertNotEqual(status, 0)
        self.assertIn("lock case failed", err)

    def test_unnamed_failure_stops(self):
        status, _, err = self.read("run_corner_unnamed.txt")
        self.assertNotEqual(status, 0)
        self.assertIn("failed_cases = 2", err)

    def test_missing_count_stops(self):
        status, _, err = self.read("run_corner_no_count.txt")
        self.assertNotEqual(status, 0)
        self.assertIn("no failed_cases", err)

    # an L offset of the wrong sign is garbled
    def test_garbled_offset_stops(self):
        status, _, err = self.read("run_corner_garbled.txt")
        self.assertNotEqual(status, 0)
        self.assertIn("offset_l = 14", err)

    def test_missing_file_stops(self):
        status, _, _ = self.read("run_corner_absent.txt")
        self.assertNotEqual(status, 0)

if __name__ == "__main__":
    unittest.main()
