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
# Tree sweep and mismatch chains
# ----------------------------------------------------------------------------
set corner_dir [file join $rundir corner]
file mkdir $corner_dir
puts "clock_path: corner $env(SIGNOFF_CORNER), vdd $env(SIGNOFF_VDD) V, temperature $env(SIGNOFF_TEMP) C,\
  schematic netlists; the model bench's tree sweep and mismatch chains of the D path, clock_tree instantiated"

# The tree sweep and the mismatch chains run as the model bench starts them.
start_script tree bash [file join $root bench cpu.sh] tclsh [file join $root bench tree_sweep.tcl] $corner_dir
start_script samples bash [file join $root bench cpu.sh] tclsh [file join $root bench clock_samples.tcl] $corner_dir
if {[catch {
  set tree_output    [finish_script tree]
  set samples_output [finish_script samples]
} message]} {
  puts stderr "clock_path: $message"
  exit 1
}

# The scripts' own CPU seconds are printed under other names, since the
# bench prints its whole cost as cpu_s.
puts -nonewline [regsub -line -all {^cpu_s =} $tree_output {tree_cpu_s =}]
puts -nonewline [regsub -line -all {^cpu_s =} $samples_output {clock_samples_cpu_s =}]

# ----------------------------------------------------------------------------
# Skews of the mismatch chains
# ----------------------------------------------------------------------------
# The model's skews need only the chains' edges, not the logic's codes.
if {[catch {exec $python -m model skews --corner-dir $corner_dir 2>@stderr} output]} {
  puts stderr "clock_path: the model's skews failed: $output"
  exit 1
}
puts $output
