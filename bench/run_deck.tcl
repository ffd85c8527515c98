#!/usr/bin/env tclsh
# ============================================================================
# run_deck.tcl : one bench deck at the corner signoff gives
# ============================================================================
# The deck body names the cells and bench files; this adds the corner header,
# the cell netlists and the kit cells above it, runs ngspice in the run folder
# and prints every "name = number" line that the deck printed.

set root [file normalize [pwd]]
source [file join $root bench spice.tcl]
signoff_environment run_deck
if {[llength $argv] != 1} {
  puts stderr "usage: tclsh bench/run_deck.tcl DECK"
  exit 2
}
set rundir $env(SIGNOFF_DIR)
set source [file normalize [lindex $argv 0]]
set fh [open $source]
set body [string map [list {$ROOT} $root] [read $fh]]
close $fh

write_spiceinit $rundir
write_kit_cells [file join $rundir kit_cells.spice] $env(SIGNOFF_NETLIST)
set name [file rootname [file tail $source]]
set deck [join [list "* $name at the $env(SIGNOFF_CORNER) corner" \
  ".include $env(SIGNOFF_HEADER)" \
  ".include $env(SIGNOFF_NETLIST)" \
  ".include [file join $rundir kit_cells.spice]" \
  $body] \n]
set output [run_spice $rundir $name $deck]
set printed 0
foreach line [split $output \n] {
  if {[regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$} $line -> figure value]} {
    puts "$figure = $value"
    incr printed
  }
}
if {$printed == 0} {
  puts stderr "run_deck: $name printed no figure"
  exit 1
}
