# ============================================================================
# test_rotator_bench.py : unit drains and gate tables of the rotator bench
# ============================================================================

import pathlib
import subprocess
import tempfile
import unittest

HERE   = pathlib.Path(__file__).resolve().parent
SCRIPT = HERE.parent / "bench" / "rotator.tcl"


def tcl(body):
    with tempfile.NamedTemporaryFile("w", suffix=".tcl") as handle:
        handle.write(f"source {SCRIPT}\n{body}")
        handle.flush()
        return subprocess.run(["tclsh", handle.name], capture_output=True, text=True)


def rotator_netlist(parity="cpar", units=31):
    lines = [".subckt phase_rotator ap an bp bn outp outn vbn vdd vss"]
    for unit in list(range(units)) + [parity]:
        name = f"c{unit}" if isinstance(unit, int) else unit
        lines.append(f"XM_{name} {name} vbn vss vss sg13_lv_nmos w=4u l=1u")
        lines.append(f"XS_{name} xa_{name} tn_{name} {name} vss sg13_lv_nmos w=1u l=0.13u")
    lines.append("XC cross outp outn vss sg13_lv_nmos w=1u l=0.13u")
    lines.append(".ends")
    return "\n".join(lines) + "\n"


class UnitDrains(unittest.TestCase):

    def drains(self, text):
        with tempfile.NamedTemporaryFile("w", suffix=".spice") as handle:
            handle.write(text)
            handle.flush()
            return tcl(f"puts [unit_drains {handle.name}]\n")

    def test_thirty_two_drains_in_order(self):
        for parity in ("cpar", "cp"):
            result = self.drains(rotator_netlist(parity))
            self.assertEqual(result.returncode, 0, result.stderr)
            nodes = result.stdout.split()
            self.assertEqual(len(nodes), 32)
            self.assertEqual(nodes[0], "c0")
            self.assertEqual(nodes[-1], parity)
            self.assertNotIn("cross", nodes)

    def test_missing_unit_fails(self):
        result = self.drains(rotator_netlist(units=30))
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("not 32", result.stderr)


class GateTable(unittest.TestCase):

    def test_signs_and_swings_of_both_codes(self):
        drains = " ".join(f"c{unit}" for unit in range(31)) + " cpar"
        measures = []
        for code in (16, 48):
            for node, swing in (("p0", 0.40), ("n0", 0.41), ("p90", 0.42), ("n90", 0.39),
                                ("gap", 0.37), ("gan", 0.38), ("gbp", 0.36), ("gbn", 0.35)):
                measures.append(f"swing_{node}_{code} = {swing}")
            for name in ("a", "b"):
                measures += [f"buffer_{name}_rise_{code} = 1.0e-9", f"buffer_{name}_fall_{code} = 1.78e-9",
                             f"gate_{name}_rise_{code} = 1.005e-9"]
        measures += [f"drain_{node} = 0.{20 + index % 7}" for index, node in enumerate(drains.split())]
        with tempfile.TemporaryDirectory() as folder:
            result = tcl(f"""
set text {{{chr(10).join(measures)}}}
probe_tables [list $text $text $text] {{{{0 8 16}} {{16 32 48}} {{48 56 64}}}} {{{drains}}} {folder}/gates.txt {folder}/drains.txt
""")
            self.assertEqual(result.returncode, 0, result.stderr)
            gates = pathlib.Path(folder, "gates.txt").read_text().splitlines()
            drains_text = pathlib.Path(folder, "drains.txt").read_text().splitlines()
        self.assertEqual(gates[1].split()[:5], ["16", "a", "1", "0.40000", "0.37000"])
        self.assertEqual(gates[2].split()[:5], ["16", "b", "1", "0.39000", "0.35000"])
        # quadrant 1 crosses pair a and keeps pair b straight
        self.assertEqual(gates[3].split()[:3], ["48", "a", "-1"])
        self.assertEqual(gates[4].split()[:3], ["48", "b", "1"])
        self.assertEqual(len(gates), 5)
        self.assertEqual(len(drains_text), 33)
        self.assertEqual(drains_text[1], "c0 0.20000")

    def test_missing_measure_fails(self):
        result = tcl("probe_tables [list {swing_p0_16 = 0.4}] {{16 24 32}} {c0} /tmp/unused_gates.txt /tmp/unused_drains.txt\n")
        self.assertNotEqual(result.returncode, 0)


if __name__ == "__main__":
    unittest.main()
