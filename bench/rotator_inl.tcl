#!/usr/bin/env tclsh
# ============================================================================
# rotator_inl.tcl : L rotator over all 128 codes in the loaded tree
# ============================================================================

set here [file dirname [file normalize [info script]]]
source [file join $here clock_tree.tcl]

# ----------------------------------------------------------------------------
# Schedule
# ----------------------------------------------------------------------------
# The L rotator steps through every code with D and R held, in four passes
# of a quadrant side by side, since a measure prints six digits and a pass
# of the whole turn would read its late crossings to a picosecond. Each code
# is read at the first rising crossing of the rotator's own output (outp
# over outn) that comes a settling time after the change, and the next
# change follows that crossing by a margin. The first code of a pass is held
# as long as the first code of a tree sweep's pass.
set inl_settle  0.7e-9
set inl_margin  50e-12
set inl_hold    [expr {$inl_settle + $period + $inl_margin}]
set inl_held    {16 16}

set inl_passes {0 32 64 96}

proc inl_schedule {} {
  global period start_periods inl_hold
  set changes {}
  for {set index 0} {$index < 32} {incr index} {
    lappend changes [expr {$index == 0 ? 0.0 : $start_periods * $period + ($index - 1) * $inl_hold}]
  }
  return $changes
}

proc inl_deck {title includes vdd first} {
  global inl_settle inl_hold inl_held inl_margin max_step period
  set changes [inl_schedule]
  set codes {}
  for {set code $first} {$code < $first + 32} {incr code} { lappend codes $code }
  set lines [list "* $title"]
  foreach include $includes { lappend lines ".include $include" }
  lappend lines ".option method=trap klu acct" {*}[tree_body]
  lassign $inl_held code_d code_r
  lappend lines [rotator_sources d $code_d $vdd] [rotator_sources r $code_r $vdd]
  lappend lines [control_sources l $codes $changes $vdd]
  foreach code $codes change $changes {
    set from [expr {$change == 0 ? [lindex $changes 1] - $period - $inl_margin : $change + $inl_settle}]
    lappend lines [format ".meas tran out_%d when v(xclk.clp)=v(xclk.cln) rise=1 from=%.4fp" \
      $code [expr {$from * 1e12}]]
  }
  set stop [expr {[lindex $changes end] + $inl_hold + 100e-12}]
  lappend lines [format ".tran 20p %.4fp 0 %.0fp" [expr {$stop * 1e12}] [expr {$max_step * 1e12}]]
  lappend lines ".end"
  return [join $lines \n]
}

# Crossing table: code, its change, and both crossings in ps
proc inl_table {outputs path} {
  global inl_passes
  set fh [open $path w]
  puts $fh "code change_ps out_rise_ps"
  set changes [inl_schedule]
  foreach output $outputs first $inl_passes {
    for {set index 0} {$index < 32} {incr index} {
      set code [expr {$first + $index}]
      puts $fh [format "%d %.4f %.4f" $code [expr {[lindex $changes $index] * 1e12}] \
        [expr {[measure $output out_$code] * 1e12}]]
    }
  }
  close $fh
}

# ----------------------------------------------------------------------------
# Bench, when run as a script
# ----------------------------------------------------------------------------
if {[file normalize [info script]] ne [file normalize $argv0]} return
signoff_environment rotator_inl
set rundir [file normalize $env(SIGNOFF_DIR)]
puts "rotator_inl: corner $env(SIGNOFF_CORNER), vdd $env(SIGNOFF_VDD) V, temperature $env(SIGNOFF_TEMP) C"
puts "rotator_inl: phase_rotator from $env(SIGNOFF_NETLIST), the tree from build/netlists; L over codes 0 to 127, D and R at [join $inl_held { and }]"

if {[catch {
  lassign [tree_folder $rundir $env(SIGNOFF_NETLIST)] sweep cells
  set includes [list $env(SIGNOFF_HEADER) $cells [file join $here strobe.sp]]
  set names [lmap first $inl_passes {format inl_%d $first}]
  set texts [lmap first $inl_passes {inl_deck "L rotator from code $first" $includes $env(SIGNOFF_VDD) $first}]
  set outputs [run_spice_parallel $sweep $names $texts]
  puts [format "rotator_inl: four passes, ngspice analysis time %.1f s" [spice_seconds $outputs]]
  set table [file join $rundir inl_crossings.txt]
  inl_table $outputs $table
  puts [string trim [exec [python_command] [file join $here rotator_inl.py] $table 2>@stderr]]
} message]} {
  puts stderr "rotator_inl: $message"
  exit 1
}
