# ============================================================================
# test_tree_sweep.py : netlist and header forms that key the shared sweep
# ============================================================================

import pathlib
import subprocess
import tempfile
import unittest

HERE   = pathlib.Path(__file__).resolve().parent
SCRIPT = HERE.parent / "bench" / "clock_tree.tcl"

SIGNOFF_FORM = """* The cells of bench model
* mixer
.subckt mixer a b out vdd vss
XM1 out a vss vss sg13_lv_nmos w=8u l=0.45u ng=2 m=1
R1 vdd out 2k
.ends
.subckt mixer a b out vdd vss
XM1 out b vss vss sg13_lv_nmos w=1u l=0.45u ng=2 m=1
.ends
"""

XSCHEM_FORM = """** sch_path: cells/mixer.sch
.subckt mixer a b out
+ vdd vss
*.ipin a
XM1 out a   vss vss sg13_lv_nmos w=8u l=0.45u ng=2 m=1
R1  vdd out 2k
.ends mixer
"""


def tcl(body):
    """Runs body after sourcing the script, as a file, so an error ends it."""
    with tempfile.NamedTemporaryFile("w", suffix=".tcl") as handle:
        handle.write(f"source {SCRIPT}\n{body}")
        handle.flush()
        return subprocess.run(["tclsh", handle.name], capture_output=True, text=True)


class Subcircuits(unittest.TestCase):
    def test_both_forms_give_one_block(self):
        result = tcl(f"""
set a [dict get [subcircuits {{{SIGNOFF_FORM}}}] mixer]
set b [dict get [subcircuits {{{XSCHEM_FORM}}}] mixer]
puts [expr {{$a eq $b}}]
puts [llength [split $a \\n]]
""")
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertEqual(result.stdout.split(), ["1", "4"])

    def test_first_definition_wins(self):
        result = tcl(f"""
puts [string match "*out a vss*" [dict get [subcircuits {{{SIGNOFF_FORM}}}] mixer]]
""")
        self.assertEqual(result.stdout.split(), ["1"])

    def test_other_size_differs(self):
        result = tcl(f"""
set a [dict get [subcircuits {{{XSCHEM_FORM}}}] mixer]
set b [dict get [subcircuits {{{XSCHEM_FORM.replace('w=8u', 'w=9u')}}}] mixer]
puts [expr {{$a eq $b}}]
""")
        self.assertEqual(result.stdout.split(), ["0"])


class Headers(unittest.TestCase):
    def keys(self, first, second):
        with tempfile.TemporaryDirectory() as folder:
            folder = pathlib.Path(folder)
            (folder / "one.spice").write_text(first)
            (folder / "two.spice").write_text(second)
            result = tcl(f"""
canonical_header {folder / 'a.spice'} {folder / 'one.spice'}
canonical_header {folder / 'b.spice'} {folder / 'two.spice'}
puts [sha256_of [list {folder / 'a.spice'}]]
puts [sha256_of [list {folder / 'b.spice'}]]
""")
        self.assertEqual(result.returncode, 0, result.stderr)
        return result.stdout.split()

    def test_title_and_temperature_form_do_not_count(self):
        first, second = self.keys("* typical temp=25.0\n.temp 25.0\n.param vdd=1.2\n",
                                  "* typical\n.temp 25\n.param vdd=1.2\n")
        self.assertEqual(first, second)

    def test_other_temperature_counts(self):
        first, second = self.keys(".temp 25\n.param vdd=1.2\n", ".temp -40\n.param vdd=1.2\n")
        self.assertNotEqual(first, second)

    def test_missing_header_fails(self):
        result = tcl("canonical_header /nonexistent/a.spice /nonexistent/b.spice\n")
        self.assertNotEqual(result.returncode, 0)


if __name__ == "__main__":
    unittest.main()
