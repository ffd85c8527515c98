#!/usr/bin/env tclsh
# ============================================================================
# clock_tree.tcl : sampler clock edges of the loaded tree over codes
# ============================================================================

set here [file dirname [file normalize [info script]]]
source [file join $here spice.tcl]
source [file join $here codes.tcl]

# ----------------------------------------------------------------------------
# Timing of the code sweep
# ----------------------------------------------------------------------------
# A code change starts to move the sampler clocks about 250 ps later, and
# they have settled about 1 ns after it but for two slow parts: the converters'
# self-bias recovers over a few nanoseconds, and where a quadrant boundary
# moves the parity unit and flips a sign, the idle pair's floating source
# nodes recharge for ten periods. Each code is held for a whole number of
# periods and a code step, so the change times follow the clocks and every
# clock is read at the same delay after its change: two periods for most
# codes, whose edges then carry gain x step of the slow recovery, which
# clock_edges.py takes out, and ten at quadrant boundaries, read as settled.
# The first code of a pass is held from the start. Passes start a quarter
# into a quadrant, where the steps of D and of E, whose quadrants begin half a
# quadrant later, are large enough to calibrate the gains.
set ui             390.625e-12
set period         [expr {4 * $ui}]
set start_periods  8
set sweep_periods  2
set corner_periods 10
set reach          250e-12
set margin         60e-12
set ramp           30e-12
set max_step       20e-12
set pass_bounds    {8 40 72 104 136}

set tree_clocks  {d0 d1 d2 d3 e0 e1 e2 e3 l r}
set tree_nodes   {d0c d1c d2c d3c e0c e1c e2c e3c lc rc}
set tree_cells   {bias_gen cml_buffer phase_rotator clock_mixer edge_mixer cml_to_cmos strongarm clock_tree}

# ----------------------------------------------------------------------------
# Netlists
# ----------------------------------------------------------------------------
# Subcircuits of a netlist by name, each with its continuation lines joined
# and its comments dropped; the first definition of a name wins, as in ngspice.
proc subcircuits {text} {
  set blocks [dict create]
  set lines {}
  foreach line [split $text \n] {
    set line [string trim $line]
    if {$line eq "" || [string index $line 0] eq "*"} continue
    if {[string index $line 0] eq "+" && [llength $lines] > 0} {
      lset lines end "[lindex $lines end] [string trim [string range $line 1 end]]"
    } else {
      lappend lines [regsub -all {\s+} $line " "]
    }
  }
  set name ""
  foreach line $lines {
    if {[regexp {^\.subckt\s+(\S+)} $line -> found]} {
      set name $found
      set body [list $line]
    } elseif {$name ne ""} {
      lappend body $line
      if {[string match -nocase ".ends*" $line]} {
        lset body end ".ends"
        if {![dict exists $blocks $name]} { dict set blocks $name [join $body \n] }
        set name ""
      }
    }
  }
  return $blocks
}

proc read_text {path} {
  set fh [open $path]
  set text [read $fh]
  close $fh
  return $text
}

# Corner header without its comments, with the temperature as a number, so
# that benches which write 25 and 25.0 share a sweep
proc canonical_header {path header} {
  set lines {}
  foreach line [split [read_text $header] \n] {
    set line [string trim $line]
    if {$line eq "" || [string index $line 0] eq "*"} continue
    if {[regexp {^\.temp\s+(\S+)$} $line -> value]} {
      set line [format ".temp %g" $value]
    }
    lappend lines [regsub -all {\s+} $line " "]
  }
  set fh [open $path w]
  puts $fh [join $lines \n]
  close $fh
}

# Hash of the files, in order
proc sha256_of {paths} {
  set digest [exec sha256sum {*}$paths]
  set sums {}
  foreach line [split $digest \n] { lappend sums [lindex $line 0] }
  return [lindex [exec sha256sum << [join $sums \n]] 0]
}

# The tree's cells in a fixed order: each leaf cell from the calling bench's
# netlist where it has one, else from build/netlists, then the tree level and
# the kit cells they place. Equal cells give an equal file, whichever bench
# writes it.
proc tree_netlist {path netlist} {
  global here tree_cells
  set bench [subcircuits [read_text $netlist]]
  set blocks {}
  foreach cell $tree_cells {
    if {$cell ne "clock_tree" && [dict exists $bench $cell]} {
      lappend blocks [dict get $bench $cell]
      continue
    }
    set file [file normalize [file join $here .. build netlists $cell.spice]]
    if {![file exists $file]} {
      error "clock tree: $file is missing; run make netlists"
    }
    set own [subcircuits [read_text $file]]
    if {![dict exists $own $cell]} {
      error "clock tree: $file holds no subcircuit $cell"
    }
    lappend blocks [dict get $own $cell]
  }
  set kit [subcircuits [read_text [pdk_root]/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice]]
  foreach name [lsort -unique [regexp -all -inline {sg13g2_[a-z0-9_]+} [join $blocks \n]]] {
    if {![dict exists $kit $name]} {
      error "clock tree: the kit has no $name"
    }
    lappend blocks [dict get $kit $name]
  }
  set fh [open $path w]
  puts $fh [join $blocks \n]
  close $fh
}

# ----------------------------------------------------------------------------
# Deck of one pass
# ----------------------------------------------------------------------------
# PWL levels of one rotator's controls over a code list, each code from its
# change time on
proc control_sources {prefix codes changes vdd} {
  global ramp
  set levels {}
  foreach code $codes {
    lappend levels [rotator_controls $code]
  }
  set lines {}
  foreach name [dict keys [lindex $levels 0]] {
    set last [dict get [lindex $levels 0] $name]
    set points [list 0 [expr {$last * $vdd}]]
    for {set index 1} {$index < [llength $codes]} {incr index} {
      set level [dict get [lindex $levels $index] $name]
      if {$level == $last} continue
      set time [lindex $changes $index]
      lappend points [format %.4fp [expr {$time * 1e12}]] [expr {$last * $vdd}]
      lappend points [format %.4fp [expr {($time + $ramp) * 1e12}]] [expr {$level * $vdd}]
      set last $level
    }
    lappend lines [format "V%-9s %-9s 0  pwl(%s)" $prefix$name $prefix$name [join $points]]
  }
  return [join $lines \n]
}

# Schedule of a pass over the DTL code list: each code's change time, the end
# of its read window and the periods it has been held when read
proc pass_schedule {codes} {
  global period start_periods sweep_periods corner_periods reach
  set changes {}
  set holds {}
  set time 0.0
  foreach code $codes {
    if {[llength $changes] == 0} {
      set periods $start_periods
    } elseif {$code % 32 == 0} {
      set periods $corner_periods
    } else {
      set periods $sweep_periods
    }
    lappend changes $time
    lappend holds $periods
    set time [expr {[llength $changes] == 1 ? $periods * $period : $time + ($periods + 1 / 128.0) * $period}]
  }
  set ends {}
  foreach change [lrange $changes 1 end] { lappend ends [expr {$change + $reach}] }
  lappend ends [expr {$time + $reach}]
  return [list $changes $ends $holds]
}

# Read windows of a pass: index, start and end of each, one period and a
# margin long, ending where the next change starts to reach the clocks
proc read_windows {codes} {
  global period margin
  lassign [pass_schedule $codes] changes ends
  set windows {}
  set index 0
  foreach to $ends {
    lappend windows $index [expr {$to - $period - $margin}] $to
    incr index
  }
  return $windows
}

# Supplies, the tree, its samplers and its clock loads, as every tree deck has
# them. Every sampler sees an open eye's 0.2 V above VREF, so each resolves
# well inside its cycle, as in a lane at its sampling point; equal inputs
# would hold every StrongARM at its metastable point. The bias node starts
# near its operating point: from 0 V the mirror diode is off, the node hangs
# on the current source alone and KLU stops on a singular matrix before gmin
# stepping.
proc tree_body {} {
  global tree_nodes
  set lines [list \
    ".param ui=390.625p tstrobe=0 iref_ua=50" \
    "Vsup      vsup      0  {vdd}" \
    "Vref      vref      0  {vdd/2}" \
    "Vdata     data      0  {vdd/2+0.2}" \
    "Iref      vsup      iref {iref_ua*1u}" \
    ".nodeset v(iref)=0.5"]

  # tree
  set pins [list s0 s90 s180 s270 iref]
  foreach prefix {d l r} {
    for {set bit 0} {$bit < 31} {incr bit} { lappend pins ${prefix}t$bit }
    lappend pins ${prefix}par ${prefix}sa ${prefix}sb
  }
  lappend pins {*}$tree_nodes ck0 ck1 ck2 ck3 vsup 0
  lappend lines "Xclk [join $pins] clock_tree"

  # samplers with their retimer inputs
  foreach node $tree_nodes {
    lappend lines \
      [format "Xs_%-4s data vref %-4s q_%-4s qb_%-4s vsup 0 strongarm" $node $node $node $node] \
      [format "Cq_%-4s  q_%-4s  0  2f" $node $node] \
      [format "Cqb_%-4s qb_%-4s 0  2f" $node $node]
  }

  # retimer and divider clock pins on the D taps, as cells/lane places them
  lappend lines \
    "Cck0      ck0       0  15f" \
    "Cck1      ck1       0  5f" \
    "Cck2      ck2       0  55f" \
    "Cck3      ck3       0  15f"
  return $lines
}

# codes: one list a rotator (d l r), equally long; includes: the corner
# header, the cells and the strobe. For every code and clock the deck reads
# the first two rising and falling crossings after the start of the code's
# read window; the last of them inside the window is its edge.
proc tree_deck {title includes codes vdd} {
  global period max_step tree_clocks tree_nodes
  lassign [pass_schedule [lindex $codes 0]] changes ends
  set stop [expr {[lindex $ends end] + $period}]

  set lines [list "* $title"]
  foreach include $includes { lappend lines ".include $include" }
  lappend lines ".option method=trap klu acct" {*}[tree_body]

  # rotator controls
  foreach prefix {d l r} list $codes {
    lappend lines [control_sources $prefix $list $changes $vdd]
  }

  # edges
  foreach {index from to} [read_windows [lindex $codes 0]] {
    foreach clock $tree_clocks node $tree_nodes {
      foreach edge {rise fall} {
        foreach nth {1 2} {
          lappend lines [format ".meas tran %s%d_%s_%d when v(%s)='vdd/2' %s=%d from=%.4fp" \
            [string index $edge 0] $nth $clock $index $node $edge $nth [expr {$from * 1e12}]]
        }
      }
    }
  }
  lappend lines [format ".tran 20p %.4fp 0 %.0fp" [expr {$stop * 1e12}] [expr {$max_step * 1e12}]]
  lappend lines ".end"
  return [join $lines \n]
}

# ----------------------------------------------------------------------------
# Sweep over all codes
# ----------------------------------------------------------------------------
# Pass k runs from its first code, held from the start, to the first code of
# pass k+1, so every pass boundary is read once held and once at the end of a
# sweep; the difference calibrates the sweep. L and R follow D at the given
# offsets. Returns the pass names, deck texts and code lists.
proc tree_decks {includes vdd {offsets {0 0}}} {
  global pass_bounds
  set bounds $pass_bounds
  set names {}
  set texts {}
  set pass_codes {}
  foreach first [lrange $bounds 0 end-1] last [lrange $bounds 1 end] {
    set codes {}
    foreach offset [concat 0 $offsets] {
      set list {}
      for {set code $first} {$code <= $last} {incr code} {
        lappend list [expr {($code + $offset + 128) % 128}]
      }
      lappend codes $list
    }
    lappend pass_codes $codes
    lappend names tree_pass[llength $names]
    lappend texts [tree_deck "clock tree, codes [expr {$first % 128}] to [expr {$last % 128}]" \
      $includes $codes $vdd]
  }
  return [list $names $texts $pass_codes]
}

# Edges of every pass, from the passes' logs, into the raw edge file
proc tree_raw {raw outputs pass_codes} {
  global tree_clocks
  set fh [open $raw w]
  puts $fh "pass index code_d code_l code_r hold clock rise_ps fall_ps"
  set pass 0
  foreach output $outputs codes $pass_codes {
    lassign $codes list_d list_l list_r
    set holds [lindex [pass_schedule $list_d] 2]
    foreach {index from to} [read_windows $list_d] {
      foreach clock $tree_clocks {
        set rise [window_edge $output r $clock $index $to]
        set fall [window_edge $output f $clock $index $to]
        puts $fh [format "%d %d %d %d %d %d %s %.4f %.4f" $pass $index [lindex $list_d $index] \
          [lindex $list_l $index] [lindex $list_r $index] [lindex $holds $index] $clock $rise $fall]
      }
    }
    incr pass
  }
  close $fh
}

# The later of the two crossings read after a window's start that lies inside
# it, in ps
proc window_edge {output kind clock index to} {
  set first  [measure $output ${kind}1_${clock}_$index]
  set second [measure $output ${kind}2_${clock}_$index]
  if {$second <= $to} { return [expr {$second * 1e12}] }
  if {$first <= $to}  { return [expr {$first * 1e12}] }
  error "clock $clock has no [expr {$kind eq "r" ? "rising" : "falling"}] edge in the read window of code index $index"
}

proc python_command {} {
  global env
  return [expr {[info exists env(PYTHON)] && $env(PYTHON) ne "" ? $env(PYTHON) : "python3"}]
}
