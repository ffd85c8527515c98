#!/usr/bin/env tclsh
# ============================================================================
# pulses.tcl : pulse, crosstalk and supply-bounce block runs
# ============================================================================

set here [file dirname [file normalize [info script]]]
source [file join $here spice.tcl]
source [file join $here prbs.tcl]

# ----------------------------------------------------------------------------
# Timing of the runs
# ----------------------------------------------------------------------------
# Waveforms are kept on a grid of 128 points a UI, so a shift by whole bits is
# a shift by whole samples. Bit boundaries sit on the grid too.
set ui             390.625e-12
set samples_per_ui 128
set step           [expr {$ui / $samples_per_ui}]
set edge           30e-12
set data_start     [expr {3 * $ui}]
set before_ui      1
set after_ui       7
set seed_victim    1
set seed_left      37
set seed_right     91

# The aggressor copies reach 26 UI back and the supply grids ring for a few
# UI more, so the bounce runs settle for 32 bits before the 127 the model uses.
set bounce_settle  32
set bounce_used    127
set bounce_bits    [expr {$bounce_settle + $bounce_used + 3}]

# event bits of the single-event run, one response window apart
set window_ui   [expr {$before_ui + $after_ui}]
set bit_pulse   $before_ui
set bit_rise    [expr {$bit_pulse + $window_ui}]
set bit_fall    [expr {$bit_rise + $window_ui}]
set bit_left    [expr {$bit_fall + $window_ui}]
set bit_right   [expr {$bit_left + $window_ui}]
set single_bits [expr {$bit_right + $window_ui}]

# ----------------------------------------------------------------------------
# Deck parts
# ----------------------------------------------------------------------------
# PWL source of a bit list with the edges and source resistance that
# prbs.tcl gives its PRBS sources
proc pattern_source {name node bits} {
  global ui edge data_start vdd
  set points [list 0 [expr {[lindex $bits 0] ? $vdd : 0}]]
  set previous [lindex $bits 0]
  for {set i 1} {$i < [llength $bits]} {incr i} {
    set bit [lindex $bits $i]
    if {$bit == $previous} continue
    set boundary [expr {$data_start + $i * $ui}]
    lappend points [format %.4fp [expr {($boundary - $edge / 2.0) * 1e12}]] [expr {$previous ? $vdd : 0}]
    lappend points [format %.4fp [expr {($boundary + $edge / 2.0) * 1e12}]] [expr {$bit ? $vdd : 0}]
    set previous $bit
  }
  return "V$name ${node}_source 0 pwl([join $points])\nR$name ${node}_source $node 25"
}

# The decks go without KLU: in the bounce run with the victim held high it
# took 14 Newton iterations a time point and eight times the CPU seconds of
# the default solver, whose waveforms it matched within 0.1 mV.
proc deck_start {title} {
  global header netlist here
  set lines [list "* $title" \
    ".include $header" \
    ".include $netlist" \
    ".param ui=390.625p tstrobe=0 iref_ua=50" \
    ".option method=trap"]
  foreach file {channel.sp pad_esd.sp environment.sp} {
    lappend lines ".include [file join $here $file]"
  }
  # The bias reference has no bias_gen to feed in these decks, and a node
  # held only by a current source leaves KLU a singular matrix.
  lappend lines "Riref     iref   vss_rx  10k"
  # Ten samplers in one state are one instance of ten times the devices: the
  # same load on rxpad for a tenth of the device evaluations.
  lappend lines "Xsamplers rxpad  vref  vss_rx  sampler_q sampler_qb  vdd_rx vss_rx  strongarm m=10"
  lappend lines "Cw_rxpad  rxpad  vss_rx  20f"
  return [join $lines \n]
}

proc deck_end {name bits} {
  global step data_start ui
  set stop [expr {$data_start + $bits * $ui}]
  return [join [list \
    [format ".tran %.10gp %.6gp 0 10p" [expr {$step * 1e12}] [expr {$stop * 1e12}]] \
    ".control" \
    "set wr_singlescale" \
    "set wr_vecnames" \
    "option numdgt=8" \
    "run" \
    "rusage all" \
    "linearize v(rxpad) v(vref)" \
    "wrdata $name.txt v(rxpad) v(vref)" \
    ".endc" \
    ".end"] \n]
}

# Replica of the victim's driver, line and loads on its own ideal supply. It
# sends the victim's PRBS while the victim stays quiet, so the environment's
# 13 aggressor copies follow the victim's pattern as in the lane.
proc replica_lines {bits} {
  global ui edge vdd data_start seed_victim seed_left seed_right
  set lines {}
  lappend lines [prbs7_source replica_data  replica_in        $seed_victim $bits $ui $edge $vdd $data_start]
  lappend lines [prbs7_source replica_left  replica_left_in   $seed_left   $bits $ui $edge $vdd $data_start]
  lappend lines [prbs7_source replica_right replica_right_in  $seed_right  $bits $ui $edge $vdd $data_start]
  lappend lines {
Vreplica_supply  replica_vdd        0                   {vdd}
Vreplica_vddq    replica_vdd        replica_vddq        0       $ current into the replica's vddq pin
Vreplica_vssq    replica_vssq       0                   0       $ current out of the replica's vssq pin
Vreplica_vref    replica_vref       0                   {vdd/2}
Xreplica         replica_in         replica_tx          replica_vddq  replica_vssq  tx_driver
Xreplica_left    replica_left_in    replica_tx_left     replica_vdd   0             tx_driver
Xreplica_right   replica_right_in   replica_tx_right    replica_vdd   0             tx_driver
Xreplica_pad_tx        replica_tx        0  pad_esd
Xreplica_pad_tx_left   replica_tx_left   0  pad_esd
Xreplica_pad_tx_right  replica_tx_right  0  pad_esd
Xreplica_line  replica_tx_left replica_tx replica_tx_right replica_rx_left replica_rx replica_rx_right 0 channel
Xreplica_pad_rx        replica_rx        0  pad_esd
Xreplica_pad_rx_left   replica_rx_left   0  pad_esd
Xreplica_pad_rx_right  replica_rx_right  0  pad_esd
Xreplica_samplers  replica_rx  replica_vref  0  replica_q replica_qb  replica_vdd 0  strongarm m=10
Cw_replica_rx      replica_rx  0  20f

* The replica's currents join the victim's own at the environment's
* sensing low-pass, 1 mA into its 1 kohm per A, so the copies carry both.
Freplica_vddq  0  smooth_vddq  Vreplica_vddq  1m
Freplica_vssq  0  smooth_vssq  Vreplica_vssq  1m}
  return [join $lines \n]
}

# ----------------------------------------------------------------------------
# Waveforms
# ----------------------------------------------------------------------------
# v(rxpad) - v(vref) on the run's grid; a row off the grid fails the bench
proc read_difference {path} {
  global step
  set fh [open $path]
  set lines [split [string trim [read $fh]] \n]
  close $fh
  if {[llength [lindex $lines 0]] != 3 || [string tolower [lindex [lindex $lines 0] 0]] ne "time"} {
    error "$path: header '[lindex $lines 0]' is not time v(rxpad) v(vref)"
  }
  set values {}
  set row 0
  foreach line [lrange $lines 1 end] {
    if {[llength $line] != 3} { error "$path: row $row has [llength $line] fields" }
    lassign $line time pad reference
    if {abs($time - $row * $step) > 1e-15} {
      error "$path: row $row at [expr {$time * 1e12}] ps is off the [expr {$step * 1e12}] ps grid"
    }
    lappend values [expr {$pad - $reference}]
    incr row
  }
  return $values
}

proc sample_of {time} {
  global step
  return [expr {int(round($time / $step))}]
}

# mean over the 3/4 UI that ends 1/4 UI before a bit boundary
proc settled {values bit} {
  global data_start ui
  set boundary [expr {$data_start + $bit * $ui}]
  set first [sample_of [expr {$boundary - $ui}]]
  set last  [sample_of [expr {$boundary - $ui / 4.0}]]
  if {$first < 0 || $last > [llength $values]} { error "settled level before bit $bit lies outside the run" }
  set total 0.0
  for {set i $first} {$i < $last} {incr i} { set total [expr {$total + [lindex $values $i]}] }
  return [expr {$total / ($last - $first)}]
}

# response window about an event bit, as sign * (value - baseline)
proc window {values bit baseline sign} {
  global data_start ui before_ui window_ui samples_per_ui
  set first [sample_of [expr {$data_start + ($bit - $before_ui) * $ui}]]
  set count [expr {$window_ui * $samples_per_ui}]
  if {$first < 0 || $first + $count > [llength $values]} { error "response window of bit $bit lies outside the run" }
  set result {}
  foreach value [lrange $values $first [expr {$first + $count - 1}]] {
    lappend result [expr {$sign * ($value - $baseline)}]
  }
  return $result
}

proc write_columns {path names columns first_time} {
  global step
  set fh [open $path w]
  puts $fh [join $names " "]
  set count [llength [lindex $columns 0]]
  for {set i 0} {$i < $count} {incr i} {
    set row [list [format %.4f [expr {($first_time + $i * $step) * 1e12}]]]
    foreach column $columns { lappend row [format %.7f [lindex $column $i]] }
    puts $fh [join $row " "]
  }
  close $fh
}

# CPU seconds of this process and of every child it has waited for
proc cpu_seconds {} {
  set fh [open /proc/[pid]/stat]
  set fields [split [lindex [split [read $fh] ")"] end]]
  close $fh
  set ticks [exec getconf CLK_TCK]
  set total 0
  foreach index {12 13 14 15} { incr total [lindex $fields $index] }
  return [expr {double($total) / $ticks}]
}

# ----------------------------------------------------------------------------
# Block runs into a corner folder
# ----------------------------------------------------------------------------
proc main {arguments} {
  global env here header netlist vdd ui edge data_start before_ui window_ui samples_per_ui after_ui \
    seed_victim seed_left seed_right bounce_settle bounce_used bounce_bits \
    bit_pulse bit_rise bit_fall bit_left bit_right single_bits
  if {[llength $arguments] != 1} {
    puts stderr "usage: tclsh bench/pulses.tcl CORNER_DIR"
    exit 2
  }
  foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDD SIGNOFF_CORNER SIGNOFF_TEMP} {
    if {![info exists env($name)] || $env($name) eq ""} {
      puts stderr "pulses: $name is not set; run this script through signoff"
      exit 2
    }
  }
  set header    $env(SIGNOFF_HEADER)
  set netlist   $env(SIGNOFF_NETLIST)
  set vdd       $env(SIGNOFF_VDD)
  set corner    $env(SIGNOFF_CORNER)
  set temp      $env(SIGNOFF_TEMP)
  set cornerdir [file normalize [lindex $arguments 0]]
  file mkdir $cornerdir

  # Single events: an isolated victim bit, a victim step up and down, then one
  # isolated bit on each neighbour. The aggressor copies are held off, since
  # they copy the victim's own current and would echo it into its pulse.
  set victim [lrepeat $single_bits 0]
  lset victim $bit_pulse 1
  for {set i $bit_rise} {$i < $bit_fall} {incr i} { lset victim $i 1 }
  set left  [lrepeat $single_bits 0]
  lset left $bit_left 1
  set right [lrepeat $single_bits 0]
  lset right $bit_right 1
  set single [join [list \
    [deck_start "victim pulse, steps and neighbour pulses at the sampler input"] \
    [pattern_source data_victim data_victim_in $victim] \
    [pattern_source data_left   data_left_in   $left] \
    [pattern_source data_right  data_right_in  $right] \
    "Vquiet_vddq  smooth_vddq  0  0" \
    "Vquiet_vssq  smooth_vssq  0  0" \
    [deck_end pulses_single $single_bits]] \n]

  # Supply bounce and crosstalk on the quiet victim, once held at 1 and once
  # at 0: the neighbours send their PRBS and the aggressors copy the replica.
  set bounce {}
  foreach level {1 0} name {pulses_bounce_high pulses_bounce_low} {
    lappend bounce [join [list \
      [deck_start "supply bounce and crosstalk on the victim held at $level"] \
      [pattern_source data_victim data_victim_in [lrepeat $bounce_bits $level]] \
      [prbs7_source data_left  data_left_in  $seed_left  $bounce_bits $ui $edge $vdd $data_start] \
      [prbs7_source data_right data_right_in $seed_right $bounce_bits $ui $edge $vdd $data_start] \
      [replica_lines $bounce_bits] \
      [deck_end $name $bounce_bits]] \n]
  }

  # runs
  write_spiceinit $cornerdir
  set names {pulses_single pulses_bounce_high pulses_bounce_low}
  if {[catch {run_spice_parallel $cornerdir $names [concat [list $single] $bounce]} message]} {
    puts stderr "pulses: $message"
    exit 1
  }

  # responses
  if {[catch {
    set values [read_difference [file join $cornerdir pulses_single.txt]]
    set low    [settled $values $bit_pulse]
    set high   [settled $values $bit_fall]
    set pulse  [window $values $bit_pulse $low 1]
    set rise   [window $values $bit_rise [settled $values $bit_rise] 1]
    set fall   [window $values $bit_fall $high -1]
    set xleft  [window $values $bit_left  [settled $values $bit_left] 1]
    set xright [window $values $bit_right [settled $values $bit_right] 1]
    set first_time [expr {-$before_ui * $ui}]
    write_columns [file join $cornerdir victim.txt] {time_ps pulse_v rise_v fall_v} \
      [list $pulse $rise $fall] $first_time
    write_columns [file join $cornerdir crosstalk.txt] {time_ps left_v right_v} \
      [list $xleft $xright] $first_time

    set columns {}
    foreach name {pulses_bounce_high pulses_bounce_low} {
      set values [read_difference [file join $cornerdir $name.txt]]
      set baseline [settled $values 0]
      set column {}
      foreach value $values { lappend column [expr {$value - $baseline}] }
      lappend columns $column
    }
    write_columns [file join $cornerdir bounce.txt] {time_ps high_v low_v} $columns 0.0
  } message]} {
    puts stderr "pulses: $message"
    exit 1
  }

  # settings of the runs
  set cpu [cpu_seconds]
  set fh [open [file join $cornerdir pulses.txt] w]
  foreach {name value} [list \
      corner              $corner \
      vdd_v               $vdd \
      temp_c              $temp \
      ui_ps               [expr {$ui * 1e12}] \
      samples_per_ui      $samples_per_ui \
      data_start_ps       [expr {$data_start * 1e12}] \
      window_before_ui    $before_ui \
      window_after_ui     $after_ui \
      low_v               [format %.6f $low] \
      high_v              [format %.6f $high] \
      seed_victim         $seed_victim \
      seed_left           $seed_left \
      seed_right          $seed_right \
      bounce_settle_bits  $bounce_settle \
      bounce_bits         $bounce_used \
      cpu_s               [format %.1f $cpu]] {
    puts $fh [format "%-19s = %s" $name $value]
  }
  close $fh
  puts "pulses: victim, crosstalk and bounce responses at the $corner corner, $temp C, in $cornerdir,\
    from block runs of $netlist"
  puts [format "pulses_cpu_s = %.1f" $cpu]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
  main $argv
}
