#!/usr/bin/env tclsh
# ============================================================================
# lane.tcl : block runs, model, logic and the transistor lane
# ============================================================================

set root [file normalize [pwd]]
source [file join $root bench spice.tcl]
source [file join $root bench prbs.tcl]
source [file join $root bench codes.tcl]
source [file join $root bench lane_deck.tcl]
signoff_environment lane
if {[llength $argv] != 1 || [lindex $argv 0] ni {model lane}} {
  puts stderr "usage: tclsh bench/lane.tcl model|lane"
  exit 2
}
set mode    [lindex $argv 0]
set header  $env(SIGNOFF_HEADER)
set cells   $env(SIGNOFF_NETLIST)
set rundir  $env(SIGNOFF_DIR)
set corner  $env(SIGNOFF_CORNER)
set vdd     $env(SIGNOFF_VDD)
set python  [expr {[info exists env(PYTHON)] ? $env(PYTHON) : "python3"}]

# ----------------------------------------------------------------------------
# Lane timing
# ----------------------------------------------------------------------------
set ui          390.625e-12
set step        [expr {$ui / 32.0}]
set edge        30e-12
set data_start  1e-9
set seeds       {1 37 91}

# Two segments of the same PRBS7 run side by side, each with its own settling.
# The second starts one UI later against the strobe, so every bit is decided
# by the next sampler phase and lands in another place of its word. The clock
# path settles in about 4 ns, but the last of the 13 aggressor copies follows
# the victim by 26 UI, so words are read from 30 UI on, when every bit read has
# met all aggressors and the grid has rung out their start.
set settle_ui      30
set segment_bits   [expr {$settle_ui + 136}]
set segment_delays {0 1}

# The edge retimer holds one 640 MHz cycle per word clock; this is that cycle's
# place against the data word latched at the same time.
set edge_cycle_offset 0

# ----------------------------------------------------------------------------
# Block decks
# ----------------------------------------------------------------------------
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
    ".option method=trap klu"] \n]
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
write_kit_cells [file join $rundir kit_cells.spice] $cells
set corner_dir [file join $rundir corner]
file mkdir $corner_dir
puts "lane: corner $corner, vdd $vdd V, temperature $env(SIGNOFF_TEMP) C, schematic netlists"

# ----------------------------------------------------------------------------
# Block runs: clock tree and pulses beside data arrival and sampler
# ----------------------------------------------------------------------------
set clock_tree [start_script "clock tree" bash [file join $root bench cpu.sh] tclsh [file join $root bench tree_sweep.tcl] $corner_dir]
set pulses     [start_script "pulse runs" tclsh [file join $root bench pulses.tcl] $corner_dir]

# mismatch samples of the clock stages and the sampler, for the model's budget
if {$mode eq "model"} {
  set clock_samples   [start_script "clock samples" bash [file join $root bench cpu.sh] \
    tclsh [file join $root bench clock_samples.tcl] $corner_dir]
  set sampler_samples [start_script "sampler samples" bash [file join $root bench cpu.sh] \
    tclsh [file join $root bench sampler_samples.tcl] $corner_dir]
}

# ----------------------------------------------------------------------------
# Data arrival at the sampler input
# ----------------------------------------------------------------------------
set data_bits 48
set deck [deck_head "data arrival at the sampler input"]
append deck [environment_includes]
append deck [prbs7_source Vdata_victim data_victim_in [lindex $seeds 0] $data_bits $ui $edge $vdd $data_start] \n
append deck [prbs7_source Vdata_left   data_left_in   [lindex $seeds 1] $data_bits $ui $edge $vdd $data_start] \n
append deck [prbs7_source Vdata_right  data_right_in  [lindex $seeds 2] $data_bits $ui $edge $vdd $data_start] \n
# ten sampler inputs as one instance, the same load at a fifth of the cost;
# no bias_gen holds iref here, so a resistor gives it a defined level
append deck "Xload rxpad vref vss_rx sampler_q sampler_qb vdd_rx vss_rx strongarm m=10\n"
append deck "Riref iref vss_rx 10k\n"
append deck "Cw_rxpad rxpad vss_rx 20f\n"
set first [expr {$data_start + 8 * $ui}]
set last  [expr {$data_start + ($data_bits - 1) * $ui}]
# one measure per data transition in the window, less one for an edge at its end
set bits [prbs7_bits [lindex $seeds 0] $data_bits]
set crossings -1
for {set index 9} {$index < $data_bits - 1} {incr index} {
  if {[lindex $bits $index] != [lindex $bits [expr {$index - 1}]]} { incr crossings }
}
for {set index 1} {$index <= $crossings} {incr index} {
  append deck ".meas tran cross$index when v(rxpad)=v(vref) cross=$index from=$first to=$last\n"
}
append deck ".tran 10p [expr {$data_start + $data_bits * $ui}] 0 10p\n.end\n"
set output [run_spice $rundir data_arrival $deck]

set phases {}
for {set index 1} {$index <= $crossings} {incr index} {
  if {[regexp -line "^\\s*cross$index\\s*=\\s*(\[-+0-9.eE\]+)" $output -> time]} {
    lappend phases [wrap [expr {$time - $data_start}] $ui]
  }
}
if {[llength $phases] < 16} {
  error "only [llength $phases] data crossings at the sampler input"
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
puts [format "block.crossing_mean_ps = %.1f" [expr {$crossing_mean * 1e12}]]
puts [format "block.crossing_spread_ps = %.1f" [expr {$crossing_spread * 1e12}]]

# ----------------------------------------------------------------------------
# Sampler decision instant after its clock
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
  error "the sampler's decision never turned within the sweep"
}

# coarse sweep over 360 ps after the clock source edge, then 2 ps steps
set coarse_start 2.70e-9
set output [run_spice $rundir aperture_coarse [aperture_deck [deck_head "sampler decision instant, coarse"] $coarse_start 20e-12 19]]
lassign [decision_turn $output $coarse_start 20e-12] fine_start clk_mid
set output [run_spice $rundir aperture_fine [aperture_deck [deck_head "sampler decision instant, fine"] $fine_start 2e-12 11]]
lassign [decision_turn $output $fine_start 2e-12] turn clk_mid
set aperture [expr {$turn + 1e-12 - $clk_mid}]
puts [format "block.aperture_ps = %.1f" [expr {$aperture * 1e12}]]

# The sweep's own CPU seconds are printed under another name, since the
# bench prints its whole cost as cpu_s.
puts -nonewline [regsub -line -all {^cpu_s =} [finish_script $clock_tree] {block.tree_cpu_s =}]
puts -nonewline [finish_script $pulses]
if {$mode eq "model"} {
  puts -nonewline [regsub -line -all {^cpu_s =} [finish_script $clock_samples] \
    {block.clock_samples_cpu_s =}]
  puts -nonewline [regsub -line -all {^cpu_s =} [finish_script $sampler_samples] \
    {block.sampler_samples_cpu_s =}]
}

# ----------------------------------------------------------------------------
# Corner folder for the model
# ----------------------------------------------------------------------------
set fh [open [file join $corner_dir corner.txt] w]
puts $fh "corner = $corner"
puts $fh "vdd_v = $vdd"
puts $fh "temp_c = $env(SIGNOFF_TEMP)"
puts $fh [format "ui_ps = %.3f" [expr {$ui * 1e12}]]
puts $fh [format "data_start_ps = %.3f" [expr {$data_start * 1e12}]]
puts $fh [format "aperture_ps = %.3f" [expr {$aperture * 1e12}]]
puts $fh [format "crossing_mean_ps = %.3f" [expr {$crossing_mean * 1e12}]]
puts $fh [format "crossing_spread_ps = %.3f" [expr {$crossing_spread * 1e12}]]
close $fh

# decision instants: clock edges plus the aperture
set period [expr {4 * $ui * 1e12}]
set fh [open [file join $corner_dir clock_edges.txt]]
set rows [split [string trim [read $fh]] \n]
close $fh
set out [open [file join $corner_dir clock_path.txt] w]
puts $out [lindex $rows 0]
foreach row [lrange $rows 1 end] {
  set values [lassign $row code]
  set instants {}
  foreach value $values {
    lappend instants [format %.3f [expr {fmod($value + $aperture * 1e12 + $period, $period)}]]
  }
  puts $out "$code [join $instants]"
}
close $out

# ----------------------------------------------------------------------------
# Model and the logic around it
# ----------------------------------------------------------------------------
set output [exec $python -m model eye --corner-dir $corner_dir --prefix model_ 2>@stderr]
puts $output
set model_width [measure $output model_eye_width_ui]

# The logic's own CPU seconds are printed under another name, since the
# bench prints its whole cost as cpu_s.
set d_codes [file join $corner_dir d_codes.txt]
set output [exec $python [file join $root tb run_corner.py] --corner-dir $corner_dir \
  --work [file join $rundir logic] --d-codes $d_codes 2>@stderr]
puts [regsub -line -all {^cpu_s =} $output {logic_cpu_s =}]
set code_d   [measure $output code_d]
set offset_l [measure $output offset_l]
set offset_r [measure $output offset_r]

# budgets at the logic's codes, on the samples that only the model bench runs
if {$mode eq "model"} {
  puts [exec $python -m model budget --corner-dir $corner_dir --d-codes $d_codes \
    --offset-l $offset_l --offset-r $offset_r 2>@stderr]
  exit 0
}
puts "lane: no timing or voltage budget here; the lane bench runs no mismatch samples, and the model bench gives the budget"
set codes    [logic_codes $output]
set code_d   [dict get $codes code_d]
set offset_l [dict get $codes offset_l]
set offset_r [dict get $codes offset_r]

# ----------------------------------------------------------------------------
# The whole transistor lane, two segments side by side
# ----------------------------------------------------------------------------
set code_l [expr {($code_d + $offset_l + 128) % 128}]
set code_r [expr {($code_d + $offset_r) % 128}]
puts "lane: D, L and R codes $code_d, $code_l and $code_r from the logic on the model"
set names {}
set decks {}
foreach delay $segment_delays {
  set segment [expr {[llength $names] + 1}]
  lappend names lane_$segment
  lappend decks [lane_deck "transistor lane, PRBS7 segment $segment at the $corner corner" \
    $header $cells [file join $rundir kit_cells.spice] $root $vdd [list $code_d $code_l $code_r] \
    $seeds $segment_bits [expr {$data_start + $delay * $ui}] \
    [file join $rundir sent_$segment.txt] [file join $rundir lane_$segment.txt]]
}
run_spice_parallel $rundir $names $decks

# ----------------------------------------------------------------------------
# Measurements on the lane
# ----------------------------------------------------------------------------
set pad_bit_time [expr {$data_start + fmod($crossing_mean + $ui, $ui)}]
set waves {}
set sent {}
set times {}
foreach name $names delay $segment_delays {
  lappend waves [file join $rundir $name.txt]
  lappend sent  [file join $rundir [string map {lane_ sent_} $name].txt]
  lappend times [expr {$pad_bit_time + $delay * $ui}]
}
set result [exec $python [file join $root bench measure.py] {*}$waves --sent {*}$sent \
  --ui $ui --vdd $vdd --settle-ui $settle_ui --pad-bit-time {*}$times \
  --supply v(vdd_rx_package) i(Vrx) --supply v(vddq) driver_current \
  --edge-cycle-offset $edge_cycle_offset 2>@stderr]
puts $result

# retimer outputs at the edges where the logic reads them
puts [exec $python [file join $root bench pairing.py] {*}$waves --ui $ui --vdd $vdd \
  --settle-ui $settle_ui 2>@stderr]

# model and codes against the transistor eye
set eye_width [measure $result eye_width_ui]
if {$eye_width <= 0} {
  error "the transistor eye is closed, so the model cannot be compared with it"
}
puts [format "model_eye_error_pct = %.2f" [expr {abs($model_width - $eye_width) / $eye_width * 100}]]
puts [format "code_eye_error_codes = %.2f" [expr {abs(($offset_r - $offset_l) - $eye_width * 32)}]]
