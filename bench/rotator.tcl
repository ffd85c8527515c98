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

# The buffers' outputs on the L rotator's inputs, and the nets that its
# slices' gates sit on, found in the netlist: unit 0's straight slices of
# each pair, the one that drains outn on the plus gate. In this rotator they
# are its input ports, so they read as the buffers' own nets, and a switch or
# coupling stage put back in the gate path would be read at its own node.
set buffer_nets {a {p0 n0} b {p90 n90}}

proc slice_gate_nets {cells} {
  set blocks [subcircuits [read_text $cells]]
  foreach name {phase_rotator clock_tree} {
    if {![dict exists $blocks $name]} { error "$cells holds no $name" }
  }
  set rotator [split [dict get $blocks phase_rotator] \n]
  set ports [lrange [lindex $rotator 0] 2 end]
  set instance {}
  foreach line [split [dict get $blocks clock_tree] \n] {
    if {[string equal -nocase [lindex $line 0] xrot_l]} { set instance [lrange $line 1 end] }
  }
  if {$instance eq ""} { error "the clock tree has no instance xrot_l" }
  set nets {}
  foreach pair {a b} {
    set found {}
    foreach drain {outn outp} {
      set gate {}
      foreach line $rotator {
        if {![string match -nocase {[xm]*} $line]} continue
        if {[lsort [list [lindex $line 1] [lindex $line 3]]] eq [lsort [list x${pair}p0 $drain]]} {
          lappend gate [lindex $line 2]
        }
      }
      if {[llength [lsort -unique $gate]] != 1} {
        error "unit 0's slice of pair $pair on $drain has gates {$gate}, not one"
      }
      set index [lsearch -exact $ports [lindex $gate 0]]
      lappend found [expr {$index < 0 ? "xrot_l.[lindex $gate 0]" : [lindex $instance $index]}]
    }
    dict set nets $pair $found
  }
  return $nets
}

# Gate and drain measures of one pass: over the period before each gate
# code's read window, settled and clear of the next change, the buffer and
# gate swings and crossings and the lowest voltage of every unit source
# drain. Codes 16 and 48 put every unit once on each pair.
proc probe_lines {list_d drains gate_nets} {
  global period gate_codes buffer_nets
  set windows [read_windows $list_d]
  set lines {}
  foreach code $gate_codes {
    set index [lsearch -exact -integer $list_d $code]
    if {$index != 0} continue
    set to   [expr {[lindex $windows [expr {3 * $index + 1}]] * 1e12}]
    set from [expr {$to - $period * 1e12}]
    foreach {pair nets} $buffer_nets {
      lassign $nets plus minus
      lappend lines \
        [format ".meas tran buffer_swing_%s_%d pp v(xclk.%s) from=%.4fp to=%.4fp" $pair $code $plus $from $to] \
        [format ".meas tran buffer_rise_%s_%d when v(xclk.%s)=v(xclk.%s) rise=1 from=%.4fp" \
          $pair $code $plus $minus $from]
      lassign [dict get $gate_nets $pair] plus minus
      lappend lines \
        [format ".meas tran gate_swing_%s_%d pp v(xclk.%s) from=%.4fp to=%.4fp" $pair $code $plus $from $to] \
        [format ".meas tran gate_rise_%s_%d when v(xclk.%s)=v(xclk.%s) rise=1 from=%.4fp" \
          $pair $code $plus $minus $from]
    }
    foreach node $drains {
      lappend lines [format ".meas tran drain_%s_%d min v(xclk.xrot_l.%s) from=%.4fp to=%.4fp" \
        $node $code $node $from $to]
    }
  }
  return $lines
}

# Unit sources of phase_rotator: the devices between each unit's source
# drain and vss with vbd on their gates, one or more fingers each, in the
# order of the drains
proc unit_sources {cells drains} {
  set blocks [subcircuits [read_text $cells]]
  set sources {}
  foreach node $drains {
    set found {}
    foreach line [split [dict get $blocks phase_rotator] \n] {
      if {![string match -nocase {[xm]*} $line] || [lindex $line 2] ne "vbd"} continue
      set ends [lsort [list [lindex $line 1] [lindex $line 3]]]
      if {$ends eq [lsort [list $node vss]]} { lappend found [string tolower [lindex $line 0]] }
    }
    if {[llength $found] == 0} {
      error "phase_rotator has no unit source on $node"
    }
    lappend sources $found
  }
  return $sources
}

# Operating point of the tree at the first gate code, with every unit
# source's saturation voltage
proc saturation_deck {includes vdd sources} {
  global gate_codes
  set code [lindex $gate_codes 0]
  set lines [list "* unit source saturation voltages at code $code"]
  foreach include $includes { lappend lines ".include $include" }
  lappend lines ".option klu" {*}[tree_body]
  foreach prefix {d l r} { lappend lines [rotator_sources $prefix $code $vdd] }
  lappend lines ".control" "op"
  foreach source [concat {*}$sources] {
    lappend lines "let vdss_$source = @n.xclk.xrot_l.$source.nsg13_lv_nmos\[vdss\]" "echo vdss_$source = \$&vdss_$source"
  }
  lappend lines ".endc" ".end"
  return [join $lines \n]
}

# Gate table and drain table from the passes' logs and the operating point
proc probe_tables {outputs passes drains gates_path drains_path saturation sources} {
  global gate_codes
  set fh [open $gates_path w]
  puts $fh "code pair buffer_swing_v gate_swing_v buffer_rise_ps gate_rise_ps"
  foreach output $outputs list_d $passes {
    foreach code $gate_codes {
      if {[lsearch -exact -integer $list_d $code] != 0} continue
      foreach pair {a b} {
        puts $fh [format "%d %s %.5f %.5f %.4f %.4f" $code $pair \
          [measure $output buffer_swing_${pair}_$code] [measure $output gate_swing_${pair}_$code] \
          [expr {[measure $output buffer_rise_${pair}_$code] * 1e12}] \
          [expr {[measure $output gate_rise_${pair}_$code] * 1e12}]]
      }
    }
  }
  close $fh
  set fh [open $drains_path w]
  puts $fh "node min_v vdss_v"
  foreach node $drains source $sources {
    set lowest {}
    foreach output $outputs list_d $passes {
      foreach code $gate_codes {
        if {[lsearch -exact -integer $list_d $code] == 0} { lappend lowest [measure $output drain_${node}_$code] }
      }
    }
    if {[llength $lowest] != [llength $gate_codes]} {
      error "the passes read $node at [llength $lowest] gate codes, not [llength $gate_codes]"
    }
    set vdss [tcl::mathfunc::max {*}[lmap finger $source {measure $saturation vdss_$finger}]]
    puts $fh [format "%s %.5f %.5f" $node [tcl::mathfunc::min {*}$lowest] $vdss]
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
  lassign [tree_folder $rundir $env(SIGNOFF_NETLIST)] sweep cells
  set drains [unit_drains $cells]
  set sources [unit_sources $cells $drains]
  set includes [list $env(SIGNOFF_HEADER) $cells [file join $here strobe.sp]]

  # sweep passes, the step run and the operating point side by side
  set gate_nets [slice_gate_nets $cells]
  puts "rotator: the L rotator's slice gates sit on [join [concat {*}[dict values $gate_nets]] {, }]"
  set extra [lmap list_d $sweep_passes {probe_lines $list_d $drains $gate_nets}]
  lassign [tree_decks $includes $env(SIGNOFF_VDD) $sweep_passes {0 0} $extra] names texts pass_codes
  lassign [sign_deck "L rotator across code 32 at word rate" $cells $env(SIGNOFF_HEADER) $env(SIGNOFF_VDD)] \
    text changes edges
  set outputs [run_spice_parallel $sweep [concat $names steps saturation] \
    [concat $texts [list $text [saturation_deck $includes $env(SIGNOFF_VDD) $sources]]]]
  set saturation [lindex $outputs end]
  set step_output [lindex $outputs end-1]
  set outputs [lrange $outputs 0 end-2]
  puts [format "rotator: sweep of codes 0 to 64 in %d passes, ngspice analysis time %.1f s" \
    [llength $outputs] [spice_seconds $outputs]]
  puts [format "rotator: step run, ngspice analysis time %.1f s" [spice_cpu_seconds $step_output]]

  # figures
  set raw [file join $rundir clock_tree_raw.txt]
  tree_raw $raw $outputs $pass_codes
  puts [string trim [exec $python [file join $here clock_edges.py] rotator $raw 2>@stderr]]
  set gates [file join $rundir gate_swing.txt]
  set lowest [file join $rundir unit_drains.txt]
  probe_tables $outputs $sweep_passes $drains $gates $lowest $saturation $sources
  puts [string trim [exec $python [file join $here clock_edges.py] gates $gates --drains $lowest 2>@stderr]]
  sign_edges $step_output $changes $edges [file join $rundir sign_steps.txt]
  puts [exec $python [file join $here clock_edges.py] steps [file join $rundir sign_steps.txt] 2>@stderr]
} message]} {
  puts stderr "rotator: $message"
  exit 1
}
