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
# The first code of a pass is held from the start.
set ui             390.625e-12
set period         [expr {4 * $ui}]
set start_periods  8
set sweep_periods  2
set corner_periods 10
set reach          250e-12
set margin         60e-12
set ramp           30e-12
set max_step       20e-12
set passes         2
set first_code     16

set tree_clocks  {d0 d1 d2 d3 e0 e1 e2 e3 l r}
set tree_nodes   {d0c d1c d2c d3c e0c e1c e2c e3c lc rc}
set tree_cells   {bias_gen cml_buffer phase_rotator clock_mixer cml_to_cmos strongarm clock_tree}

# ----------------------------------------------------------------------------
# Netlists
# ----------------------------------------------------------------------------
# The signoff netlist holds the cells of the calling bench; the other leaf
# cells, the clock tree level and the kit cells they place are added here.
proc tree_netlist {path netlist} {
  global here tree_cells
  set fh [open $netlist]
  set text [read $fh]
  close $fh
  set known [dict create]
  foreach {-> name} [regexp -all -inline -line {^\.subckt\s+(\S+)} $text] {
    dict set known $name 1
  }
  set lines [list ".include $netlist"]
  set added ""
  foreach cell $tree_cells {
    if {[dict exists $known $cell]} continue
    set file [file normalize [file join $here .. build netlists $cell.spice]]
    if {![file exists $file]} {
      error "clock tree: $file is missing; run make netlists"
    }
    set fh [open $file]
    append added [read $fh]
    close $fh
    lappend lines ".include $file"
    dict set known $cell 1
  }
  set fh [open [pdk_root]/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice]
  set kit [read $fh]
  close $fh
  set wanted [lsort -unique [regexp -all -inline {sg13g2_[a-z0-9_]+} "$text\n$added"]]
  foreach name $wanted {
    if {[dict exists $known $name]} continue
    set start [string first ".subckt $name " $kit]
    set stop  [string first "\n.ends" $kit $start]
    if {$start < 0 || $stop < 0} {
      error "clock tree: the kit has no $name"
    }
    lappend lines [string range $kit $start [expr {$stop + 5}]]
    dict set known $name 1
  }
  set fh [open $path w]
  puts $fh [join $lines \n]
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
  lassign [pass_schedule $codes] changes ends holds
  set windows {}
  set index 0
  foreach to $ends {
    lappend windows $index [expr {$to - $period - $margin}] $to
    incr index
  }
  return $windows
}

# codes: one list a rotator (d l r), equally long. For every code and clock the
# deck reads the first two rising and falling crossings after the start of the
# code's read window; the last of them inside the window is its edge.
proc tree_deck {title cells header codes vdd} {
  global here period reach margin max_step tree_clocks tree_nodes
  lassign [pass_schedule [lindex $codes 0]] changes ends holds
  set stop [expr {[lindex $ends end] + $period}]

  set lines [list "* $title" \
    ".include $header" \
    ".include $cells" \
    ".param ui=390.625p tstrobe=0 iref_ua=50" \
    ".option method=trap klu acct" \
    ".include [file join $here strobe.sp]"]

  # supplies, reference and sampler input
  # Every sampler sees an open eye's 0.2 V above VREF, so each resolves well
  # inside its cycle, as in a lane at its sampling point. Equal inputs would
  # hold every StrongARM at its metastable point.
  lappend lines \
    "Vsup      vsup      0  {vdd}" \
    "Vref      vref      0  {vdd/2}" \
    "Vdata     data      0  {vdd/2+0.2}" \
    "Iref      vsup      iref {iref_ua*1u}"

  # The bias node starts near its operating point: from 0 V the mirror diode
  # is off, the node hangs on the current source alone and KLU stops on a
  # singular matrix before gmin stepping.
  lappend lines ".nodeset v(iref)=0.5"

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
# sweep; the difference calibrates the sweep. L and R follow D at the given offsets. Writes
# the edges of every pass to raw and returns the ngspice logs.
proc tree_sweep {rundir header netlist vdd raw {offsets {0 0}}} {
  global passes tree_clocks
  set rundir [file normalize $rundir]
  file mkdir $rundir
  write_spiceinit $rundir
  set cells [file join $rundir tree_cells.spice]
  tree_netlist $cells $netlist
  global first_code
  set bounds {}
  for {set pass 0} {$pass <= $passes} {incr pass} {
    lappend bounds [expr {$first_code + round(128.0 * $pass / $passes)}]
  }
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
      $cells $header $codes $vdd]
  }
  set outputs [run_spice_parallel $rundir $names $texts]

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
  return $outputs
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

# ----------------------------------------------------------------------------
# Stand-alone run: tclsh bench/clock_tree.tcl CORNER_DIR
# ----------------------------------------------------------------------------
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
  if {[llength $argv] != 1} {
    puts stderr "usage: tclsh bench/clock_tree.tcl CORNER_DIR"
    exit 2
  }
  signoff_environment clock_tree
  set corner_dir [file normalize [lindex $argv 0]]
  file mkdir $corner_dir
  set rundir [file join $env(SIGNOFF_DIR) clock_tree]
  set raw    [file join $corner_dir clock_tree_raw.txt]
  puts "clock_tree: corner $env(SIGNOFF_CORNER), vdd $env(SIGNOFF_VDD) V,\
    temperature $env(SIGNOFF_TEMP) C, cells from $env(SIGNOFF_NETLIST)"
  if {[catch {
    set outputs [tree_sweep $rundir $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST) $env(SIGNOFF_VDD) $raw]
    set seconds 0.0
    foreach output $outputs { set seconds [expr {$seconds + [spice_cpu_seconds $output]}] }
    puts [format "clock_tree: ngspice analysis time %.1f s" $seconds]
    puts [exec [python_command] [file join $here clock_edges.py] tree $raw \
      --edges [file join $corner_dir clock_edges.txt] 2>@stderr]
  } message]} {
    puts stderr "clock_tree: $message"
    exit 1
  }
}
