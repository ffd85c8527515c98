# ============================================================================
# test_tree_sweep.py : netlists and schedule of the clock-tree sweeps
# ============================================================================

import pathlib
import subprocess
import sys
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


class Schedule(unittest.TestCase):

    def values(self, body):
        result = tcl(body)
        self.assertEqual(result.returncode, 0, result.stderr)
        return result.stdout.split()

    def test_every_code_is_read_settled_and_before_the_next_reaches(self):
        numbers = [float(value) for value in self.values("""
lassign [pass_schedule {0 1 4 8 12}] changes froms
foreach {index from to} [read_windows {0 1 4 8 12}] {
  puts "[lindex $changes $index] $from $to"
}
puts "$period $reach $settle $margin $start_periods"
""")]
        period, reach, settle, margin, start = numbers[-5:]
        rows = [numbers[i:i + 3] for i in range(0, 15, 3)]
        self.assertAlmostEqual(rows[0][1], start * period, places=15)
        for (change, start_, end), (following, _, _) in zip(rows, rows[1:]):
            # the first edge after the window's start comes within a period
            # and the margin, before the next change reaches the clocks
            self.assertAlmostEqual(end, start_ + period + margin, places=15)
            self.assertAlmostEqual(following + reach, end, places=15)
            self.assertAlmostEqual(following - change, period + settle + margin if change > 0
                                   else (start + 1) * period + margin - reach, places=15)
        for change, start_, _ in rows[1:]:
            self.assertAlmostEqual(start_ - change, reach + settle, places=15)
        self.assertGreaterEqual(settle + reach, 0.5e-9)

    def test_boundary_codes_wait_a_period_more(self):
        # codes 64 and 96 swept, code 32 held from the start
        numbers = [float(value) for value in self.values("""
lassign [pass_schedule {32 33 63 64 65 95 96}] changes froms
foreach change $changes from $froms { puts "$change $from" }
puts "$period $reach $settle"
""")]
        period, reach, settle = numbers[-3:]
        waits = [numbers[i + 1] - numbers[i] - reach for i in range(2, 14, 2)]
        expected = [settle, settle, settle + period, settle, settle, settle + period]
        for wait, want in zip(waits, expected):
            self.assertAlmostEqual(wait, want, places=15)

    def test_coarse_codes_match_the_interpolation(self):
        sys.path.insert(0, str(HERE.parent / "bench"))
        import clock_edges
        codes = [int(value) for value in self.values("puts [coarse_codes]")]
        self.assertEqual(codes, clock_edges.coarse_codes())

    def test_coarse_passes_cover_every_code_and_overlap(self):
        result = tcl("foreach pass [coarse_passes] { puts $pass }")
        passes = [[int(v) for v in line.split()] for line in result.stdout.splitlines()]
        self.assertEqual(len(passes), 2)
        self.assertEqual(passes[0][-1], passes[1][0])
        self.assertEqual(passes[1][-1], passes[0][0])
        self.assertEqual(sorted(set(passes[0] + passes[1])), [int(v) for v in self.values("puts [coarse_codes]")])

    def test_deck_measures_one_edge_a_clock_and_code(self):
        result = tcl("""
lassign [tree_decks {h.spice c.spice s.sp} 1.2 {{0 4 8}} {32 -32} {{{* extra probe}}}] names texts codes
puts [lindex $codes 0]
puts [regexp -all -line {^\.meas tran r_} [lindex $texts 0]]
puts [regexp -all -line {^\.meas tran f_l_2_early } [lindex $texts 0]]
puts [regexp -all -line {^\* extra probe$} [lindex $texts 0]]
""")
        self.assertEqual(result.returncode, 0, result.stderr)
        lines = result.stdout.splitlines()
        self.assertEqual(lines[0], "{0 4 8} {32 36 40} {96 100 104}")
        self.assertEqual(lines[1:], ["60", "1", "1"])

    def test_each_edge_is_read_a_lead_before_and_after_the_window(self):
        result = tcl("""
lassign [read_windows {0 4 8}] -> from
set text [tree_deck "t" {h.spice} {{0 4 8} {0 4 8} {0 4 8}} 1.2]
regexp -line {^\.meas tran r_e1_0_early .* from=(\S+)p$} $text -> early
regexp -line {^\.meas tran r_e1_0_late .* from=(\S+)p$} $text -> late
puts "[expr {$from * 1e12}] $early $late [expr {$lead * 1e12}]"
""")
        self.assertEqual(result.returncode, 0, result.stderr)
        start, early, late, lead = (float(value) for value in result.stdout.split())
        self.assertAlmostEqual(early, start - lead, places=3)
        self.assertAlmostEqual(late, start + lead, places=3)
        self.assertGreaterEqual(lead, 50.0)

    def test_early_read_inside_the_window_is_taken(self):
        result = tcl("""
puts [window_edge "r_d0_3_early = 1.2e-9\nr_d0_3_late = 2.7e-9" r d0 3 1.1e-9 2.6e-9]
""")
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertAlmostEqual(float(result.stdout), 1200.0, places=9)

    def test_early_read_before_the_window_gives_way(self):
        result = tcl("""
puts [window_edge "r_d0_3_early = 1.05e-9\nr_d0_3_late = 2.6e-9" r d0 3 1.1e-9 2.7e-9]
""")
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertAlmostEqual(float(result.stdout), 2600.0, places=9)

    def test_late_edge_fails(self):
        result = tcl("""
window_edge "r_d0_3_early = 1.0e-9\nr_d0_3_late = 2.5e-9" r d0 3 1.1e-9 2e-9
""")
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("no rising edge", result.stderr)

    def test_missing_edge_fails(self):
        result = tcl('window_edge "r_d0_3_early = 1.0e-9" r d0 3 1.1e-9 2e-9\n')
        self.assertNotEqual(result.returncode, 0)
        result = tcl('window_edge "r_d0_4_early = 1.2e-9" r d0 3 1.1e-9 2e-9\n')
        self.assertNotEqual(result.returncode, 0)


if __name__ == "__main__":
    unittest.main()
