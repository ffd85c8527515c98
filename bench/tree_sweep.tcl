#!/usr/bin/env tclsh
# ============================================================================
# tree_sweep.tcl : coarse clock-tree sweep of one bench's corner
# ============================================================================

set here [file dirname [file normalize [info script]]]
source [file join $here clock_tree.tcl]

# ----------------------------------------------------------------------------
# tclsh bench/tree_sweep.tcl CORNER_DIR, under signoff
# ----------------------------------------------------------------------------
# The passes run side by side in the calling bench's own folder, and the edge
# table goes to its corner folder for the model.
if {[llength $argv] != 1} {
  puts stderr "usage: tclsh bench/tree_sweep.tcl CORNER_DIR"
  exit 2
}
signoff_environment tree_sweep
set corner_dir [file normalize [lindex $argv 0]]
file mkdir $corner_dir
if {[catch {
  set rundir [file join [file normalize $env(SIGNOFF_DIR)] tree_sweep]
  file delete -force $rundir
  file mkdir $rundir
  write_spiceinit $rundir
  set cells [file join $rundir tree_cells.spice]
  tree_netlist $cells $env(SIGNOFF_NETLIST)
  lassign [tree_decks [list $env(SIGNOFF_HEADER) $cells [file join $here strobe.sp]] \
    $env(SIGNOFF_VDD) [coarse_passes]] names texts pass_codes
  set outputs [run_spice_parallel $rundir $names $texts]
  set raw [file join $corner_dir clock_tree_raw.txt]
  tree_raw $raw $outputs $pass_codes
  puts "tree_sweep: corner $env(SIGNOFF_CORNER), vdd $env(SIGNOFF_VDD) V, temperature $env(SIGNOFF_TEMP) C"
  puts [format "tree_sweep: %d codes in %d passes side by side, ngspice analysis time %.1f s" \
    [llength [coarse_codes]] [llength $names] [spice_seconds $outputs]]
  puts [string trim [exec [python_command] [file join $here clock_edges.py] tree $raw \
    --edges [file join $corner_dir clock_edges.txt] 2>@stderr]]
} message]} {
  puts stderr "tree_sweep: $message"
  exit 1
}
