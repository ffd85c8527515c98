#!/usr/bin/env tclsh
# ============================================================================
# clock_path.tcl : clock-path runs of the model bench at one corner
# ============================================================================

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $root bench spice.tcl]
signoff_environment clock_path
set rundir [file normalize $env(SIGNOFF_DIR)]
set python [expr {[info exists env(PYTHON)] && $env(PYTHON) ne "" ? $env(PYTHON) : "python3"}]
cd $root

# ----------------------------------------------------------------------------
# Scripts side by side
# ----------------------------------------------------------------------------
# The tree sweep and the mismatch chains run as the model bench starts them.
# Their output is read as it comes, so the first to fail ends the other, and
# its ngspice runs with it, without waiting for its end.
set scripts  {}
set outputs  [dict create]
set failure  ""
set running  0

proc start_script {who args} {
  global scripts outputs running
  set channel [open "|$args 2>@1" r]
  fconfigure $channel -blocking 0
  fileevent $channel readable [list script_output $channel $who]
  lappend scripts $channel
  dict set outputs $who ""
  incr running
}

proc script_output {channel who} {
  global scripts outputs failure running
  dict append outputs $who [read $channel]
  if {![eof $channel]} return

  # a blocking close waits for the script and gives its exit status
  fconfigure $channel -blocking 1
  set scripts [lsearch -all -inline -not -exact $scripts $channel]
  incr running -1
  if {[catch {close $channel} message] && $failure eq ""} {
    set failure "$who failed: $message"
  }
}

proc stop_scripts {args} {
  global scripts
  set pids {}
  foreach channel $scripts { lappend pids {*}[pid $channel] }
  set scripts {}
  end_processes $pids
}
trace add execution exit enter stop_scripts

# ----------------------------------------------------------------------------
# Tree sweep and mismatch chains
# ----------------------------------------------------------------------------
set corner_dir [file join $rundir corner]
file mkdir $corner_dir
puts "clock_path: corner $env(SIGNOFF_CORNER), vdd $env(SIGNOFF_VDD) V, temperature $env(SIGNOFF_TEMP) C,\
  schematic netlists; the model bench's tree sweep and mismatch chains of the D path, clock_tree instantiated"

start_script tree bash [file join $root bench cpu.sh] tclsh [file join $root bench tree_sweep.tcl] $corner_dir
start_script samples bash [file join $root bench cpu.sh] tclsh [file join $root bench clock_samples.tcl] $corner_dir
while {$running > 0 && $failure eq ""} {
  vwait running
}
if {$failure ne ""} {
  stop_scripts
  dict for {who output} $outputs { puts -nonewline $output }
  puts stderr "clock_path: $failure"
  exit 1
}

# The scripts' own CPU seconds are printed under other names, since the
# bench prints its whole cost as cpu_s.
puts -nonewline [regsub -line -all {^cpu_s =} [dict get $outputs tree] {tree_cpu_s =}]
puts -nonewline [regsub -line -all {^cpu_s =} [dict get $outputs samples] {clock_samples_cpu_s =}]

# ----------------------------------------------------------------------------
# Skews of the mismatch chains
# ----------------------------------------------------------------------------
# The model's skews need only the chains' edges, not the logic's codes.
if {[catch {exec $python -m model skews --corner-dir $corner_dir 2>@stderr} output]} {
  puts stderr "clock_path: the model's skews failed: $output"
  exit 1
}
puts $output
