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
        lines.append(f"XM_{name} {name} vbd vss vss sg13_lv_nmos w=4u l=1u")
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


class UnitSources(unittest.TestCase):

    def sources(self, text, drains="c0 cpar"):
        with tempfile.NamedTemporaryFile("w", suffix=".spice") as handle:
            handle.write(text)
            handle.flush()
            return tcl(f"puts [unit_sources {handle.name} {{{drains}}}]\n")

    def test_source_of_each_drain(self):
        result = self.sources(rotator_netlist())
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertEqual(result.stdout.split(), ["xm_c0", "xm_cpar"])

    def test_fingers_in_either_order(self):
        text = rotator_netlist().replace(".ends", "X9 vss vbd c0 vss sg13_lv_nmos w=2u l=1u\n.ends")
        result = self.sources(text, drains="c0")
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertEqual(result.stdout.strip(), "{xm_c0 x9}")

    def test_switch_is_not_a_source(self):
        # the switch of unit 0 has c0 as its source, not its drain
        result = self.sources(rotator_netlist(), drains="c0")
        self.assertEqual(result.stdout.split(), ["xm_c0"])

    def test_missing_source_fails(self):
        result = self.sources(rotator_netlist(units=30), drains="c30")
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("no unit source on c30", result.stderr)


def tree_text(gate_p="ap", gate_n="an", swapped=False):
    lines = [".subckt phase_rotator ap an bp bn outp outn vbn vdd vss"]
    for pair in ("a", "b"):
        plus, minus = (gate_p, gate_n) if pair == "a" else ("bp", "bn")
        first = f"XS1{pair} outn {plus} x{pair}p0 vss sg13_lv_nmos w=1u l=0.2u"
        if swapped:
            first = f"XS1{pair} x{pair}p0 {plus} outn vss sg13_lv_nmos w=1u l=0.2u"
        lines += [first, f"XS2{pair} outp {minus} x{pair}p0 vss sg13_lv_nmos w=1u l=0.2u",
                  f"XS3{pair} outp {plus} x{pair}n0 vss sg13_lv_nmos w=1u l=0.2u"]
    if gate_p != "ap":
        lines.append(f"XM_sw {gate_p} san ap vdd sg13_lv_pmos w=8u l=0.13u")
    lines += [".ends", ".subckt clock_tree s0 s90 vdd vss",
              "Xrot_l p0 n0 p90 n90 clp cln vbn vdd vss phase_rotator", ".ends"]
    return "\n".join(lines) + "\n"


class SliceGates(unittest.TestCase):

    def nets(self, text):
        with tempfile.NamedTemporaryFile("w", suffix=".spice") as handle:
            handle.write(text)
            handle.flush()
            return tcl(f"puts [slice_gate_nets {handle.name}]\n")

    def test_ports_read_as_the_buffers_nets(self):
        for swapped in (False, True):
            result = self.nets(tree_text(swapped=swapped))
            self.assertEqual(result.returncode, 0, result.stderr)
            self.assertEqual(result.stdout.split(), ["a", "{p0", "n0}", "b", "{p90", "n90}"])

    def test_a_gate_behind_a_switch_reads_its_own_node(self):
        result = self.nets(tree_text(gate_p="gap", gate_n="gan"))
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertIn("{xrot_l.gap xrot_l.gan}", result.stdout)

    def test_missing_slice_fails(self):
        text = tree_text().replace("XS2a outp an xap0", "XS2a outp an xap1")
        result = self.nets(text)
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("not one", result.stderr)


class GateTable(unittest.TestCase):

    def test_swings_and_margins_of_both_codes(self):
        drains = " ".join(f"c{unit}" for unit in range(31)) + " cpar"
        sources = " ".join(f"xm_c{unit}" for unit in range(31)) + " xm_cpar"
        measures = []
        for code in (16, 48):
            for pair, buffer, gate in (("a", 0.40, 0.37), ("b", 0.39, 0.35)):
                measures += [f"buffer_swing_{pair}_{code} = {buffer}", f"gate_swing_{pair}_{code} = {gate}",
                             f"buffer_rise_{pair}_{code} = 1.0e-9", f"gate_rise_{pair}_{code} = 1.005e-9"]
        measures += [f"drain_{node}_{code} = 0.{20 + index % 7 + code // 48}" for index, node in enumerate(drains.split())
                     for code in (16, 48)]
        saturation = [f"vdss_{source} = 0.1{index % 3}" for index, source in enumerate(sources.split())]
        with tempfile.TemporaryDirectory() as folder:
            result = tcl(f"""
set text {{{chr(10).join(measures)}}}
set saturation {{{chr(10).join(saturation)}}}
probe_tables [list $text $text $text] {{{{0 8 16}} {{16 32 48}} {{48 56 64}}}} {{{drains}}} {folder}/gates.txt {folder}/drains.txt $saturation {{{sources}}}
""")
            self.assertEqual(result.returncode, 0, result.stderr)
            gates = pathlib.Path(folder, "gates.txt").read_text().splitlines()
            drains_text = pathlib.Path(folder, "drains.txt").read_text().splitlines()
        self.assertEqual(gates[1].split(), ["16", "a", "0.40000", "0.37000", "1000.0000", "1005.0000"])
        self.assertEqual(gates[2].split()[:4], ["16", "b", "0.39000", "0.35000"])
        self.assertEqual(gates[3].split()[:2], ["48", "a"])
        self.assertEqual(len(gates), 5)
        self.assertEqual(len(drains_text), 33)
        self.assertEqual(drains_text[1], "c0 0.20000 0.10000")
        self.assertEqual(drains_text[2], "c1 0.21000 0.11000")

    def test_missing_measure_fails(self):
        result = tcl("probe_tables [list {buffer_swing_a_16 = 0.4}] {{16 24 32}} {c0} "
                     "/tmp/unused_gates.txt /tmp/unused_drains.txt {vdss_xm0 = 0.1} {xm0}\n")
        self.assertNotEqual(result.returncode, 0)

    def test_missing_saturation_fails(self):
        measures = "\n".join(f"{name}_{pair}_{code} = 1e-9" for name in ("buffer_swing", "gate_swing",
                                                                       "buffer_rise", "gate_rise")
                             for pair in ("a", "b") for code in (16, 48))
        measures += "\ndrain_c0_16 = 0.2\ndrain_c0_48 = 0.2"
        result = tcl(f"probe_tables [list {{{measures}}} {{{measures}}}] {{{{16 24}} {{48 56}}}} {{c0}} "
                     "/tmp/unused_gates.txt /tmp/unused_drains.txt {vdss_xm1 = 0.1} {xm0}\n")
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("vdss_xm0", result.stderr)


if __name__ == "__main__":
    unittest.main()
