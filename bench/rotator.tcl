#!/usr/bin/env tclsh
# ============================================================================
# rotator.tcl : L rotator over two quadrants and across one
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
# Sweep of quadrants 0 and 1
# ----------------------------------------------------------------------------
# Quadrants 2 and 3 repeat the rows of 0 and 1 with both signs flipped. Four
# passes of half a quadrant side by side, D and R with L; each pass ends on
# the code that the next one holds from its start. The gates are read at the
# middle code of each quadrant, where both pairs carry current, in the pass
# that holds it.
set sweep_passes {}
foreach first {0 16 32 48} {
  set list {}
  for {set code $first} {$code <= $first + 16} {incr code} { lappend list $code }
  lappend sweep_passes $list
}
set gate_codes {16 48}

# Unit source drains of phase_rotator: c0 to c30 and the parity unit's
proc unit_drains {cells} {
  set blocks [subcircuits [read_text $cells]]
  if {![dict exists $blocks phase_rotator]} {
    error "$cells holds no phase_rotator"
  }
  set nodes {}
  foreach line [split [dict get $blocks phase_rotator] \n] {
    if {![string match -nocase {[xm]*} $line]} continue
    foreach node [lrange $line 1 4] {
      if {[regexp {^c(\d+|p|par)$} $node] && $node ni $nodes} { lappend nodes $node }
    }
  }
  if {[llength $nodes] != 32} {
    error "phase_rotator has [llength $nodes] unit source drains, not 32: $nodes"
  }
  return $nodes
}

# Gate and drain measures of one pass: buffer and gate swings and crossings
# over a period at each gate code in the pass, and the lowest voltage of
# every unit source drain from the first read on
proc probe_lines {list_d drains} {
  global period gate_codes
  set windows [read_windows $list_d]
  set lines {}
  foreach code $gate_codes {
    set index [lsearch -exact -integer $list_d $code]
    if {$index != 0} continue
    set from [expr {[lindex $windows [expr {3 * $index + 1}]] * 1e12}]
    set to   [expr {$from + $period * 1e12}]
    foreach node {p0 n0 p90 n90 xrot_l.gap xrot_l.gan xrot_l.gbp xrot_l.gbn} {
      lappend lines [format ".meas tran swing_%s_%d pp v(xclk.%s) from=%.4fp to=%.4fp" \
        [string map {xrot_l. ""} $node] $code $node $from $to]
    }
    foreach {name plus minus} {a p0 n0 b p90 n90} {
      foreach edge {rise fall} {
        lappend lines [format ".meas tran buffer_%s_%s_%d when v(xclk.%s)=v(xclk.%s) %s=1 from=%.4fp" \
          $name $edge $code $plus $minus $edge $from]
      }
      lappend lines [format ".meas tran gate_%s_rise_%d when v(xclk.xrot_l.g%sp)=v(xclk.xrot_l.g%sn) rise=1 from=%.4fp" \
        $name $code $name $name $from]
    }
  }
  set first [expr {[lindex $windows 1] * 1e12}]
  set last  [expr {[lindex $windows end] * 1e12}]
  foreach node $drains {
    lappend lines [format ".meas tran drain_%s min v(xclk.xrot_l.%s) from=%.4fp to=%.4fp" $node $node $first $last]
  }
  return $lines
}

# Gate table and drain table from the passes' logs
proc probe_tables {outputs passes drains gates_path drains_path} {
  global gate_codes
  set fh [open $gates_path w]
  puts $fh "code pair sign buffer_swing_v gate_swing_v buffer_rise_ps buffer_fall_ps gate_rise_ps"
  foreach output $outputs list_d $passes {
    foreach code $gate_codes {
      if {[lsearch -exact -integer $list_d $code] != 0} continue
      set controls [rotator_controls $code]
      foreach {pair plus minus sign} [list a p0 n0 [dict get $controls sa] b p90 n90 [dict get $controls sb]] {
        set buffer [expr {min([measure $output swing_${plus}_$code], [measure $output swing_${minus}_$code])}]
        set gate   [expr {min([measure $output swing_g${pair}p_$code], [measure $output swing_g${pair}n_$code])}]
        puts $fh [format "%d %s %d %.5f %.5f %.4f %.4f %.4f" $code $pair [expr {$sign ? 1 : -1}] $buffer $gate \
          [expr {[measure $output buffer_${pair}_rise_$code] * 1e12}] \
          [expr {[measure $output buffer_${pair}_fall_$code] * 1e12}] \
          [expr {[measure $output gate_${pair}_rise_$code] * 1e12}]]
      }
    }
  }
  close $fh
  set fh [open $drains_path w]
  puts $fh "node min_v"
  foreach node $drains {
    set lowest {}
    foreach output $outputs { lappend lowest [measure $output drain_$node] }
    puts $fh [format "%s %.5f" $node [tcl::mathfunc::min {*}$lowest]]
  }
  close $fh
}

# ----------------------------------------------------------------------------
# Bench, when run as a script
# ----------------------------------------------------------------------------
if {[file normalize [info script]] ne [file normalize $argv0]} return
signoff_environment rotator
set rundir [file normalize $env(SIGNOFF_DIR)]
set python [python_command]
puts "rotator: corner $env(SIGNOFF_CORNER), vdd $env(SIGNOFF_VDD) V, temperature $env(SIGNOFF_TEMP) C"
puts "rotator: phase_rotator and the cells from $env(SIGNOFF_NETLIST), the other leaf cells and\
  the tree level from build/netlists; every figure is from ngspice runs of these netlists"

if {[catch {
  set sweep [file join $rundir sweep]
  file mkdir $sweep
  write_spiceinit $sweep
  set cells [file join $sweep tree_cells.spice]
  tree_netlist $cells $env(SIGNOFF_NETLIST)
  set drains [unit_drains $cells]

  # both sweep passes and the step run side by side
  set extra [lmap list_d $sweep_passes {probe_lines $list_d $drains}]
  lassign [tree_decks [list $env(SIGNOFF_HEADER) $cells [file join $here strobe.sp]] \
    $env(SIGNOFF_VDD) $sweep_passes {0 0} $extra] names texts pass_codes
  lassign [sign_deck "L rotator across code 32 at word rate" $cells $env(SIGNOFF_HEADER) $env(SIGNOFF_VDD)] \
    text changes edges
  set outputs [run_spice_parallel $sweep [concat $names steps] [concat $texts [list $text]]]
  set step_output [lindex $outputs end]
  set outputs [lrange $outputs 0 end-1]
  puts [format "rotator: sweep of codes 0 to 64 in %d passes, ngspice analysis time %.1f s" \
    [llength $outputs] [spice_seconds $outputs]]
  puts [format "rotator: step run, ngspice analysis time %.1f s" [spice_cpu_seconds $step_output]]

  # figures
  set raw [file join $rundir clock_tree_raw.txt]
  tree_raw $raw $outputs $pass_codes
  puts [string trim [exec $python [file join $here clock_edges.py] rotator $raw 2>@stderr]]
  set gates [file join $rundir gate_swing.txt]
  set lowest [file join $rundir unit_drains.txt]
  probe_tables $outputs $sweep_passes $drains $gates $lowest
  puts [string trim [exec $python [file join $here clock_edges.py] gates $gates --drains $lowest 2>@stderr]]
  sign_edges $step_output $changes $edges [file join $rundir sign_steps.txt]
  puts [exec $python [file join $here clock_edges.py] steps [file join $rundir sign_steps.txt] 2>@stderr]
} message]} {
  puts stderr "rotator: $message"
  exit 1
}
