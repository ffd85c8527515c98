#!/usr/bin/env tclsh
# ============================================================================
# rotator.tcl : L rotator over all codes and across a quadrant
# ============================================================================

set here [file dirname [file normalize [info script]]]
source [file join $here clock_tree.tcl]

# ----------------------------------------------------------------------------
# Word-rate steps across code 32
# ----------------------------------------------------------------------------
# One 160 MHz word is four periods. L leaves code 33 for 31 and comes back, a
# step a word, with the sign sequence of the decoder: entering the boundary
# code the unit moves first and the sign follows a word later, and leaving it
# towards the other sign the sign is set first and the unit moves a word
# later. D and R hold code 33.
set word_periods 4
set sign_codes   {33 32 31}

# Controls of each word, with the direction the phase travels in
proc sign_words {codes} {
  lassign $codes above boundary below
  set outer    [rotator_controls $above]
  set middle   [rotator_controls $boundary]
  set inner    [rotator_controls $below]
  set turned   $middle
  dict set turned sa [dict get $inner sa]
  dict set turned sb [dict get $inner sb]
  return [list \
    $outer  -1 \
    $middle -1 \
    $turned -1 \
    $inner  -1 \
    $turned  1 \
    $middle  1 \
    $outer   1]
}

proc sign_deck {title cells header vdd} {
  global here period start_periods word_periods ramp max_step sign_codes tree_nodes
  set words [sign_words $sign_codes]
  set count [expr {[llength $words] / 2}]
  set changes [list 0]
  for {set word 1} {$word < $count} {incr word} {
    lappend changes [expr {($start_periods + ($word - 1) * $word_periods) * $period}]
  }
  set stop [expr {[lindex $changes end] + ($word_periods + 1) * $period}]

  set lines [list "* $title" ".include $header" ".include $cells" \
    ".include [file join $here strobe.sp]" ".option method=trap klu acct" {*}[tree_body]]
  foreach prefix {d r} {
    lappend lines [rotator_sources $prefix [lindex $sign_codes 0] $vdd]
  }

  # L controls, word by word
  foreach name [dict keys [lindex $words 0]] {
    set last [dict get [lindex $words 0] $name]
    set points [list 0 [expr {$last * $vdd}]]
    for {set word 1} {$word < $count} {incr word} {
      set level [dict get [lindex $words [expr {2 * $word}]] $name]
      if {$level == $last} continue
      set time [lindex $changes $word]
      lappend points [format %.4fp [expr {$time * 1e12}]] [expr {$last * $vdd}]
      lappend points [format %.4fp [expr {($time + $ramp) * 1e12}]] [expr {$level * $vdd}]
      set last $level
    }
    lappend lines [format "Vl%-8s l%-8s 0  pwl(%s)" $name $name [join $points]]
  }

  # every rising edge of L from the last period of the first word on
  set from [expr {($start_periods - 1) * $period}]
  set edges [expr {($count - 1) * $word_periods + 2}]
  for {set edge 1} {$edge <= $edges} {incr edge} {
    lappend lines [format ".meas tran l_%d when v(lc)='vdd/2' rise=%d from=%.4fp" $edge $edge [expr {$from * 1e12}]]
  }
  lappend lines [format ".tran 20p %.4fp 0 %.0fp" [expr {$stop * 1e12}] [expr {$max_step * 1e12}]]
  lappend lines ".end"
  return [list [join $lines \n] $changes $edges]
}

# Edge file of the step run: each edge with the direction of the word whose
# change has reached it
proc sign_edges {output changes edges path} {
  global reach sign_codes
  set directions {}
  foreach {controls direction} [sign_words $sign_codes] { lappend directions $direction }
  set fh [open $path w]
  puts $fh "edge direction rise_ps"
  for {set edge 1} {$edge <= $edges} {incr edge} {
    set time [measure $output l_$edge]
    set word 0
    foreach change $changes {
      if {$change + $reach <= $time} { set word [lsearch -exact $changes $change] }
    }
    puts $fh [format "%d %d %.4f" [expr {$edge - 1}] [lindex $directions $word] [expr {$time * 1e12}]]
  }
  close $fh
}

# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------
signoff_environment rotator
set rundir [file normalize $env(SIGNOFF_DIR)]
set python [python_command]
puts "rotator: corner $env(SIGNOFF_CORNER), vdd $env(SIGNOFF_VDD) V, temperature $env(SIGNOFF_TEMP) C"
puts "rotator: phase_rotator and the cells from $env(SIGNOFF_NETLIST), the other leaf cells and\
  the tree level from build/netlists; every figure is from ngspice runs of these netlists"

if {[catch {
  # the shared sweep of all codes beside the step run
  set sweep [open "|tclsh [file join $here tree_sweep.tcl] [file join $rundir corner] 2>@1" r]

  set steprun [file join $rundir steps]
  file mkdir $steprun
  write_spiceinit $steprun
  set cells [file join $steprun tree_cells.spice]
  tree_netlist $cells $env(SIGNOFF_NETLIST)
  lassign [sign_deck "L rotator across code 32 at word rate" $cells $env(SIGNOFF_HEADER) $env(SIGNOFF_VDD)] \
    text changes edges
  set output [run_spice $steprun steps $text]
  sign_edges $output $changes $edges [file join $rundir sign_steps.txt]
  puts [format "rotator: step run ngspice analysis time %.1f s" [spice_cpu_seconds $output]]

  set sweep_output [read $sweep]
  if {[catch {close $sweep} message]} {
    puts $sweep_output
    error "clock tree sweep failed: $message"
  }
  puts -nonewline $sweep_output

  set edges_file [file join $rundir corner clock_edges.txt]
  puts [exec $python [file join $here clock_edges.py] rotator $edges_file --column l 2>@stderr]
  puts [exec $python [file join $here clock_edges.py] steps [file join $rundir sign_steps.txt] 2>@stderr]
} message]} {
  puts stderr "rotator: $message"
  exit 1
}
