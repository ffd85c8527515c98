# ============================================================================
# test_sampler_bench.py : sampler deck measurements on behavioural cells
# ============================================================================

import os
import re
import subprocess
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
PDK = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
MODELS = PDK / "libs.tech" / "ngspice" / "models"
STDCELLS = PDK / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"
KIT_CELLS = ("sg13g2_inv_1", "sg13g2_inv_2", "sg13g2_buf_2")

HEADER = f"""\
.lib {MODELS}/cornerMOSlv.lib mos_tt
.lib {MODELS}/cornerRES.lib res_typ
.lib {MODELS}/cornerCAP.lib cap_typ
.lib {MODELS}/cornerDIO.lib dio_tt
.temp 25
.param vdd=1.2
"""

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+)\s*$")


def kit_cells():
    text = STDCELLS.read_text()
    blocks = []
    for name in KIT_CELLS:
        start = text.index(f".subckt {name} ")
        stop = text.index(".ends", start) + len(".ends")
        blocks.append(text[start:stop])
    return "\n".join(blocks)


def spiceinit():
    text = (PDK / "libs.tech" / "ngspice" / ".spiceinit").read_text()
    text = text.replace("$PDK_ROOT/$PDK", str(PDK)).replace("$PDK_ROOT", str(PDK.parent))
    return text + "\nset num_threads=1\n"


def run_bench(offset, rise, fall):
    deck = (ROOT / "bench" / "sampler.sp").read_text().replace("$ROOT", str(ROOT))
    title, body = deck.split("\n", 1)
    cells = (ROOT / "tests" / "cases" / "sampler_cells.spice").read_text()
    text = "\n".join([
        title,
        HEADER,
        f".param test_offset={offset} test_rise={rise} test_fall={fall}",
        kit_cells(),
        cells,
        body,
    ])
    with tempfile.TemporaryDirectory() as folder:
        Path(folder, ".spiceinit").write_text(spiceinit())
        Path(folder, "sampler.sp").write_text(text)
        result = subprocess.run(["ngspice", "-b", "sampler.sp"], cwd=folder,
                                capture_output=True, text=True, timeout=300)
    output = result.stdout + result.stderr
    figures = {}
    for line in output.splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures, output


class KnownTiming(unittest.TestCase):

    def check_timing(self, figures, slower_ps, slower, faster):
        self.assertGreaterEqual(figures["resolve_ps"], slower_ps)
        self.assertLess(figures["resolve_ps"], slower_ps + 30)
        self.assertEqual(figures["resolve_ps"], figures[slower])
        self.assertGreater(figures[slower] - figures[faster], 80)

        # no setup in the behavioural flip-flop
        self.assertGreater(figures["capture_ps"] - figures["resolve_ps"], -5)
        self.assertLess(figures["capture_ps"] - figures["resolve_ps"], 25)

        self.assertAlmostEqual(figures["margin_d_ps"], 740.25 - figures["capture_ps"], places=2)
        self.assertAlmostEqual(figures["margin_e_ps"] - figures["margin_d_ps"], 195.3125, places=2)
        self.assertAlmostEqual(figures["margin_lr_ps"], figures["margin_e_ps"], places=2)

    def test_rise_slower_positive_offset(self):
        figures, output = run_bench("7m", "300p", "200p")
        self.check_timing(figures, 300, "resolve_rise_ps", "resolve_fall_ps")
        self.assertAlmostEqual(figures["offset_mv"], 7.0, delta=0.7)
        self.assertGreater(figures["cpu_s"], 0)

    def test_fall_slower_negative_offset(self):
        figures, output = run_bench("-12m", "200p", "300p")
        self.check_timing(figures, 300, "resolve_fall_ps", "resolve_rise_ps")
        self.assertAlmostEqual(figures["offset_mv"], -12.0, delta=0.7)


class MissingDecisions(unittest.TestCase):

    def test_unresolved_decision_prints_no_timing(self):
        figures, output = run_bench("0", "2n", "2n")
        for name in ("resolve_ps", "capture_ps", "margin_d_ps", "margin_e_ps", "margin_lr_ps"):
            self.assertNotIn(name, figures)
        self.assertIn("Error", output)

    def test_offset_beyond_ramp_prints_no_offset(self):
        figures, output = run_bench("90m", "300p", "200p")
        self.assertNotIn("offset_mv", figures)
        self.assertNotIn("resolve_ps", figures)
        self.assertIn("Error", output)


if __name__ == "__main__":
    unittest.main()
