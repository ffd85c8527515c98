#!/usr/bin/env tclsh
# ============================================================================
# converter.tcl : clock converter over swing, phase step and mismatch
# ============================================================================

set here [file dirname [file normalize [info script]]]
source [file join $here spice.tcl]

# ----------------------------------------------------------------------------
# Run settings
# ----------------------------------------------------------------------------
# Each chain is a strobe pair behind 50 ohm, a cml_buffer and a clock_mixer
# with its own bias_gen, whose reference current sets the mixer's swing, then
# the converter with a sampler clock pin, a tap buffer and wire on each
# output. The converter and the buffer share one bias_gen at 50 uA. The phase
# step moves every strobe edge from step_period on by an eighth of a UI, four
# rotator codes; a larger step changes the input's shape for one edge and so
# tests the mixer as much as the converter. Mismatch samples are instances of
# one deck, each drawing its own mismatch under the one seed.
set ui            390.625e-12
set period        [expr {4 * $ui}]
set edge          60e-12
set mixer_irefs   {24 34 48 64 84}
set nominal_iref  48
set step_period   6
set step_shift    [expr {$ui / 8}]
set stop_periods  10
set max_step      5e-12
set samples       40
set seed          1
set sweep_mv      50
set sweep_step_mv 0.1

# ----------------------------------------------------------------------------
# Swing and phase step deck
# ----------------------------------------------------------------------------
# Strobe leg as PWL points: 0.4 V about vdd - 0.3 V with 60 ps edges, rising
# at the start of every period from the crossing level, each edge from the
# step on moved later by the shift
proc strobe_points {vdd inverted} {
  global period edge step_period step_shift stop_periods
  set high [expr {$vdd - 0.1}]
  set low  [expr {$vdd - 0.5}]
  if {$inverted} { lassign [list $low $high] high low }
  set middle [expr {($high + $low) / 2}]
  set points [list 0 $middle [format %.4fp [expr {$edge / 2 * 1e12}]] $high]
  for {set half 1} {$half < 2 * $stop_periods} {incr half} {
    set time [expr {$half * $period / 2}]
    if {$half >= 2 * $step_period} { set time [expr {$time + $step_shift}] }
    set from [expr {$half % 2 ? $high : $low}]
    set to   [expr {$half % 2 ? $low : $high}]
    lappend points [format %.4fp [expr {($time - $edge / 2) * 1e12}]] $from
    lappend points [format %.4fp [expr {($time + $edge / 2) * 1e12}]] $to
  }
  return [join $points]
}

proc swing_deck {includes vdd waves} {
  global mixer_irefs period stop_periods max_step
  set lines [list "* converter chains over mixer swing, phase step"]
  foreach include $includes { lappend lines ".include $include" }
  lappend lines \
    ".option method=trap klu" \
    "Vsup      vsup  0  {vdd}" \
    "Vref      vref  0  {vdd/2}" \
    "Vdata     data  0  {vdd/2+0.2}" \
    "Iref      vsup  iref  50u" \
    "Xbias     iref  vbn  vsup 0  bias_gen" \
    "Cw_vbn    vbn   0  40f" \
    ".nodeset v(iref)=0.5"
  set vectors {}
  set chain 0
  foreach iref $mixer_irefs {
    set k $chain
    lappend lines "* chain $k, mixer reference $iref uA" \
      "Vsp$k  sp${k}_source  0  pwl([strobe_points $vdd 0])" \
      "Vsn$k  sn${k}_source  0  pwl([strobe_points $vdd 1])" \
      "Rsp$k  sp${k}_source  sp$k  50" \
      "Rsn$k  sn${k}_source  sn$k  50" \
      "Xbuf$k  sp$k sn$k bp$k bn$k vbn vsup 0  cml_buffer" \
      "Cwbp$k  bp$k 0  20f" \
      "Cwbn$k  bn$k 0  20f" \
      "Irm$k  vsup  irm$k  ${iref}u" \
      "Xbm$k   irm$k vbm$k vsup 0  bias_gen" \
      ".nodeset v(irm$k)=0.5" \
      "Xmix$k  bp$k bn$k bp$k bn$k mp$k mn$k vbm$k vsup 0  clock_mixer" \
      "Cwmp$k  mp$k 0  8f" \
      "Cwmn$k  mn$k 0  8f" \
      "Vcv$k  vcv$k  0  {vdd}" \
      "Xcv$k   mp$k mn$k op$k on$k vbn vcv$k 0  cml_to_cmos"
    foreach out [list op$k on$k] {
      lappend lines \
        "Xs_$out  data vref $out q_$out qb_$out vsup 0  strongarm" \
        "Cq_$out  q_$out  0  2f" \
        "Cqb_$out qb_$out 0  2f" \
        "Xt_$out  tap_$out $out vsup 0  sg13g2_buf_2" \
        "Ct_$out  tap_$out 0  15f" \
        "Cw_$out  $out 0  10f"
    }
    lappend vectors v(mp$k) v(mn$k) v(op$k) v(on$k) i(Vcv$k)
    incr chain
  }
  lappend lines \
    [format ".tran 1p %.4fp 0 %.0fp" [expr {$stop_periods * $period * 1e12}] [expr {$max_step * 1e12}]] \
    ".control" "set wr_singlescale" "set wr_vecnames" "option numdgt=8" "run" "rusage all" \
    "wrdata $waves [join $vectors]" ".endc" ".end"
  return [join $lines \n]
}

# ----------------------------------------------------------------------------
# Mismatch deck
# ----------------------------------------------------------------------------
# Every instance draws its own mismatch. The input pair sits at the mixer's
# output common mode, inn held and inp swept, so each instance's switching
# point is its input-referred offset.
proc offset_deck {includes common waves} {
  global samples sweep_mv sweep_step_mv
  set lines [list "* converter instances with mismatch under a DC sweep"]
  foreach include $includes { lappend lines ".include $include" }
  lappend lines \
    ".option klu" \
    "Vsup      vsup  0  {vdd}" \
    "Iref      vsup  iref  50u" \
    "Xbias     iref  vbn  vsup 0  bias_gen" \
    ".nodeset v(iref)=0.5" \
    [format "Vcm  inn   0  %.5f" $common] \
    "Vdiff     inp   inn  0"
  set vectors {}
  for {set k 0} {$k < $samples} {incr k} {
    lappend lines "Xcv$k  inp inn op$k on$k vbn vsup 0  cml_to_cmos"
    lappend vectors v(op$k) v(on$k)
  }
  lappend lines \
    [format ".dc Vdiff %.5f %.5f %.6f" [expr {-$sweep_mv / 1000.0}] [expr {$sweep_mv / 1000.0}] \
      [expr {$sweep_step_mv / 1000.0}]] \
    ".control" "set wr_singlescale" "set wr_vecnames" "option numdgt=8" "run" "rusage all" \
    "wrdata $waves v(inp,inn) [join $vectors]" ".endc" ".end"
  return [join $lines \n]
}

# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------
signoff_environment converter
set rundir [file normalize $env(SIGNOFF_DIR)]
set corner $env(SIGNOFF_CORNER)
set vdd    $env(SIGNOFF_VDD)
set temp   $env(SIGNOFF_TEMP)
set python [expr {[info exists env(PYTHON)] && $env(PYTHON) ne "" ? $env(PYTHON) : "python3"}]
puts "converter: corner $corner, vdd $vdd V, temperature $temp C"
puts "converter: cells from $env(SIGNOFF_NETLIST); every figure is from ngspice runs of these\
  schematic netlists"

if {[catch {
  write_spiceinit $rundir
  set kit [file join $rundir kit_cells.spice]
  write_kit_cells $kit $env(SIGNOFF_NETLIST) {sg13g2_buf_2}
  set header [file join $rundir mismatch_header.spice]
  mismatch_header $header $env(SIGNOFF_HEADER) $seed

  # both decks side by side, the offset deck at the mixer's output common
  # mode for 0.4 V of swing
  set swing_waves  [file join $rundir swing_waves.txt]
  set offset_waves [file join $rundir offset_waves.txt]
  set common [expr {$vdd - 0.27}]
  set outputs [run_spice_parallel $rundir {swing offset} [list \
    [swing_deck [list $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST) $kit] $vdd $swing_waves] \
    [offset_deck [list $header $env(SIGNOFF_NETLIST) $kit] $common $offset_waves]]]
  foreach name {swing offset} output $outputs {
    puts [format "converter: %s run ngspice analysis time %.1f s" $name [spice_cpu_seconds $output]]
  }

  puts [exec $python [file join $here converter_edges.py] swing $swing_waves --vdd $vdd \
    --period-ps [expr {$period * 1e12}] --step-ps [expr {$step_period * $period * 1e12}] \
    --chains [llength $mixer_irefs] --nominal [lsearch $mixer_irefs $nominal_iref] 2>@stderr]
  puts [exec $python [file join $here converter_edges.py] offset $offset_waves --vdd $vdd \
    --count $samples 2>@stderr]
} message]} {
  puts stderr "converter: $message"
  exit 1
}
