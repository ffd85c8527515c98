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
# A code change starts to move the sampler clocks about 250 ps later. The
# edges then approach their new place with a time constant of about 0.45 ns,
# most of it in the clock mixers. In a run of the whole tree with the
# clamped rotator (schematic, every code held 6.25 ns, steps 28 -> 31 -> 32
# -> 33 -> 36 and 63 -> 64 -> 65), the first edge 1.6 to 2.0 ns after a
# change of one to three codes was within 1.0 ps of its settled place at
# slow and within 2.0 ps at slow -40 C (4.7 ps for the three-code step 33 ->
# 36 there), and every edge 3.2 ns after it within 0.2 ps; boundary codes
# settled like the others. Each clock is read at its first edge 1.5 ns after
# the change has reached it; a read at 1.75 ns cost 8 % more time and moved
# the rotator bench's interpolation error from 1.075 to 0.798 ps at slow but
# from 1.005 to 1.433 ps at slow -40 C (failure note 55). The next change
# reaches the clocks a margin after the period in which that edge lies,
# because a moving code can put the edge a few picoseconds past it. A code
# is thus held a period, the settling time and the margin. A clock's read
# edge comes between the settling time and a period more after its change,
# varying from code to code, so an edge that has not settled shows as a
# ripple in the rotator bench's full sweep. A quadrant boundary code is still
# read a period later.
# The first code of a pass is held six periods from the start, because the
# rotators' source bias recovers from the start over about 5 ns.
set ui             390.625e-12
set period         [expr {4 * $ui}]
set start_periods  6
set reach          250e-12
set settle         1.5e-9
set boundary_wait  [expr {$settle + $period}]
set margin         30e-12
set lead           100e-12
set ramp           30e-12
set max_step       20e-12
set coarse_passes  2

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

# The tree's cells: each leaf cell from the calling bench's netlist where it
# has one, else from build/netlists, then the tree level and the kit cells
# they place.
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

# A bench's folder of tree runs, with its .spiceinit and the tree's cells;
# returns the folder and the cells' file
proc tree_folder {rundir netlist} {
  set sweep [file join $rundir sweep]
  file mkdir $sweep
  write_spiceinit $sweep
  set cells [file join $sweep tree_cells.spice]
  tree_netlist $cells $netlist
  return [list $sweep $cells]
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

# Schedule of a pass over the DTL code list: each code's change time and the
# time from which its edges are read, later at the DTL list's boundary codes
proc pass_schedule {codes} {
  global period start_periods reach settle boundary_wait margin
  set changes {}
  set froms {}
  foreach code $codes {
    if {[llength $changes] == 0} {
      lappend changes 0.0
      lappend froms [expr {$start_periods * $period}]
    } else {
      set change [expr {[lindex $froms end] + $period + $margin - $reach}]
      set wait [expr {$code % 32 == 0 ? $boundary_wait : $settle}]
      lappend changes $change
      lappend froms [expr {$change + $reach + $wait}]
    }
  }
  return [list $changes $froms]
}

# Read windows of a pass: index, start and end of each; a window ends where
# the next change reaches the clocks, the last one as long as the others
proc read_windows {codes} {
  global period reach margin
  lassign [pass_schedule $codes] changes froms
  set windows {}
  set index 0
  foreach from $froms {
    set next [lindex $changes [expr {$index + 1}]]
    set to [expr {$next eq "" ? $from + $period + $margin : $next + $reach}]
    lappend windows $index $from $to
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
# stepping. At t = 0 the 0 and 90 degree strobe legs are low and their
# complements high, so a clock of phase code p is then high for p from 49 to
# 111. A rotator at a mid-quadrant code (core 1, L and R at 48 and 112, core 2
# at D = 16 and 80) still balances its converter, so every converter output
# starts on the side that the first codes give it (low where balanced). codes
# holds the first D, L and R codes; without them the outputs start as at code
# 0. Every sampler latch is held on the side of its data, the StrongARM's
# losing side high, while a transient's operating point is found. An .ic does
# this where a .nodeset cannot: ngspice's direct Newton fails on these decks,
# and gmin stepping drops the nodesets after its first step.
proc tree_body {{codes {0 0 0}}} {
  global tree_nodes
  set starts [converter_starts $codes ""]

  set lines [list \
    ".param ui=390.625p tstrobe=0 iref_ua=50" \
    "Vsup      vsup      0  {vdd}" \
    "Vref      vref      0  {vdd/2}" \
    "Vdata     data      0  {vdd/2+0.2}" \
    "Iref      vsup      iref {iref_ua*1u}" \
    ".nodeset v(iref)=0.5" \
    ".nodeset [join $starts]"]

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
      [format "Cqb_%-4s qb_%-4s 0  2f" $node $node] \
      [format ".ic v(q_%s)={vdd} v(qb_%s)=0 v(xs_%s.o2)={vdd}" $node $node $node]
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
# header, the cells and the strobe; extra: further measures. For every code
# and clock the deck reads the first rising and falling crossings after a
# lead before the start of the code's read window and after a lead past it,
# of which window_edge takes the first inside the window. A crossing within
# about 25 ps after a measure's from came out up to 6 ps early in ngspice,
# so no crossing is read that close to its from.
proc tree_deck {title includes codes vdd {extra {}}} {
  global period max_step lead tree_clocks tree_nodes
  lassign [pass_schedule [lindex $codes 0]] changes
  set windows [read_windows [lindex $codes 0]]
  set stop [expr {[lindex $windows end] + $lead + 100e-12}]

  set lines [list "* $title"]
  foreach include $includes { lappend lines ".include $include" }
  lappend lines ".option method=trap klu acct" {*}[tree_body]

  # rotator controls
  foreach prefix {d l r} list $codes {
    lappend lines [control_sources $prefix $list $changes $vdd]
  }

  # edges
  foreach {index from to} $windows {
    foreach clock $tree_clocks node $tree_nodes {
      foreach edge {rise fall} {
        foreach side {early late} start [list [expr {$from - $lead}] [expr {$from + $lead}]] {
          lappend lines [format ".meas tran %s_%s_%d_%s when v(%s)='vdd/2' %s=1 from=%.4fp" \
            [string index $edge 0] $clock $index $side $node $edge [expr {$start * 1e12}]]
        }
      }
    }
  }
  lappend lines {*}$extra
  lappend lines [format ".tran 20p %.4fp 0 %.0fp" [expr {$stop * 1e12}] [expr {$max_step * 1e12}]]
  lappend lines ".end"
  return [join $lines \n]
}

# ----------------------------------------------------------------------------
# Sweeps
# ----------------------------------------------------------------------------
# Codes of the model and lane benches' sweep: every fourth code and both
# neighbours of each quadrant boundary, which clock_edges.py interpolates
# quadrant by quadrant
proc coarse_codes {} {
  set codes {}
  for {set code 0} {$code < 128} {incr code} {
    if {$code % 4 == 0 || ($code + 1) % 32 == 0 || ($code - 1) % 32 == 0} {
      lappend codes $code
    }
  }
  return $codes
}

# The coarse codes in passes of equal length. Each pass ends on the first
# code of the next, where that code is read once swept and once held, which
# shows how well the swept codes settle.
proc coarse_passes {} {
  global coarse_passes
  set codes [coarse_codes]
  set size [expr {[llength $codes] / $coarse_passes}]
  set passes {}
  for {set pass 0} {$pass < $coarse_passes} {incr pass} {
    set first [expr {$pass * $size}]
    set last [expr {$pass == $coarse_passes - 1 ? [llength $codes] - 1 : $first + $size - 1}]
    set list [lrange $codes $first $last]
    lappend list [lindex $codes [expr {($last + 1) % [llength $codes]}]]
    lappend passes $list
  }
  return $passes
}

# One deck a pass over DTL code lists; L and R follow D at the given offsets,
# and extra gives each pass's further measures. Returns the pass names, deck
# texts and code lists.
proc tree_decks {includes vdd passes {offsets {0 0}} {extra {}}} {
  set names {}
  set texts {}
  set pass_codes {}
  foreach list_d $passes {
    set codes [list $list_d]
    foreach offset $offsets {
      lappend codes [lmap code $list_d {expr {($code + $offset + 128) % 128}}]
    }
    set probes [lindex $extra [llength $names]]
    lappend pass_codes $codes
    lappend names tree_pass[llength $names]
    lappend texts [tree_deck "clock tree, codes [lindex $list_d 0] to [lindex $list_d end]" \
      $includes $codes $vdd $probes]
  }
  return [list $names $texts $pass_codes]
}

# Edges of every pass, from the passes' logs, into the raw edge file
proc tree_raw {raw outputs pass_codes} {
  global tree_clocks
  set fh [open $raw w]
  puts $fh "pass index code_d code_l code_r clock rise_ps fall_ps"
  set pass 0
  foreach output $outputs codes $pass_codes {
    lassign $codes list_d list_l list_r
    foreach {index from to} [read_windows $list_d] {
      foreach clock $tree_clocks {
        set rise [window_edge $output r $clock $index $from $to]
        set fall [window_edge $output f $clock $index $from $to]
        puts $fh [format "%d %d %d %d %d %s %.4f %.4f" $pass $index [lindex $list_d $index] \
          [lindex $list_l $index] [lindex $list_r $index] $clock $rise $fall]
      }
    }
    incr pass
  }
  close $fh
}

# The first crossing after a window's start, in ps: the early read where it
# lies inside the window, else the late one. It must come before the next
# change reaches the clocks.
proc window_edge {output kind clock index from to} {
  set time [measure $output ${kind}_${clock}_${index}_early]
  if {$time < $from} {
    set time [measure $output ${kind}_${clock}_${index}_late]
  }
  if {$time > $to} {
    error "clock $clock has no [expr {$kind eq "r" ? "rising" : "falling"}] edge in the read window of code index $index"
  }
  return [expr {$time * 1e12}]
}

# Seconds of ngspice analysis over several runs
proc spice_seconds {outputs} {
  set seconds 0.0
  foreach output $outputs { set seconds [expr {$seconds + [spice_cpu_seconds $output]}] }
  return $seconds
}

proc python_command {} {
  global env
  return [expr {[info exists env(PYTHON)] && $env(PYTHON) ne "" ? $env(PYTHON) : "python3"}]
}
