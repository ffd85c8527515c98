# ============================================================================
# test_block_samples.py : mismatch headers, buffer waves and sample reads
# ============================================================================

import math
import pathlib
import re
import subprocess
import tempfile
import unittest

HERE  = pathlib.Path(__file__).resolve().parent
BENCH = HERE.parent / "bench"

HEADER = """* typical
.lib /pdk/models/cornerMOSlv.lib mos_tt
.lib /pdk/models/cornerMOShv.lib mos_tt
.lib /pdk/models/cornerRES.lib res_typ
.lib /pdk/models/cornerCAP.lib cap_typ
.lib /pdk/models/cornerHBT.lib hbt_typ
.lib /pdk/models/cornerDIO.lib dio_tt
.option seed=1
.temp -40.0
.param vdd=1.14
"""


def tcl(script, body):
    """Runs body after sourcing a bench script, as a file, so an error ends it."""
    with tempfile.NamedTemporaryFile("w", suffix=".tcl") as handle:
        handle.write(f"source {BENCH / script}\n{body}")
        handle.flush()
        return subprocess.run(["tclsh", handle.name], capture_output=True, text=True)


class MismatchHeader(unittest.TestCase):
    def header(self, text):
        with tempfile.TemporaryDirectory() as folder:
            source = pathlib.Path(folder) / "corner.spice"
            source.write_text(text)
            target = pathlib.Path(folder) / "mismatch.spice"
            result = tcl("clock_samples.tcl", f"mismatch_header {target} {source} 11\n")
            return result, (target.read_text() if target.exists() else "")

    def test_sections_swapped_and_corner_kept(self):
        result, text = self.header(HEADER)
        self.assertEqual(result.returncode, 0, result.stderr)
        for section in ("mos_tt_mismatch", "res_typ_mismatch", "cap_typ_mismatch", "hbt_typ_mismatch"):
            self.assertIn(section, text)
        self.assertEqual(text.count("mos_tt_mismatch"), 2)
        self.assertIn("dio_tt\n", text)
        self.assertIn(".temp -40.0", text)
        self.assertIn(".param vdd=1.14", text)
        self.assertIn(".option seed=11", text)
        self.assertNotIn("seed=1\n", text)

    def test_missing_or_swapped_sections_fail(self):
        for text in (HEADER.replace(".lib /pdk/models/cornerHBT.lib hbt_typ\n", ""),
                     HEADER.replace("res_typ", "res_typ_mismatch")):
            with self.subTest(text=text.splitlines()[3]):
                result, _ = self.header(text)
                self.assertNotEqual(result.returncode, 0)


class BufferWave(unittest.TestCase):
    def source(self, harmonic, amplitude, phase_deg, count=128):
        points = [0.8 + 0.2 * math.sin(2 * math.pi * j / count)
                  + amplitude * math.sin(2 * math.pi * harmonic * j / count + math.radians(phase_deg))
                  for j in range(count + 1)]
        return tcl("clock_samples.tcl", f"puts [lindex [buffer_source p0 p0 {{{' '.join(map(str, points))}}}] 0]\n")

    def test_harmonics_found(self):
        result = self.source(3, 0.05, 30.0)
        self.assertEqual(result.returncode, 0, result.stderr)
        line = result.stdout.strip()
        self.assertTrue(line.startswith("Bp0 p0 0 v=0.800000+min(time/2.0000e-10,1)*("), line)
        terms = re.findall(r"(-?[0-9.]+)\*sin\(([0-9.e+-]+)\*time\+(-?[0-9.]+)\)", line)
        self.assertEqual(len(terms), 12)
        amplitudes = [float(amplitude) for amplitude, _, _ in terms]
        self.assertAlmostEqual(amplitudes[0], 0.2, places=6)
        self.assertAlmostEqual(amplitudes[2], 0.05, places=6)
        self.assertAlmostEqual(amplitudes[1], 0.0, places=6)
        self.assertAlmostEqual(float(terms[2][2]), math.radians(30.0), places=5)
        self.assertAlmostEqual(float(terms[2][1]) / float(terms[0][1]), 3.0, places=5)

    def test_too_few_harmonics_fail(self):
        result = self.source(20, 0.01, 0.0)
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("harmonics miss", result.stderr)


def edge_lines(edges):
    """Measure lines of chain edges: edges[(side, back, index)] in ps."""
    return "\n".join(f"edge_{side}{back}_{index}           =  {value * 1e-12:.6e}"
                     for (side, back, index), value in edges.items())


class ChainEdges(unittest.TestCase):
    def edges(self, later_shift):
        edges = {}
        for index, (p, n) in enumerate(((0.0, 1.0), (3.0, -2.0), (-1.5, 0.5)), start=1):
            for side, value in (("p", p), ("n", n)):
                edges[(side, 1, index)] = 4000 + value + (700 if side == "n" else 0)
                edges[(side, 0, index)] = 4000 + 1562.5 + 6.0 + value + (700 if side == "n" else 0)
        edges.update(later_shift)
        return edge_lines(edges)

    def run_edges(self, text):
        return tcl("clock_samples.tcl", f"lassign [chain_edges {{{text}}} 1 3] rows worst\n"
                                        "foreach row $rows {puts $row}\nputs [format %.3f $worst]\n")

    def test_common_drift_passes(self):
        result = self.run_edges(self.edges({}))
        self.assertEqual(result.returncode, 0, result.stderr)
        lines = result.stdout.split("\n")
        self.assertEqual(lines[1].split(), ["2", "5571.5", "6266.5"])
        self.assertEqual(lines[3], "0.000")

    def test_one_chain_moving_fails(self):
        result = self.run_edges(self.edges({("n", 0, 2): 4000 + 1562.5 + 6.0 - 2.0 + 700 + 1.8}))
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("moved", result.stderr)

    def test_equal_chains_fail(self):
        same = {("p", 0, index): 4000 + 1562.5 + 6.0 for index in (2, 3)}
        same.update({("p", 1, index): 4000.0 for index in (2, 3)})
        result = self.run_edges(self.edges(same))
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("distinct edges", result.stderr)

    def test_one_chance_pair_passes(self):
        result = self.run_edges(self.edges({("p", 0, 3): 4000 + 1562.5 + 6.0, ("p", 1, 3): 4000.0}))
        self.assertEqual(result.returncode, 0, result.stderr)

    def test_missing_edge_fails(self):
        text = "\n".join(line for line in self.edges({}).splitlines() if not line.startswith("edge_n0_3"))
        self.assertNotEqual(self.run_edges(text).returncode, 0)


class SamplerOffsets(unittest.TestCase):
    def offsets(self, flips, vdd=1.2):
        """Instances flipping at the given decision, inputs 2.5 mV a decision from -17.5 mV."""
        lines = []
        for index, flip in enumerate(flips, start=1):
            for k in range(2, 16):
                if isinstance(flip, tuple):
                    bit = 1 if k in flip else 0
                else:
                    bit = 1 if (flip is not None and k >= flip) else 0
                lines.append(f"q{index}_{k} = {bit * vdd:.4f}")
                lines.append(f"in{index}_{k} = {0.6 - 0.0175 + 0.0025 * (k - 1) + 0.001:.6f}")
                lines.append(f"ref{index}_{k} = {0.601:.6f}")
        body = "\n".join(lines)
        return tcl("sampler_samples.tcl", f"set samples {len(flips)}\nputs [offsets {{{body}}} {vdd}]\n")

    def test_flip_points(self):
        result = self.offsets([9, 4])
        self.assertEqual(result.returncode, 0, result.stderr)
        values = [float(value) for value in result.stdout.split()]
        # decisions 8 and 9 saw -17.5 + 2.5 x 7.5 mV
        self.assertAlmostEqual(values[0], -17.5 + 2.5 * 7.5, places=6)
        self.assertAlmostEqual(values[1], -17.5 + 2.5 * 2.5, places=6)

    def test_offsets_off_the_ramp_fail(self):
        for flips in ([None], [2], [(5, 6)]):
            with self.subTest(flips=flips):
                self.assertNotEqual(self.offsets(flips).returncode, 0)


if __name__ == "__main__":
    unittest.main()


class ResistorNodes(unittest.TestCase):
    CELLS = """.subckt conv inp outp vdd vss
XM1 a inp t vss sg13_lv_nmos w=1u l=1u
XM2 outp a vdd vdd sg13_lv_pmos w=1u l=1u
XR1 vdd mid vss rppd w=1u l=10u m=1 b=0
XR2 mid a vss rhigh w=4u l=2u m=1 b=0
XR3 t vss vss rppd w=1u l=20u m=1 b=0
.ends
"""

    def nodes(self, cell):
        body = f"set cells_text {{{self.CELLS}}}\nputs [resistor_nodes {cell}]\n"
        result = tcl("clock_samples.tcl", body)
        self.assertEqual(result.returncode, 0, result.stderr)
        return result.stdout.split()

    def test_series_node_found_device_nodes_kept(self):
        self.assertEqual(self.nodes("conv"), ["mid"])

    def test_unknown_cell_has_none(self):
        self.assertEqual(self.nodes("other"), [])
