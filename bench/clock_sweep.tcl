#!/usr/bin/env tclsh
# ============================================================================
# clock_sweep.tcl : sampler clock edges of the loaded tree over codes
# ============================================================================

set root [file normalize [pwd]]
source [file join $root bench spice.tcl]
source [file join $root bench codes.tcl]
signoff_environment clock_sweep
if {[llength $argv] != 1} {
  puts stderr "usage: tclsh bench/clock_sweep.tcl CORNER_DIR"
  exit 2
}
set corner_dir [file normalize [lindex $argv 0]]
set rundir     [file join $env(SIGNOFF_DIR) clock_sweep]
file mkdir $corner_dir $rundir

# ----------------------------------------------------------------------------
# Sweep timing
# ----------------------------------------------------------------------------
# Two passes side by side step all three rotators through 64 codes each: D
# covers 0-63 and 64-127, L and R the same codes half a turn and a quarter
# turn away. A code change reaches the sampler clocks about 350 ps later, but
# the AC-coupled converters settle only 1.1 ns after it; an edge read 400 ps
# after the change sat up to 12 ps early. Each code's edge is therefore the
# first rising one from 1.15 ns after its change, and every code is held one
# and a half periods and 40 ps, so that edge comes before the next change.
set ui          390.625e-12
set period      [expr {4 * $ui}]
set start_hold  [expr {8 * $period}]
set dwell       [expr {1.5 * $period + 40e-12}]
set settle      1150e-12
set ramp        30e-12
set codes_each  64
set pass_starts {{0 64 32} {64 0 96}}
set clocks      {d0 d1 d2 d3 e0 e1 e2 e3 l r}
set nodes       {d0c d1c d2c d3c e0c e1c e2c e3c lc rc}

proc change_time {index} {
  global start_hold dwell
  return [expr {$index == 0 ? 0.0 : $start_hold + ($index - 1) * $dwell}]
}

# PWL control levels of one rotator over its codes
proc control_sources {prefix codes vdd} {
  global ramp
  set levels {}
  foreach code $codes { lappend levels [rotator_controls $code] }
  set lines {}
  foreach name [dict keys [lindex $levels 0]] {
    set last [dict get [lindex $levels 0] $name]
    set points [list 0 [expr {$last * $vdd}]]
    for {set index 1} {$index < [llength $codes]} {incr index} {
      set level [dict get [lindex $levels $index] $name]
      if {$level == $last} continue
      set time [change_time $index]
      lappend points [format %.4fp [expr {$time * 1e12}]] [expr {$last * $vdd}]
      lappend points [format %.4fp [expr {($time + $ramp) * 1e12}]] [expr {$level * $vdd}]
      set last $level
    }
    lappend lines [format "V%-9s %-9s 0  pwl(%s)" $prefix$name $prefix$name [join $points]]
  }
  return [join $lines \n]
}

# ----------------------------------------------------------------------------
# Deck of one pass
# ----------------------------------------------------------------------------
proc sweep_deck {pass starts} {
  global env root rundir codes_each settle period clocks nodes
  set vdd $env(SIGNOFF_VDD)
  set lines [list "* clock tree over codes, pass $pass" \
    ".include $env(SIGNOFF_HEADER)" \
    ".include $env(SIGNOFF_NETLIST)" \
    ".include [file join $rundir kit_cells.spice]" \
    ".include [file join $root build netlists clock_tree.spice]" \
    ".include [file join $root bench strobe.sp]" \
    ".param ui=390.625p tstrobe=0 iref_ua=50" \
    ".option method=trap klu"]

  # Every sampler sees 0.2 V above VREF, as in an open eye, so each resolves
  # well inside its cycle; equal inputs would hold them metastable.
  lappend lines \
    "Vsup  vsup  0  {vdd}" \
    "Vref  vref  0  {vdd/2}" \
    "Vdata data  0  {vdd/2+0.2}" \
    "Iref  vsup  iref {iref_ua*1u}"

  set pins [list s0 s90 s180 s270 iref]
  foreach prefix {d l r} {
    for {set bit 0} {$bit < 31} {incr bit} { lappend pins ${prefix}t$bit }
    lappend pins ${prefix}par ${prefix}sa ${prefix}sb
  }
  lappend pins {*}$nodes ck0 ck1 ck2 ck3 vsup 0
  lappend lines "Xclk [join $pins] clock_tree"

  # samplers with their retimer inputs, and the retimer and divider clock pins
  foreach node $nodes {
    lappend lines [format "Xs_%-4s data vref %-4s q_%-4s qb_%-4s vsup 0 strongarm" $node $node $node $node]
    lappend lines [format "Cq_%-4s  q_%-4s  0  2f" $node $node] [format "Cqb_%-4s qb_%-4s 0  2f" $node $node]
  }
  lappend lines "Cck0 ck0 0 15f" "Cck1 ck1 0 5f" "Cck2 ck2 0 55f" "Cck3 ck3 0 15f"

  # rotator controls
  foreach prefix {d l r} start $starts {
    set codes {}
    for {set index 0} {$index < $codes_each} {incr index} { lappend codes [expr {($start + $index) % 128}] }
    lappend lines [control_sources $prefix $codes $vdd]
  }

  # the first rising edge of every clock after each code has settled
  for {set index 0} {$index < $codes_each} {incr index} {
    set from [expr {$index == 0 ? [change_time 1] - $period : [change_time $index] + $settle}]
    foreach clock $clocks node $nodes {
      lappend lines [format ".meas tran %s_%d when v(%s)='vdd/2' rise=1 from=%.4fp" \
        $clock $index $node [expr {$from * 1e12}]]
    }
  }
  set stop [expr {[change_time [expr {$codes_each - 1}]] + $settle + $period + 100e-12}]
  lappend lines [format ".tran 20p %.4fp 0 20p" [expr {$stop * 1e12}]] ".end"
  return [join $lines \n]
}

# ----------------------------------------------------------------------------
# Passes and the edge table
# ----------------------------------------------------------------------------
write_spiceinit $rundir
write_kit_cells [file join $rundir kit_cells.spice] $env(SIGNOFF_NETLIST)
set names {}
set decks {}
foreach starts $pass_starts {
  lappend decks [sweep_deck [llength $names] $starts]
  lappend names sweep_[llength $names]
}
set outputs [run_spice_parallel $rundir $names $decks]

# edges modulo the period, in ps, each rotator's columns under its own code
set period_ps [expr {$period * 1e12}]
foreach output $outputs starts $pass_starts {
  lassign $starts start_d start_l start_r
  for {set index 0} {$index < $codes_each} {incr index} {
    foreach clock $clocks {
      set start [expr {$clock eq "l" ? $start_l : $clock eq "r" ? $start_r : $start_d}]
      set code [expr {($start + $index) % 128}]
      set edge [expr {fmod([measure $output ${clock}_$index] * 1e12, $period_ps)}]
      set table($code,$clock) $edge
    }
  }
}
set fh [open [file join $corner_dir clock_edges.txt] w]
puts $fh "code [join $clocks]"
for {set code 0} {$code < 128} {incr code} {
  set row [list $code]
  foreach clock $clocks {
    if {![info exists table($code,$clock)]} {
      error "clock sweep: no edge of $clock at code $code"
    }
    lappend row [format %.3f $table($code,$clock)]
  }
  puts $fh [join $row]
}
close $fh

# ----------------------------------------------------------------------------
# Figures of the tree
# ----------------------------------------------------------------------------
# skews against D0 at equal codes, the D and E phases against their ideal
# places, and the steps of D0 over all codes
proc offset {value reference period} {
  set folded [expr {fmod($value - $reference, $period)}]
  if {$folded < -$period / 2.0} { set folded [expr {$folded + $period}] }
  if {$folded >= $period / 2.0} { set folded [expr {$folded - $period}] }
  return $folded
}
set worst [dict create]
set ideal {d1 1 d2 2 d3 3 e0 0.5 e1 1.5 e2 2.5 e3 3.5 l 0 r 0}
for {set code 0} {$code < 128} {incr code} {
  foreach {clock place} $ideal {
    set value [offset $table($code,$clock) [expr {$table($code,d0) + $place * $ui * 1e12}] $period_ps]
    if {![dict exists $worst $clock] || abs($value) > abs([dict get $worst $clock])} {
      dict set worst $clock $value
    }
  }
}
foreach {clock place} $ideal {
  puts [format "block.%s_offset_ps = %.2f" $clock [dict get $worst $clock]]
}
set steps {}
for {set code 0} {$code < 128} {incr code} {
  lappend steps [offset $table([expr {($code + 1) % 128}],d0) $table($code,d0) $period_ps]
}
puts [format "block.clock_step_min_ps = %.2f" [tcl::mathfunc::min {*}$steps]]
puts [format "block.clock_step_max_ps = %.2f" [tcl::mathfunc::max {*}$steps]]
