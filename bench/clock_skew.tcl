#!/usr/bin/env tclsh
# ============================================================================
# clock_skew.tcl : mismatch skews of the loaded clock tree at slow
# ============================================================================

set here [file dirname [file normalize [info script]]]
source [file join $here clock_tree.tcl]

# ----------------------------------------------------------------------------
# Run settings
# ----------------------------------------------------------------------------
# Every rotator holds one code with both pairs carrying current, so the
# mismatch of both pairs and of every stage after them shows. Samples use
# seeds 1 to 40, two runs side by side.
set samples      40
set code         16
set side_by_side 2
set start_periods 6

if {[llength $argv] != 2} {
  puts stderr "usage: tclsh bench/clock_skew.tcl RUN_DIR OUTPUT"
  exit 2
}
lassign $argv rundir output
set rundir [file normalize $rundir]
set output [file normalize $output]
file mkdir $rundir

# Slow corner of the limits file (ss, 1.14 V, 125 C, wcs passives) with the
# kit's mismatch libraries
proc mismatch_header {path seed} {
  set models [pdk_root]/ihp-sg13g2/libs.tech/ngspice/models
  set fh [open $path w]
  puts $fh "* slow corner, mismatch seed $seed"
  puts $fh ".lib $models/cornerMOSlv.lib mos_ss_mismatch"
  puts $fh ".lib $models/cornerMOShv.lib mos_ss_mismatch"
  puts $fh ".lib $models/cornerRES.lib res_wcs_mismatch"
  puts $fh ".lib $models/cornerCAP.lib cap_wcs_mismatch"
  puts $fh ".lib $models/cornerHBT.lib hbt_wcs_mismatch"
  puts $fh ".lib $models/cornerDIO.lib dio_ss"
  puts $fh ".include $models/sg13g2_bondpad.lib"
  puts $fh ".option seed=$seed"
  puts $fh ".temp 125"
  puts $fh ".param vdd=1.14"
  close $fh
}

# ----------------------------------------------------------------------------
# Samples
# ----------------------------------------------------------------------------
if {[catch {
  write_spiceinit $rundir
  set none [file join $rundir no_cells.spice]
  set fh [open $none w]
  puts $fh "* every cell comes from build/netlists"
  close $fh
  set cells [file join $rundir tree_cells.spice]
  tree_netlist $cells $none

  set raw [file join $rundir clock_skew_raw.txt]
  set fh [open $raw w]
  puts $fh "sample clock rise_ps fall_ps"
  set seconds 0.0
  for {set first 1} {$first <= $samples} {incr first $side_by_side} {
    set names {}
    set texts {}
    for {set seed $first} {$seed < $first + $side_by_side && $seed <= $samples} {incr seed} {
      set header [file join $rundir header_$seed.spice]
      mismatch_header $header $seed
      lappend names sample_$seed
      lappend texts [tree_deck "clock tree at code $code, mismatch seed $seed" \
        [list $header $cells [file join $here strobe.sp]] \
        [list $code $code $code] 1.14]
    }
    foreach name $names text [run_spice_parallel $rundir $names $texts] {
      set seed [string range $name 7 end]
      set to [lindex [read_windows [list $code]] 2]
      foreach clock $tree_clocks {
        puts $fh [format "%d %s %.4f %.4f" $seed $clock \
          [window_edge $text r $clock 0 $to] [window_edge $text f $clock 0 $to]]
      }
      set seconds [expr {$seconds + [spice_cpu_seconds $text]}]
    }
    flush $fh
  }
  close $fh
  puts [format "clock_skew: ngspice analysis time %.1f s" $seconds]
  puts [exec [python_command] [file join $here clock_edges.py] skew $raw --output $output \
    --code $code 2>@stderr]
} message]} {
  puts stderr "clock_skew: $message"
  exit 1
}
