#!/usr/bin/env tclsh
# ============================================================================
# clock_samples.tcl : mismatch samples of the clock stages
# ============================================================================

set here [file dirname [file normalize [info script]]]
source [file join $here clock_tree.tcl]

# ----------------------------------------------------------------------------
# Run settings
# ----------------------------------------------------------------------------
# The strobe buffers' outputs are recorded in a short nominal run of the whole
# loaded tree, D at code 16 and L and R 15 codes to either side, as the logic
# places them. Each sample is then one D chain of rotator core, mixers and
# converter driven by the recorded waveforms, so a sample costs a rotator's
# devices and not a tree's. The chain holds its code at 16, where both pairs
# carry current and every unit's mismatch moves the phase. The buffers are
# common to every clock and are left out of the samples, so their mismatch is
# not in the skews. Samples are split over two decks run side by side, each
# with its own seed, and every instance draws its own mismatch.
set samples        40
set chain_code     16
set record_codes   {d 16 l 1 r 31}
set deck_seeds     {11 12}
set record_periods 4
set sample_periods 3
set source_ohms    10
set wave_step      [expr {$period / 128}]
set harmonics      12
set drift_limit    1.0
set buffer_nodes   {p0 n0 p90 n90}

# ----------------------------------------------------------------------------
# Instances by port name
# ----------------------------------------------------------------------------
# The cells' ports are read from the netlist, so a port added to a cell
# stops the run here instead of shifting every net after it.
proc cell_ports {text} {
  set ports [dict create]
  dict for {name body} [subcircuits $text] {
    dict set ports $name [lrange [lindex [split $body \n] 0] 2 end]
  }
  return $ports
}

proc place {ports instance cell nets} {
  if {![dict exists $ports $cell]} {
    error "the netlist holds no $cell"
  }
  set line [list $instance]
  foreach port [dict get $ports $cell] {
    if {![dict exists $nets $port]} {
      error "$instance: no net for port $port of $cell"
    }
    lappend line [dict get $nets $port]
  }
  if {[dict size $nets] != [llength [dict get $ports $cell]]} {
    error "$instance: $cell has ports [dict get $ports $cell], given [dict keys $nets]"
  }
  lappend line $cell
  return [join $line]
}

# ----------------------------------------------------------------------------
# Nominal run of the loaded tree: the strobe buffers' outputs
# ----------------------------------------------------------------------------
proc record_deck {includes vdd wave} {
  global period record_periods record_codes buffer_nodes
  set lines [list "* strobe buffer outputs in the loaded tree"]
  foreach include $includes { lappend lines ".include $include" }
  set first [lmap prefix {d l r} {dict get $record_codes $prefix}]
  lappend lines ".option method=trap klu" {*}[tree_body $first]
  foreach {prefix code} $record_codes {
    lappend lines [rotator_sources $prefix $code $vdd]
  }
  set stop [expr {$record_periods * $period}]
  set vectors [lmap node $buffer_nodes {string cat "v(xclk.$node)"}]
  lappend lines ".control" \
    [format "tran 2p %.4fp 0 20p" [expr {$stop * 1e12}]] \
    "set wr_singlescale" "set wr_vecnames" \
    "wrdata $wave [join $vectors]" "rusage all" ".endc" ".end"
  return [join $lines \n]
}

# Last recorded period of every node on a 2 ps grid, checked against the
# period before it, so that a tree still settling stops the run
proc buffer_waves {wave} {
  global period record_periods buffer_nodes vdd wave_step
  set rows [split [string trim [read_text $wave]] \n]
  set header [lindex $rows 0]
  set count [llength $buffer_nodes]
  if {[llength $header] != $count + 1} {
    error "$wave: header '$header' is not the time and $count vectors"
  }
  set times {}
  set values [lrepeat $count {}]
  foreach row [lrange $rows 1 end] {
    if {[llength $row] != $count + 1} { error "$wave: short row '$row'" }
    lappend times [lindex $row 0]
    for {set k 0} {$k < $count} {incr k} {
      lset values $k end+1 [lindex $row [expr {$k + 1}]]
    }
  }
  set last [expr {($record_periods - 1) * $period}]
  set grid [expr {int(round($period / $wave_step))}]
  set waves {}
  set worst 0.0
  foreach column $values {
    set points {}
    for {set k 0} {$k <= $grid} {incr k} {
      set time [expr {$last + $k * $wave_step}]
      set now  [interpolate $times $column $time]
      set then [interpolate $times $column [expr {$time - $period}]]
      set worst [expr {max($worst, abs($now - $then))}]
      lappend points $now
    }
    lappend waves $points
  }
  if {$worst > 0.01 * $vdd} {
    error [format "the strobe buffers' outputs change by %.1f mV from one period to the next" [expr {$worst * 1e3}]]
  }
  puts [format "clock_samples: buffer outputs repeat within %.2f mV from period to period" [expr {$worst * 1e3}]]
  return $waves
}

proc interpolate {times values time} {
  set low 0
  set high [expr {[llength $times] - 1}]
  if {$time < [lindex $times 0] || $time > [lindex $times end]} {
    error "interpolate: $time lies outside the recorded run"
  }
  while {$high - $low > 1} {
    set middle [expr {($low + $high) / 2}]
    if {[lindex $times $middle] <= $time} { set low $middle } else { set high $middle }
  }
  set t0 [lindex $times $low]
  set t1 [lindex $times $high]
  set v0 [lindex $values $low]
  set v1 [lindex $values $high]
  if {$t1 == $t0} { return $v0 }
  return [expr {$v0 + ($v1 - $v0) * ($time - $t0) / ($t1 - $t0)}]
}

# A recorded period as its mean and first harmonics. A PWL source of the same
# period puts a breakpoint at every point, which cut the time step to 3 ps
# and cost three times the points. The swing grows from the mean over the
# first 200 ps: with the mismatch models, an operating point taken at an
# unbalanced phase did not converge.
proc buffer_source {name node points} {
  global period harmonics
  set ramp 200e-12
  set count [expr {[llength $points] - 1}]
  set pi [expr {acos(-1)}]
  set terms {}
  for {set k 0} {$k <= $harmonics} {incr k} {
    set real 0.0
    set imaginary 0.0
    for {set j 0} {$j < $count} {incr j} {
      set angle [expr {2 * $pi * $k * $j / $count}]
      set real      [expr {$real + [lindex $points $j] * cos($angle)}]
      set imaginary [expr {$imaginary + [lindex $points $j] * sin($angle)}]
    }
    set scale [expr {$k == 0 ? 1.0 / $count : 2.0 / $count}]
    lappend terms [expr {$scale * hypot($real, $imaginary)}] [expr {atan2($real, $imaginary) * 180 / $pi}]
  }

  # the sum must give back the recorded period
  set worst 0.0
  for {set j 0} {$j < $count} {incr j} {
    set value [lindex $terms 0]
    for {set k 1} {$k <= $harmonics} {incr k} {
      lassign [lrange $terms [expr {2 * $k}] [expr {2 * $k + 1}]] amplitude phase
      set value [expr {$value + $amplitude * sin(2 * $pi * $k * $j / $count + $phase * $pi / 180)}]
    }
    set worst [expr {max($worst, abs($value - [lindex $points $j]))}]
  }
  if {$worst > 2e-3} {
    error [format "%d harmonics miss the recorded %s by %.2f mV" $harmonics $node [expr {$worst * 1e3}]]
  }

  set sum {}
  for {set k 1} {$k <= $harmonics} {incr k} {
    lappend sum [format "%.6f*sin(%.6e*time+%.6f)" [lindex $terms [expr {2 * $k}]] \
      [expr {2 * $pi * $k / $period}] [expr {[lindex $terms [expr {2 * $k + 1}]] * $pi / 180}]]
  }
  set lines [list [format "B%s %s 0 v=%.6f+min(time/%.4e,1)*(%s)" $name $node [lindex $terms 0] $ramp \
    [join $sum "+"]]]
  return [list [join $lines \n] $worst]
}

# ----------------------------------------------------------------------------
# Deck of D chains
# ----------------------------------------------------------------------------
# A D chain is DTL core 1 with its mixers' four input pairs (the D0/D2 mixer,
# and an edge mixer for the two edge-mixer pairs) and the D0/D2 converter with
# its samplers, taps and their loads, as the tree places them.
proc chain_lines {ports index} {
  global source_ohms
  set c "_$index"
  set lines {}
  foreach node {p0 n0 p90 n90} {
    lappend lines [format "R%s%s %s %s%s %d" $node $c $node $node $c $source_ohms]
  }
  set nets [dict create ap p0$c an n0$c bp p90$c bn n90$c outp cp$c outn cn$c vbn vbn vdd vsup vss 0]
  for {set bit 0} {$bit < 31} {incr bit} { dict set nets t$bit dt$bit }
  foreach name {par sa sb} { dict set nets $name d$name }
  lappend lines [place $ports Xrot$c phase_rotator $nets]
  lappend lines "Cwcp$c cp$c 0 10f" "Cwcn$c cn$c 0 10f"

  set mixer [dict create ap cp$c an cn$c bp cp$c bn cn$c outp mp$c outn mn$c vbn vbn vdd vsup vss 0]
  lappend lines [place $ports Xmix$c clock_mixer $mixer]
  set load [dict create ap cp$c an cn$c bp cp$c bn cn$c outp mxp$c outn mxn$c vbn vbn vdd vsup vss 0]
  lappend lines [place $ports Xmixload$c edge_mixer $load]
  foreach node {mp mn mxp mxn} { lappend lines "Cw$node$c $node$c 0 8f" }

  set converter [dict create inp mp$c inn mn$c outp kp$c outn kn$c vdd vsup vss 0]
  if {"vbn" in [dict get $ports cml_to_cmos]} { dict set converter vbn vbn }
  lappend lines [place $ports Xcv$c cml_to_cmos $converter]

  # D0 and D2 sampler clocks with their taps
  lappend lines "Cwkp$c kp$c 0 10f" "Cwkn$c kn$c 0 10f"
  foreach side {p n} tap {15f 55f} {
    lappend lines "Xs$side$c data vref k$side$c q$side$c qb$side$c vsup 0 strongarm" \
      "Cq$side$c q$side$c 0 2f" "Cqb$side$c qb$side$c 0 2f" \
      "Xt$side$c t$side$c k$side$c vsup 0 sg13g2_buf_2" "Ct$side$c t$side$c 0 $tap"
  }
  return $lines
}

# Under mismatch the operating point of 20 chains did not converge: the
# converters' stages of high gain defeat gmin and source stepping. Every
# chain's nodes are instead held at the nominal operating point of one chain
# while the operating point is found, and each chain settles to its own point
# over its first periods.
proc chain_deck {includes ports first last waves vdd {start {}}} {
  global period sample_periods buffer_nodes chain_code
  set lines [list "* mismatch samples $first to $last of the D clock chain at code $chain_code"]
  foreach include $includes { lappend lines ".include $include" }
  lappend lines ".option method=trap klu acct" \
    "Vsup  vsup 0 {vdd}" "Vref  vref 0 {vdd/2}" "Vdata data 0 {vdd/2+0.2}" \
    "Iref  vsup iref {50u}" ".nodeset v(iref)=0.5" \
    "Xbias iref vbn vsup 0 bias_gen"
  foreach node $buffer_nodes points $waves {
    lappend lines [lindex [buffer_source $node $node $points] 0]
  }
  lappend lines [rotator_sources d $chain_code $vdd]
  for {set index $first} {$index <= $last} {incr index} {
    lappend lines {*}[chain_lines $ports $index]
  }

  # nominal operating point of chain 0 on every chain, or found here
  if {$start eq ""} {
    lappend lines ".control" "op" "print all > operating_point.txt" ".endc" ".end"
    return [join $lines \n]
  }
  set ic {}
  set cell_of [dict create]
  foreach line $lines {
    if {[regexp {^X([A-Za-z0-9]+)_\d+\s} $line -> instance]} {
      set words [lmap word [split $line] {expr {[string first = $word] < 0 && $word ne "" ? $word : [continue]}}]
      dict set cell_of x[string tolower $instance] [lindex $words end]
    }
  }
  dict for {node volts} $start {
    if {[regexp {^([a-z0-9]+)_0$} $node -> net]} {
      for {set index $first} {$index <= $last} {incr index} { lappend ic "v(${net}_$index)=$volts" }
    } elseif {[regexp {^(x[a-z0-9]+)_0\.(.+)$} $node -> instance inner]} {
      if {[string first . $inner] >= 0} continue
      if {[dict exists $cell_of $instance] && \
          [lsearch -exact [resistor_nodes [dict get $cell_of $instance]] $inner] >= 0} continue
      for {set index $first} {$index <= $last} {incr index} { lappend ic "v(${instance}_$index.$inner)=$volts" }
    } else {
      lappend ic "v($node)=$volts"
    }
  }
  foreach entry $ic { lappend lines ".ic $entry" }

  # rising edges of both outputs in the last two periods
  for {set index $first} {$index <= $last} {incr index} {
    foreach side {p n} {
      foreach back {1 0} {
        lappend lines [format ".meas tran edge_%s%d_%d when v(k%s_%d)='vdd/2' rise=1 from=%.4fp" \
          $side $back $index $side $index [expr {($sample_periods - 1 - $back) * $period * 1e12}]]
      }
    }
  }
  lappend lines [format ".tran 2p %.4fp 0 20p" [expr {$sample_periods * $period * 1e12}]] ".end"
  return [join $lines \n]
}

# Nodes of a cell that touch only the kit's resistors. KLU builds no matrix
# entry that an .ic can hold there (the series rppd and rhigh of the
# converter's loads), and the run stops on it, so they start free.
proc resistor_nodes {cell} {
  global resistor_nodes_of
  if {[info exists resistor_nodes_of($cell)]} { return $resistor_nodes_of($cell) }
  global cells_text
  set blocks [subcircuits $cells_text]
  set found {}
  if {[dict exists $blocks $cell]} {
    set other {}
    set resistive {}
    foreach line [lrange [split [dict get $blocks $cell] \n] 1 end-1] {
      set words [lmap word [split $line] {expr {[string first = $word] < 0 && $word ne "" ? $word : [continue]}}]
      set model [lindex $words end]
      set nodes [lrange $words 1 end-1]
      if {$model in {rppd rhigh rsil}} {
        lappend resistive {*}$nodes
      } else {
        lappend other {*}$nodes
      }
    }
    foreach node [lsort -unique $resistive] {
      if {[lsearch -exact $other $node] < 0} { lappend found [string tolower $node] }
    }
  }
  set resistor_nodes_of($cell) $found
  return $found
}

# Node voltages of an operating point printed by `print all`, without the
# models' inner nodes and branch currents
proc operating_point {path} {
  set voltages [dict create]
  foreach line [split [string trim [read_text $path]] \n] {
    if {![regexp {^\s*(\S+)\s*=\s*(\S+)\s*$} $line -> node volts]} {
      error "$path: '$line' is not node = value"
    }
    if {[string first # $node] >= 0 || [string match n.* $node]} continue
    if {![string is double -strict $volts]} {
      error "$path: $node = $volts is not a number"
    }
    dict set voltages $node $volts
  }
  if {![dict exists $voltages kp_0]} {
    error "$path holds no voltage of chain 0"
  }
  return $voltages
}

# Edges of the last period, checked against the period before. The chains
# share one transient as their converters recover their bias, so each edge
# is taken against the mean of its deck, and that deviation must hold from
# one period to the next. Chains whose edges agree to 0.01 ps have not drawn
# their own mismatch.
proc chain_edges {output first last} {
  global drift_limit
  set count [expr {$last - $first + 1}]
  foreach back {1 0} {
    foreach side {p n} {
      set values {}
      for {set index $first} {$index <= $last} {incr index} {
        lappend values [expr {[measure $output edge_$side${back}_$index] * 1e12}]
      }
      dict set edges $back $side $values
    }
  }
  set worst 0.0
  foreach side {p n} {
    set deviations {}
    foreach back {1 0} {
      set values [dict get $edges $back $side]
      set mean [expr {[tcl::mathop::+ {*}$values] / double($count)}]
      dict set deviations $back [lmap value $values {expr {$value - $mean}}]
    }
    foreach before [dict get $deviations 1] after [dict get $deviations 0] {
      set worst [expr {max($worst, abs($after - $before))}]
    }
    # Chains without mismatch of their own would share one edge. Two chains
    # can meet within 0.01 ps by chance (about one deck in seven at a 7 ps
    # sigma), so only a deck with half its edges or fewer distinct fails.
    set rounded [lsort -unique [lmap value [dict get $edges 0 $side] {format %.2f $value}]]
    if {[llength $rounded] * 2 <= $count} {
      error "chains $first to $last: only [llength $rounded] distinct edges to 0.01 ps, so their mismatch is not their own"
    }
  }
  if {$worst > $drift_limit} {
    error [format "chains %d to %d: an edge against the mean moved %.2f ps from the period before, above %.1f ps" \
      $first $last $worst $drift_limit]
  }
  set rows {}
  for {set k 0} {$k < $count} {incr k} {
    lappend rows [list [expr {$first + $k}] [lindex [dict get $edges 0 p] $k] [lindex [dict get $edges 0 n] $k]]
  }
  return [list $rows $worst]
}

# ----------------------------------------------------------------------------
# tclsh bench/clock_samples.tcl CORNER_DIR
# ----------------------------------------------------------------------------
# The runs start only when this file is the script run, so that tests can
# source its procedures.
if {[file normalize $argv0] eq [file normalize [info script]]} {
  if {[llength $argv] != 1} {
    puts stderr "usage: tclsh bench/clock_samples.tcl CORNER_DIR"
    exit 2
  }
  signoff_environment clock_samples
  set corner_dir [file normalize [lindex $argv 0]]
  if {[catch {
    set vdd $env(SIGNOFF_VDD)
    set rundir [file join $env(SIGNOFF_DIR) clock_samples]
    file delete -force $rundir
    file mkdir $rundir $corner_dir
    write_spiceinit $rundir
    set cells [file join $rundir tree_cells.spice]
    tree_netlist $cells $env(SIGNOFF_NETLIST)
    set cells_text [read_text $cells]
    set ports [cell_ports $cells_text]
    file copy -force [file join $here strobe.sp] [file join $rundir strobe.sp]

    # strobe buffer outputs, nominal, at the corner
    set wave [file join $rundir buffer_outputs.txt]
    set output [run_spice $rundir record [record_deck \
      [list $env(SIGNOFF_HEADER) $cells strobe.sp] $vdd $wave]]
    set seconds [spice_cpu_seconds $output]
    set waves [buffer_waves $wave]

    # nominal operating point of one chain
    set output [run_spice $rundir operating_point [chain_deck [list $env(SIGNOFF_HEADER) $cells] \
      $ports 0 0 $waves $vdd]]
    set start [operating_point [file join $rundir operating_point.txt]]
    set seconds [expr {$seconds + [spice_cpu_seconds $output]}]

    # samples, two decks side by side
    set names {}
    set texts {}
    set ranges {}
    set share [expr {$samples / [llength $deck_seeds]}]
    foreach seed $deck_seeds {
      set first [expr {[llength $names] * $share + 1}]
      set last  [expr {$first + $share - 1}]
      set header [file join $rundir header_$seed.spice]
      mismatch_header $header $env(SIGNOFF_HEADER) $seed
      lappend names chains_$seed
      lappend texts [chain_deck [list $header $cells] $ports $first $last $waves $vdd $start]
      lappend ranges $first $last
    }
    set raw [file join $corner_dir clock_samples.txt]
    set fh [open $raw w]
    puts $fh "# D chain output rising edges, ps, mismatch samples at code $chain_code,\
      corner $env(SIGNOFF_CORNER), $env(SIGNOFF_TEMP) C, $vdd V"
    puts $fh "sample rise_p_ps rise_n_ps"
    set drift 0.0
    foreach output [run_spice_parallel $rundir $names $texts] {first last} $ranges {
      lassign [chain_edges $output $first $last] rows worst
      set drift [expr {max($drift, $worst)}]
      foreach row $rows {
        puts $fh [format "%d %.4f %.4f" {*}$row]
      }
      set seconds [expr {$seconds + [spice_cpu_seconds $output]}]
    }
    close $fh
    puts [format "clock_samples: %d D chains at code %d, edges against their deck's mean move %.2f ps from the period before" \
      $samples $chain_code $drift]
    puts [format "clock_samples: ngspice analysis time %.1f s" $seconds]
  } message]} {
    puts stderr "clock_samples: $message"
    exit 1
  }
}
