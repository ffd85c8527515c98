#!/usr/bin/env tclsh
# ============================================================================
# sampler_samples.tcl : sampler resolve time and offset samples
# ============================================================================

set here [file dirname [file normalize [info script]]]
source [file join $here clock_samples.tcl]

# ----------------------------------------------------------------------------
# Run settings
# ----------------------------------------------------------------------------
# The circuit is the sampler bench's (bench/sampler.sp): the converter's
# output stages as the clock, the pad source and capacitance at the input, a
# VREF of 1 kohm and 2 pF. The resolve run is nominal with +-25 mV, as the
# specification states it, with the retimer flip-flop on its output. The
# offset run holds 40 instances with mismatch under one slow ramp, each with
# its own clock stages, input and VREF, and reads each at its own flip. Its
# outputs carry the wire and a flip-flop input's 2 fF, as the clock-tree
# decks load their samplers, since 40 flip-flops doubled the run's cost for
# a load that the offset does not see. The ramp's 2.5 mV step adds at most
# 1.3 % to a 4.4 mV sigma.
set samples    40
set seed       21
set period     1562.5e-12
set tclock     250e-12
set step_mv    25
set low_mv     -17.5
set high_mv    17.5
set ramp_steps 14
set lead       2

# Decision k is taken at the clock edge tclock + k period and held by the
# output latch until the next; it is read just before that edge.
proc read_time {k} {
  global period tclock
  return [expr {$tclock + ($k + 0.95) * $period}]
}

# ----------------------------------------------------------------------------
# One sampler with its clock stages and loads
# ----------------------------------------------------------------------------
proc sampler_lines {suffix input {retimer yes}} {
  set s $suffix
  if {$retimer} {
    set retimer [list "Xretime$s rq$s rqb$s 0 q$s vsup vsup 0 sg13g2_dfrbp_1" "Cw_rq$s rq$s 0 3f"]
  } else {
    set retimer [list "Cr_q$s q$s 0 2f"]
  }
  return [list \
    "Rref$s   ref_source ref$s   1k" \
    "Cref$s   ref$s      0       2p" \
    "Xrestore$s clock_bar$s clock_source vsup 0 sg13g2_inv_1" \
    "Xdrive$s   clk$s       clock_bar$s  vsup 0 sg13g2_inv_2" \
    "Cw_clk$s   clk$s       0            10f" \
    "Xtap$s     ck0$s       clk$s        vsup 0 sg13g2_buf_2" \
    "Cr_ck0$s   ck0$s       0            40f" \
    "Rin$s      $input      in$s         50" \
    "Xpad$s     in$s        0            pad_esd" \
    "Xdut$s     in$s ref$s clk$s q$s qb$s vsup 0 strongarm" \
    "Cw_q$s     q$s         0            3f" \
    "Cr_qb$s    qb$s        0            2f" \
    {*}$retimer]
}

proc deck_head {title includes} {
  global period tclock here
  set lines [list "* $title"]
  foreach include $includes { lappend lines ".include $include" }
  lappend lines ".include [file join $here pad_esd.sp]" \
    ".option klu acct" \
    "Vsup      vsup         0  {vdd}" \
    "Vref      ref_source   0  {vdd/2}" \
    [format "Vclock    clock_source 0  pulse(0 {vdd} %.4fp 60p 60p %.4fp %.4fp)" \
      [expr {$tclock * 1e12}] [expr {($period / 2 - 60e-12) * 1e12}] [expr {$period * 1e12}]]
  return $lines
}

# ----------------------------------------------------------------------------
# Resolve: +25, -25, +25, -25 mV, nominal
# ----------------------------------------------------------------------------
# Each input change lands 0.6 of a period after a clock edge, in reset.
proc resolve_deck {includes} {
  global period tclock step_mv
  set lines [deck_head "sampler resolve with +-$step_mv mV" $includes]
  set points [list 0 [format "{vdd/2+%.4f}" [expr {$step_mv * 1e-3}]]]
  set level [expr {$step_mv * 1e-3}]
  for {set k 0} {$k < 3} {incr k} {
    set change [expr {($tclock + ($k + 0.6) * $period) * 1e12}]
    lappend points [format %.4fp $change] [format "{vdd/2+%.4f}" $level]
    set level [expr {-$level}]
    lappend points [format %.4fp [expr {$change + 30}]] [format "{vdd/2+%.4f}" $level]
  }
  lappend lines "Vin in_source 0 pwl([join $points])" {*}[sampler_lines "" in_source]
  foreach k {1 2} edge {fall rise} {
    set from [expr {($tclock + $k * $period - 200e-12) * 1e12}]
    lappend lines [format ".meas tran clock%d when v(clk)='vdd/2' rise=1 from=%.4fp" $k $from]
    lappend lines [format ".meas tran output%d when v(q)='vdd/2' %s=1 from=%.4fp" $k $edge $from]
  }
  lappend lines [format ".tran 2p %.4fp 0 20p" [expr {($tclock + 3.5 * $period) * 1e12}]] ".end"
  return [join $lines \n]
}

# ----------------------------------------------------------------------------
# Offset: one ramp under every instance
# ----------------------------------------------------------------------------
# The ramp holds at its low end for two decisions, while VREF settles from its
# kickback, then rises one step a decision. Each step lands 0.6 of a period
# after a clock edge. The input against VREF is read at each source clock
# edge, about 50 ps before the sampler's clock crosses mid-rail.
proc offset_deck {includes} {
  global period tclock samples low_mv high_mv ramp_steps lead
  set lines [deck_head "sampler offset, $samples mismatch instances" $includes]
  set rise [expr {($high_mv - $low_mv) / double($ramp_steps) * 1e-3}]
  set points [list 0 [format "{vdd/2+%.4f}" [expr {$low_mv * 1e-3}]]]
  for {set k 0} {$k < $ramp_steps} {incr k} {
    set change [expr {($tclock + ($lead + $k - 0.4) * $period) * 1e12}]
    lappend points [format %.4fp $change] [format "{vdd/2+%.5f}" [expr {$low_mv * 1e-3 + $k * $rise}]]
    lappend points [format %.4fp [expr {$change + 30}]] [format "{vdd/2+%.5f}" [expr {$low_mv * 1e-3 + ($k + 1) * $rise}]]
  }
  lappend lines "Vramp ramp 0 pwl([join $points])"
  set decisions [expr {$lead + $ramp_steps}]
  for {set index 1} {$index <= $samples} {incr index} {
    lappend lines {*}[sampler_lines _$index ramp no]
    for {set k $lead} {$k < $decisions} {incr k} {
      set at [expr {($tclock + $k * $period) * 1e12}]
      lappend lines [format ".meas tran q%d_%d find v(q_%d) at=%.4fp" $index $k $index [expr {[read_time $k] * 1e12}]]
      lappend lines [format ".meas tran in%d_%d find v(in_%d) at=%.4fp" $index $k $index $at]
      lappend lines [format ".meas tran ref%d_%d find v(ref_%d) at=%.4fp" $index $k $index $at]
    }
  }
  lappend lines [format ".tran 5p %.4fp 0 20p" [expr {[read_time [expr {$decisions - 1}]] * 1e12 + 10}]] ".end"
  return [join $lines \n]
}

# Input at each instance's flip: the mean of the last input decided 0 and the
# first decided 1, with every decision before the flip 0 and every one after 1
proc offsets {output vdd} {
  global samples lead ramp_steps
  set values {}
  for {set index 1} {$index <= $samples} {incr index} {
    set bits {}
    for {set k $lead} {$k < $lead + $ramp_steps} {incr k} {
      lappend bits [expr {[measure $output q${index}_$k] > $vdd / 2.0}]
    }
    set flip [lsearch $bits 1]
    if {$flip < 0} {
      error "instance $index never decided 1 on the ramp: its offset lies above it"
    }
    if {$flip == 0} {
      error "instance $index decided 1 at the ramp's low end: its offset lies below it"
    }
    if {[lsearch -start $flip $bits 0] >= 0} {
      error "instance $index decided 0 again after its flip: decisions [join $bits {}]"
    }
    set k [expr {$lead + $flip}]
    set before [expr {[measure $output in${index}_[expr {$k - 1}]] - [measure $output ref${index}_[expr {$k - 1}]]}]
    set after  [expr {[measure $output in${index}_$k] - [measure $output ref${index}_$k]}]
    lappend values [expr {($before + $after) / 2 * 1e3}]
  }
  return $values
}

# ----------------------------------------------------------------------------
# tclsh bench/sampler_samples.tcl CORNER_DIR
# ----------------------------------------------------------------------------
# The runs start only when this file is the script run, so that tests can
# source its procedures.
if {[file normalize $argv0] eq [file normalize [info script]]} {
  if {[llength $argv] != 1} {
    puts stderr "usage: tclsh bench/sampler_samples.tcl CORNER_DIR"
    exit 2
  }
  signoff_environment sampler_samples
  set corner_dir [file normalize [lindex $argv 0]]
  if {[catch {
    set vdd $env(SIGNOFF_VDD)
    set rundir [file join $env(SIGNOFF_DIR) sampler_samples]
    file delete -force $rundir
    file mkdir $rundir $corner_dir
    write_spiceinit $rundir
    # the sampler and the kit cells that the clock tree places, and the
    # retimer flip-flop
    set cells [file join $rundir tree_cells.spice]
    tree_netlist $cells $env(SIGNOFF_NETLIST)
    set dfrbp [file join $rundir dfrbp.spice]
    set library [read_text [pdk_root]/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice]
    set start [string first ".subckt sg13g2_dfrbp_1 " $library]
    set stop  [string first "\n.ends" $library $start]
    if {$start < 0 || $stop < 0} { error "the kit has no sg13g2_dfrbp_1" }
    set fh [open $dfrbp w]
    puts $fh [string range $library $start [expr {$stop + 5}]]
    close $fh

    # mismatch header from the corner's own
    set header [file join $rundir header_mismatch.spice]
    mismatch_header $header $env(SIGNOFF_HEADER) $seed

    set includes [list $cells $dfrbp]
    set outputs [run_spice_parallel $rundir {resolve offset} [list \
      [resolve_deck [concat [list $env(SIGNOFF_HEADER)] $includes]] \
      [offset_deck  [concat [list $header] $includes]]]]
    lassign $outputs resolve offset

    set fall [expr {([measure $resolve output1] - [measure $resolve clock1]) * 1e12}]
    set rise [expr {([measure $resolve output2] - [measure $resolve clock2]) * 1e12}]
    set values [offsets $offset $vdd]
    set fh [open [file join $corner_dir sampler_resolve.txt] w]
    puts $fh "# nominal sampler at $env(SIGNOFF_CORNER), $env(SIGNOFF_TEMP) C, $vdd V"
    puts $fh "resolve_mv      = $step_mv"
    puts $fh [format "resolve_rise_ps = %.2f" $rise]
    puts $fh [format "resolve_fall_ps = %.2f" $fall]
    close $fh
    set fh [open [file join $corner_dir sampler_offsets.txt] w]
    puts $fh "# offsets of $samples mismatch instances (seed $seed) at $env(SIGNOFF_CORNER),\
      $env(SIGNOFF_TEMP) C, on a ramp of [format %.1f [expr {($high_mv - $low_mv) / double($ramp_steps)}]] mV a decision"
    puts $fh "sample offset_mv"
    set index 0
    foreach value $values {
      puts $fh [format "%d %.4f" [incr index] $value]
    }
    close $fh
    puts [format "sampler_samples: resolve with %d mV %.1f ps rising, %.1f ps falling;\
      ngspice analysis time %.1f s" $step_mv $rise $fall \
      [expr {[spice_cpu_seconds $resolve] + [spice_cpu_seconds $offset]}]]
  } message]} {
    puts stderr "sampler_samples: $message"
    exit 1
  }
}
