#!/usr/bin/env tclsh
# ============================================================================
# tree_sweep.tcl : settled clock-tree sweep, run once per corner
# ============================================================================

set here [file dirname [file normalize [info script]]]
source [file join $here clock_tree.tcl]

# ----------------------------------------------------------------------------
# One sweep for every bench at a corner
# ----------------------------------------------------------------------------
# The model, lane and rotator benches of a corner need the same sweep of the
# loaded tree, about 40 CPU minutes. Its decks read only files of their own
# folder, which is named by a hash of the decks and of every file that they
# read, so benches with the same cells and corner share it and any other
# cell, corner or bench script makes a new one. The first bench runs it under
# a lock; the others wait on the lock and read it.
proc stage_sweep {stage header netlist vdd} {
  global here
  file mkdir $stage
  write_spiceinit $stage
  canonical_header [file join $stage header.spice] $header
  tree_netlist [file join $stage tree_cells.spice] $netlist
  file copy -force [file join $here strobe.sp] [file join $stage strobe.sp]
  lassign [tree_decks {header.spice tree_cells.spice strobe.sp} $vdd] names texts pass_codes
  foreach name $names text $texts {
    set fh [open [file join $stage $name.sp] w]
    puts $fh $text
    close $fh
  }
  set fh [open [file join $stage passes.txt] w]
  foreach name $names codes $pass_codes { puts $fh [list $name $codes] }
  close $fh
  set inputs {}
  foreach file [concat {.spiceinit header.spice tree_cells.spice strobe.sp passes.txt} \
      [lmap name $names {string cat $name .sp}]] {
    lappend inputs [file join $stage $file]
  }
  foreach script {clock_tree.tcl codes.tcl spice.tcl clock_edges.py tree_sweep.tcl} {
    lappend inputs [file join $here $script]
  }
  return [sha256_of $inputs]
}

# Runs the staged sweep in the shared folder unless an earlier bench has
# finished it there; called under the lock.
proc run_shared {stage shared who} {
  global here
  if {[file exists [file join $shared done.txt]]} return
  file delete -force $shared
  file copy $stage $shared
  set names {}
  set pass_codes {}
  foreach line [split [string trim [read_text [file join $shared passes.txt]]] \n] {
    lappend names [lindex $line 0]
    lappend pass_codes [lindex $line 1]
  }
  set texts [lmap name $names {read_text [file join $shared $name.sp]}]
  set outputs [run_spice_parallel $shared $names $texts]
  tree_raw [file join $shared clock_tree_raw.txt] $outputs $pass_codes
  set seconds 0.0
  foreach output $outputs { set seconds [expr {$seconds + [spice_cpu_seconds $output]}] }
  set figures [exec [python_command] [file join $here clock_edges.py] tree \
    [file join $shared clock_tree_raw.txt] --edges [file join $shared clock_edges.txt] 2>@stderr]
  set fh [open [file join $shared figures.txt] w]
  puts $fh $figures
  close $fh
  set fh [open [file join $shared done.txt] w]
  puts $fh [format "run by %s, ngspice analysis time %.1f s" $who $seconds]
  close $fh
}

# ----------------------------------------------------------------------------
# tclsh bench/tree_sweep.tcl CORNER_DIR, or under the lock: --shared STAGE SHARED WHO
# ----------------------------------------------------------------------------
if {[lindex $argv 0] eq "--shared"} {
  lassign [lrange $argv 1 end] stage shared who
  if {[catch {run_shared $stage $shared $who} message]} {
    file delete -force $shared
    puts stderr "tree_sweep: $message"
    exit 1
  }
  exit 0
}
if {[llength $argv] != 1} {
  puts stderr "usage: tclsh bench/tree_sweep.tcl CORNER_DIR"
  exit 2
}
signoff_environment tree_sweep
set corner_dir [file normalize [lindex $argv 0]]
file mkdir $corner_dir
if {[catch {
  set stage [file join $env(SIGNOFF_DIR) tree_sweep]
  file delete -force $stage
  set key [stage_sweep $stage $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST) $env(SIGNOFF_VDD)]
  set store [file normalize [file join $here .. build tree_sweeps]]
  file mkdir $store
  set shared [file join $store [string range $key 0 15]]
  set root [file normalize [file join $here ..]]
  set who [string map [list "$root/" ""] [file normalize $env(SIGNOFF_DIR)]]
  exec flock [file join $store [string range $key 0 15].lock] \
    tclsh [info script] --shared $stage $shared $who >@stdout 2>@stderr
  foreach file {clock_tree_raw.txt clock_edges.txt} {
    file copy -force [file join $shared $file] [file join $corner_dir $file]
  }
  puts "tree_sweep: corner $env(SIGNOFF_CORNER), vdd $env(SIGNOFF_VDD) V, temperature $env(SIGNOFF_TEMP) C"
  puts "tree_sweep: sweep [file tail $shared], [string trim [read_text [file join $shared done.txt]]]"
  puts [string trim [read_text [file join $shared figures.txt]]]
} message]} {
  puts stderr "tree_sweep: $message"
  exit 1
}
