#!/usr/bin/env tclsh
# ============================================================================
# lane.tcl : block runs, code choice and the transistor lane
# ============================================================================

set root [file normalize [pwd]]
foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_CORNER SIGNOFF_VDD SIGNOFF_TEMP} {
  if {![info exists env($name)] || $env($name) eq ""} {
    puts stderr "lane: $name is not set; run this script through signoff"
    exit 2
  }
}
set header  $env(SIGNOFF_HEADER)
set cells   $env(SIGNOFF_NETLIST)
set rundir  $env(SIGNOFF_DIR)
set corner  $env(SIGNOFF_CORNER)
set vdd     $env(SIGNOFF_VDD)
set pdk     [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}]
set python  [expr {[info exists env(PYTHON)] ? $env(PYTHON) : "python3"}]

source [file join $root bench prbs.tcl]
source [file join $root bench codes.tcl]

# ----------------------------------------------------------------------------
# Lane timing
# ----------------------------------------------------------------------------
set ui          390.625e-12
set step        [expr {$ui / 32.0}]
set edge        30e-12
set data_start  1e-9
set settle_bits 60
set sent_bits   [expr {$settle_bits + 254 + 16}]
set seed_victim 1
set seed_left   37
set seed_right  91

# The edge retimer holds one 640 MHz cycle per word clock; this is that cycle's
# place against the data word latched at the same time.
set edge_cycle_offset 0

# ----------------------------------------------------------------------------
# ngspice runs
# ----------------------------------------------------------------------------
proc write_spiceinit {dir} {
  global pdk
  set fh [open $pdk/ihp-sg13g2/libs.tech/ngspice/.spiceinit]
  set text [read $fh]
  close $fh
  set text [string map [list {$PDK_ROOT/$PDK} $pdk/ihp-sg13g2 {$PDK_ROOT} $pdk] $text]
  set fh [open [file join $dir .spiceinit] w]
  puts $fh $text
  puts $fh "set num_threads=1"
  close $fh
}

# A run that errs or leaves a measure unset fails the bench, since a missing
# figure must never read as a pass.
proc run_spice {name text} {
  global rundir
  set deck [file join $rundir $name.sp]
  set log  [file join $rundir $name.log]
  set fh [open $deck w]
  puts $fh $text
  close $fh
  set here [pwd]
  cd $rundir
  set status [catch {exec ngspice -b -o $log $deck >@stdout 2>@stderr} message]
  cd $here
  if {![file exists $log]} {
    puts stderr "lane: $name: ngspice left no log: $message"
    exit 1
  }
  set fh [open $log]
  set output [read $fh]
  close $fh
  foreach bad {{Error} {error:} {fatal} {Transient solution failed} {aborted} {singular}} {
    if {[string first $bad $output] >= 0} {
      puts stderr "lane: $name: ngspice reports '$bad' (see $log)"
      exit 1
    }
  }
  if {$status} {
    puts stderr "lane: $name: ngspice failed: $message (see $log)"
    exit 1
  }
  return $output
}

# Runs several decks side by side, one ngspice process each, and returns
# their logs in order; any failure fails the bench as run_spice does.
proc run_spice_parallel {names texts} {
  global rundir
  set here [pwd]
  cd $rundir
  foreach name $names text $texts {
    set fh [open $name.sp w]
    puts $fh $text
    close $fh
    file delete -force $name.status
    exec sh -c "ngspice -b -o $name.log $name.sp >/dev/null 2>&1; echo \$? > $name.status" &
  }
  foreach name $names {
    while {![file exists $name.status] || [file size $name.status] == 0} { after 500 }
  }
  cd $here
  set outputs {}
  foreach name $names {
    set fh [open [file join $rundir $name.status]]
    set status [string trim [read $fh]]
    close $fh
    set fh [open [file join $rundir $name.log]]
    set output [read $fh]
    close $fh
    foreach bad {{Error} {error:} {fatal} {Transient solution failed} {aborted} {singular}} {
      if {[string first $bad $output] >= 0} {
        puts stderr "lane: $name: ngspice reports '$bad' (see [file join $rundir $name.log])"
        exit 1
      }
    }
    if {$status != 0} {
      puts stderr "lane: $name: ngspice exited with $status (see [file join $rundir $name.log])"
      exit 1
    }
    lappend outputs $output
  }
  return $outputs
}

proc measure {output name} {
  if {![regexp -line "^\\s*$name\\s*=\\s*(\[-+0-9.eE\]+)" $output -> value]} {
    puts stderr "lane: measure $name is missing or failed"
    exit 1
  }
  return $value
}

proc wrap {time period} {
  set folded [expr {fmod($time, $period)}]
  if {$folded < -$period / 2.0} { set folded [expr {$folded + $period}] }
  if {$folded >= $period / 2.0} { set folded [expr {$folded - $period}] }
  return $folded
}

# Kit cells that only the lane top, the clock tree or a block deck places are
# not in the cells' own netlist, so they are copied from the kit's.
proc write_kit_cells {path} {
  global cells pdk
  set fh [open $cells]
  set known [regexp -all -inline -line {^\.subckt\s+(\S+)} [read $fh]]
  close $fh
  set fh [open $pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice]
  set kit [read $fh]
  close $fh
  set out [open $path w]
  foreach name {sg13g2_buf_2 sg13g2_inv_2 sg13g2_inv_4} {
    if {[lsearch -exact $known $name] >= 0} continue
    set start [string first ".subckt $name " $kit]
    set stop  [string first "\n.ends" $kit $start]
    if {$start < 0 || $stop < 0} {
      puts stderr "lane: the kit has no $name"
      exit 1
    }
    set body [string range $kit $start [expr {$stop + 5}]]
    puts $out $body
  }
  close $out
}

proc deck_head {title} {
  global header cells root rundir
  return [join [list \
    "* $title" \
    ".include $header" \
    ".include $cells" \
    ".include [file join $rundir kit_cells.spice]" \
    ".include [file join $root build netlists clock_tree.spice]" \
    ".include [file join $root build netlists lane.spice]" \
    ".param ui=390.625p tstrobe=0 iref_ua=50" \
    ".option method=trap"] \n]
}

# ----------------------------------------------------------------------------
# Loaded clock tree over codes
# ----------------------------------------------------------------------------
# The whole clock tree of the lane with its ten sampler clocks, so that every
# rotator, mixer and converter carries its lane load. DTL core 1, L and R step
# through the codes at once, each on its own schedule: a rotator's code changes
# half a period before its predicted edge, which moves one step a code, so no
# change lands on an edge.
proc clock_tree_deck {head starts first_edges} {
  global root vdd ui
  set period [expr {4 * $ui}]
  set step   [expr {$ui / 32.0}]
  set lines [list $head]
  lappend lines ".include [file join $root bench strobe.sp]"
  lappend lines "Vsup      vsup      0  {vdd}"
  lappend lines "Vref_bias vref_bias 0  {vdd/2}"
  lappend lines "Iref      vsup      iref {iref_ua*1u}"
  set pins [list s0 s90 s180 s270 iref]
  foreach prefix {d l r} {
    for {set bit 0} {$bit < 31} {incr bit} { lappend pins ${prefix}t$bit }
    lappend pins ${prefix}par ${prefix}sa ${prefix}sb
  }
  set clocks {d0c d1c d2c d3c e0c e1c e2c e3c lc rc}
  lappend pins {*}$clocks ck0 ck1 ck2 ck3 vsup 0
  lappend lines "Xclk [join $pins] clock_tree"
  foreach clock $clocks {
    lappend lines "Xs_$clock vref_bias vref_bias $clock q_$clock qb_$clock vsup 0 strongarm"
  }
  foreach tap {ck0 ck1 ck2 ck3} {
    lappend lines "Cr_$tap $tap 0 40f"
  }
  foreach prefix {d l r} output {d0c lc rc} start $starts first_edge $first_edges {
    if {$first_edge eq ""} {
      lappend lines [rotator_sources $prefix $start $vdd]
      lappend lines ".meas tran first_$output when v($output)=[expr {$vdd / 2.0}] rise=4"
      continue
    }
    set changes {}
    for {set index 0} {$index <= 32} {incr index} {
      lappend changes [expr {$first_edge + $index * ($period + $step) + 4 * $period - $period / 2.0}]
    }
    set levels {}
    for {set index 0} {$index < 32} {incr index} {
      lappend levels [rotator_controls [expr {($start + $index) % 128}]]
    }
    foreach name [dict keys [lindex $levels 0]] {
      set last [dict get [lindex $levels 0] $name]
      set points [list 0 [expr {$last * $vdd}]]
      for {set index 1} {$index < 32} {incr index} {
        set level [dict get [lindex $levels $index] $name]
        if {$level != $last} {
          set time [lindex $changes $index]
          lappend points [format %.5e $time] [expr {$last * $vdd}] [format %.5e [expr {$time + 30e-12}]] [expr {$level * $vdd}]
          set last $level
        }
      }
      lappend lines "V$prefix$name $prefix$name 0 pwl([join $points])"
    }
    for {set index 0} {$index < 32} {incr index} {
      set from [format %.5e [lindex $changes $index]]
      set to   [format %.5e [lindex $changes [expr {$index + 1}]]]
      lappend lines ".meas tran ${output}_$index when v($output)=[expr {$vdd / 2.0}] rise=1 from=$from to=$to"
    }
  }
  if {[lindex $first_edges 0] eq ""} {
    set stop [expr {5 * $period}]
  } else {
    set stop [expr {[tcl::mathfunc::max {*}$first_edges] + 32 * ($period + $step) + 4 * $period}]
  }
  lappend lines ".tran 20p [format %.5e $stop] 0 20p"
  lappend lines ".end"
  return [join $lines \n]
}

# Passes run side by side: each starts its rotators at the given codes and
# takes 32 steps. Returns one dict a pass of output -> 32 edge times modulo
# the period.
proc clock_tree_passes {starts_list} {
  global ui
  set period [expr {4 * $ui}]
  set names {}
  set texts {}
  foreach starts $starts_list {
    lappend names clock_tree_[llength $names]_start
    lappend texts [clock_tree_deck [deck_head "clock tree, first edges"] $starts {"" "" ""}]
  }
  set first_list {}
  foreach output [run_spice_parallel $names $texts] {
    set first_edges {}
    foreach clock {d0c lc rc} { lappend first_edges [measure $output first_$clock] }
    lappend first_list $first_edges
  }
  set names {}
  set texts {}
  foreach starts $starts_list first_edges $first_list {
    lappend names clock_tree_[llength $names]
    lappend texts [clock_tree_deck [deck_head "clock tree over codes"] $starts $first_edges]
  }
  set results {}
  foreach output [run_spice_parallel $names $texts] {
    set result {}
    foreach clock {d0c lc rc} {
      set edges {}
      for {set index 0} {$index < 32} {incr index} {
        lappend edges [expr {fmod([measure $output ${clock}_$index], $period)}]
      }
      dict set result $clock $edges
    }
    lappend results $result
  }
  return $results
}

# ----------------------------------------------------------------------------
# Sampler decision instant
# ----------------------------------------------------------------------------
# The input crosses VREF at a swept time around the clock's mid-rail crossing;
# the decision instant is where the latched bit turns from the new value to the
# old one.
proc aperture_deck {head start step count} {
  global vdd
  set lines [list $head]
  lappend lines "Vsup   vsup   0     {vdd}"
  lappend lines "Vref   vref   0     {vdd/2}"
  lappend lines ".param tin=2n"
  lappend lines "Vin    in_src 0     pwl(0 0 {tin-40p} 0 {tin+40p} {vdd})"
  lappend lines "Rin    in_src in    50"
  lappend lines "Cin    in     0     150f"
  lappend lines "Vck    ck_src 0     pulse(0 {vdd} 1.2n 40p 40p 740p 1.5625n)"
  lappend lines "Xck1   ck_a   ck_src vsup 0 sg13g2_inv_2"
  lappend lines "Xck2   clk    ck_a   vsup 0 sg13g2_inv_4"
  lappend lines "Xdut   in vref clk q qb vsup 0 strongarm"
  lappend lines "Cq     q      0     2f"
  lappend lines "Cqb    qb     0     2f"
  lappend lines ".control"
  for {set index 0} {$index < $count} {incr index} {
    lappend lines [format "alterparam tin=%.4e" [expr {$start + $index * $step}]]
    lappend lines "reset"
    lappend lines "tran 2p 3.3n"
    lappend lines "meas tran clk_mid when v(clk)=[expr {$vdd / 2.0}] rise=2"
    lappend lines "meas tran q_end find v(q) at=3.3n"
    lappend lines "echo decision $index \$&clk_mid \$&q_end"
  }
  lappend lines ".endc"
  lappend lines ".end"
  return [join $lines \n]
}

proc environment_includes {} {
  global root
  set lines {}
  foreach file {channel.sp pad_esd.sp environment.sp} {
    lappend lines ".include [file join $root bench $file]"
  }
  return "\n[join $lines \n]\n"
}

write_spiceinit $rundir
write_kit_cells [file join $rundir kit_cells.spice]
puts "lane: corner $corner, vdd $vdd V, temperature $env(SIGNOFF_TEMP) C, schematic netlists"

# ----------------------------------------------------------------------------
# Block run 1: data arrival at the sampler input
# ----------------------------------------------------------------------------
set data_bits 48
set deck [deck_head "data arrival at the sampler input"]
append deck [environment_includes]
append deck [prbs7_source Vdata_victim data_victim_in $seed_victim $data_bits $ui $edge $vdd $data_start] \n
append deck [prbs7_source Vdata_left   data_left_in   $seed_left   $data_bits $ui $edge $vdd $data_start] \n
append deck [prbs7_source Vdata_right  data_right_in  $seed_right  $data_bits $ui $edge $vdd $data_start] \n
for {set index 0} {$index < 10} {incr index} {
  append deck "Xload$index rxpad vref vss_rx sampler_q$index sampler_qb$index vdd_rx vss_rx strongarm\n"
}
append deck "Cw_rxpad rxpad vss_rx 20f\n"
set first [expr {$data_start + 8 * $ui}]
set last  [expr {$data_start + ($data_bits - 1) * $ui}]
# one measure per data transition in the window, less one for an edge at its end
set bits [prbs7_bits $seed_victim $data_bits]
set crossings -1
for {set index 9} {$index < $data_bits - 1} {incr index} {
  if {[lindex $bits $index] != [lindex $bits [expr {$index - 1}]]} { incr crossings }
}
for {set index 1} {$index <= $crossings} {incr index} {
  append deck ".meas tran cross$index when v(rxpad)=v(vref) cross=$index from=$first to=$last\n"
}
append deck ".tran 10p [expr {$data_start + $data_bits * $ui}] 0 10p\n.end\n"
set output [run_spice data_arrival $deck]

set phases {}
for {set index 1} {$index <= $crossings} {incr index} {
  if {[regexp -line "^\\s*cross$index\\s*=\\s*(\[-+0-9.eE\]+)" $output -> time]} {
    lappend phases [wrap [expr {$time - $data_start}] $ui]
  }
}
if {[llength $phases] < 16} {
  puts stderr "lane: only [llength $phases] data crossings at the sampler input"
  exit 1
}

# circular mean of the crossing phase, and its spread about that mean
set sine 0.0
set cosine 0.0
foreach phase $phases {
  set angle [expr {2 * acos(-1) * $phase / $ui}]
  set sine   [expr {$sine + sin($angle)}]
  set cosine [expr {$cosine + cos($angle)}]
}
set crossing_mean [expr {atan2($sine, $cosine) * $ui / (2 * acos(-1))}]
set spread_low  0.0
set spread_high 0.0
foreach phase $phases {
  set offset [wrap [expr {$phase - $crossing_mean}] $ui]
  set spread_low  [expr {min($spread_low, $offset)}]
  set spread_high [expr {max($spread_high, $offset)}]
}
set crossing_spread [expr {$spread_high - $spread_low}]
set eye_centre [wrap [expr {$crossing_mean + $ui / 2.0}] $ui]
puts [format "block.crossing_mean_ps = %.1f" [expr {$crossing_mean * 1e12}]]
puts [format "block.crossing_spread_ps = %.1f" [expr {$crossing_spread * 1e12}]]

# ----------------------------------------------------------------------------
# Block run 2: loaded clock path delay for every code
# ----------------------------------------------------------------------------
# Pass 1 covers codes 0-31 on core 1, 32-63 on L and 64-95 on R; pass 2
# covers 96-127 on core 1 and repeats 0-31 on L and 32-63 on R, whose
# differences from pass 1 are the clock skews that replica loads must hold.
lassign [clock_tree_passes {{0 32 64} {96 0 32}}] pass1 pass2
set period [expr {4 * $ui}]
set delays [concat [dict get $pass1 d0c] [dict get $pass1 lc] [dict get $pass1 rc] [dict get $pass2 d0c]]
set skew_l 0.0
set skew_r 0.0
for {set index 0} {$index < 32} {incr index} {
  set skew_l [expr {max($skew_l, abs([wrap [expr {[lindex [dict get $pass2 lc] $index] - [lindex [dict get $pass1 d0c] $index]}] $period]))}]
  set skew_r [expr {max($skew_r, abs([wrap [expr {[lindex [dict get $pass2 rc] $index] - [lindex [dict get $pass1 lc] $index]}] $period]))}]
}
puts [format "block.skew_l_to_d_ps = %.2f" [expr {$skew_l * 1e12}]]
puts [format "block.skew_r_to_l_ps = %.2f" [expr {$skew_r * 1e12}]]
set steps {}
for {set code 0} {$code < 128} {incr code} {
  set next [lindex $delays [expr {($code + 1) % 128}]]
  lappend steps [expr {[wrap [expr {$next - [lindex $delays $code]}] $period] * 1e12}]
}
puts [format "block.clock_step_min_ps = %.2f" [tcl::mathfunc::min {*}$steps]]
puts [format "block.clock_step_max_ps = %.2f" [tcl::mathfunc::max {*}$steps]]
set fh [open [file join $rundir clock_path.txt] w]
for {set code 0} {$code < 128} {incr code} {
  puts $fh [format "%3d %.3f" $code [expr {[lindex $delays $code] * 1e12}]]
}
close $fh

# ----------------------------------------------------------------------------
# Block run 3: sampler decision instant after its clock
# ----------------------------------------------------------------------------
proc decision_turn {output start step} {
  global vdd
  set previous ""
  foreach {-> index clk_mid q_end} [regexp -all -inline -line {^decision (\d+) (\S+) (\S+)} $output] {
    set bit [expr {$q_end > $vdd / 2.0}]
    if {$previous eq "1" && $bit == 0} {
      return [list [expr {$start + ($index - 1) * $step}] $clk_mid]
    }
    set previous $bit
  }
  puts stderr "lane: the sampler's decision never turned within the sweep"
  exit 1
}

# coarse sweep over 360 ps after the clock source edge, then 2 ps steps
set coarse_start 2.70e-9
set output [run_spice aperture_coarse [aperture_deck [deck_head "sampler decision instant, coarse"] $coarse_start 20e-12 19]]
lassign [decision_turn $output $coarse_start 20e-12] fine_start clk_mid
set output [run_spice aperture_fine [aperture_deck [deck_head "sampler decision instant, fine"] $fine_start 2e-12 11]]
lassign [decision_turn $output $fine_start 2e-12] turn clk_mid
set aperture [expr {$turn + 1e-12 - $clk_mid}]
puts [format "block.aperture_ps = %.1f" [expr {$aperture * 1e12}]]

# ----------------------------------------------------------------------------
# Codes from the block runs
# ----------------------------------------------------------------------------
set best_error 1.0
set code_d 0
for {set code 0} {$code < 128} {incr code} {
  set error [wrap [expr {[lindex $delays $code] + $aperture - $eye_centre - $data_start}] $ui]
  if {abs($error) < $best_error} {
    set best_error [expr {abs($error)}]
    set code_d $code
  }
}
set half_open [expr {($ui - $crossing_spread) / 2.0}]
set reach [expr {int(floor($half_open / $step)) - 2}]
set reach [expr {max(1, min(16, $reach))}]
set offset_l [expr {-$reach}]
set offset_r $reach
set code_l [expr {($code_d + $offset_l + 128) % 128}]
set code_r [expr {($code_d + $offset_r) % 128}]
puts "lane: the D, L and R codes come from these block runs, not from the logic"
puts "code_d = $code_d"
puts "offset_l = $offset_l"
puts "offset_r = $offset_r"
puts [format "block.centre_error_ps = %.1f" [expr {$best_error * 1e12}]]

# ----------------------------------------------------------------------------
# The whole transistor lane
# ----------------------------------------------------------------------------
set deck [deck_head "transistor lane, PRBS7 at the $corner corner"]
append deck [environment_includes]
append deck [prbs7_source Vdata_victim data_victim_in $seed_victim $sent_bits $ui $edge $vdd $data_start] \n
append deck [prbs7_source Vdata_left   data_left_in   $seed_left   $sent_bits $ui $edge $vdd $data_start] \n
append deck [prbs7_source Vdata_right  data_right_in  $seed_right  $sent_bits $ui $edge $vdd $data_start] \n
append deck [rotator_sources d $code_d $vdd] \n
append deck [rotator_sources l $code_l $vdd] \n
append deck [rotator_sources r $code_r $vdd] \n
set pins [list rxpad vref s0 s90 s180 s270 iref]
foreach prefix {d l r} {
  for {set bit 0} {$bit < 31} {incr bit} { lappend pins ${prefix}t$bit }
  lappend pins ${prefix}par ${prefix}sa ${prefix}sb
}
for {set bit 0} {$bit < 8} {incr bit} { lappend pins q$bit }
for {set bit 0} {$bit < 4} {incr bit} { lappend pins qe$bit }
lappend pins ql qr ck320 ck160 vdd_rx vss_rx
append deck "Xlane [join $pins] lane\n"
set stop [expr {$data_start + $sent_bits * $ui}]
set vectors [list v(rxpad) v(vref) v(ck320) v(ck160)]
for {set bit 0} {$bit < 8} {incr bit} { lappend vectors v(q$bit) }
for {set bit 0} {$bit < 4} {incr bit} { lappend vectors v(qe$bit) }
lappend vectors v(ql) v(qr) v(vdd_rx_package) i(Vrx) v(vddq) driver_current
append deck ".tran 20p $stop 0 20p\n"
append deck ".control\nset wr_singlescale\nset wr_vecnames\noption numdgt=7\nrun\n"
# the driver's ammeter reads current into the driver, so flip it to a source's sign
append deck "let driver_current = -i(Vdrv_victim)\n"
append deck "wrdata [file join $rundir lane.txt] [join $vectors]\n.endc\n.end\n"
set sent [prbs7_bits $seed_victim $sent_bits]
set fh [open [file join $rundir sent.txt] w]
puts $fh [join $sent ""]
close $fh
run_spice lane $deck

# ----------------------------------------------------------------------------
# Measurements on the lane
# ----------------------------------------------------------------------------
set pad_bit_time [expr {$data_start + fmod($crossing_mean + $ui, $ui)}]
set status [catch {exec $python [file join $root bench measure.py] \
  [file join $rundir lane.txt] --sent [file join $rundir sent.txt] \
  --ui $ui --vdd $vdd --settle-ui $settle_bits --pad-bit-time $pad_bit_time \
  --supply v(vdd_rx_package) i(Vrx) --supply v(vddq) driver_current \
  --edge-cycle-offset $edge_cycle_offset} result]
puts $result
if {$status} {
  puts stderr "lane: measurement failed"
  exit 1
}
