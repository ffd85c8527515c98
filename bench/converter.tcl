#!/usr/bin/env tclsh
# ============================================================================
# converter.tcl : clock converter over swing, phase step and mismatch
# ============================================================================

set here [file dirname [file normalize [info script]]]
source [file join $here spice.tcl]

# ----------------------------------------------------------------------------
# Run settings
# ----------------------------------------------------------------------------
# Each chain is a strobe pair behind 50 ohm, a cml_buffer, a clock_mixer in
# the rotator's place, and the clock_mixer under test with a replica mixer
# beside it, as the L rotator drives them in the tree. The converter follows
# with a sampler clock pin, a tap buffer and wire on each output. A chain's
# three mixers have a bias_gen of their own at the tree's 50 uA, and the
# converters and buffers share one at 50 uA.
#
# The strobe amplitude alone sets the swing, so the mixer's tail keeps the
# cell's current and its output common mode stays where the tree holds it,
# within 3 mV of the tree's clock mixers at all four corners (hand runs of
# the whole loaded tree, D at code 16, L at 1, R at 31). Driven by the buffer
# directly, the mixer sat 12 mV above them at slow. At a fixed common mode a
# resistor-loaded stage swings at most 2 (vdd - common), 0.41 to 0.47 V over
# the corners, and the tail current grows with the drive and pulls the common
# mode down. A short calibration run over strobe amplitudes therefore picks
# the swing points from below the range to 0.46 V, or to the largest swing
# within the calibration band.
#
# The phase step moves every strobe edge from step_period on by an eighth of
# a UI, four rotator codes; a larger step changes the input's shape for one
# edge and so tests the mixer as much as the converter. Mismatch samples are
# instances of one deck, each drawing its own mismatch under the one seed.
set ui                  390.625e-12
set period              [expr {4 * $ui}]
set edge                60e-12
set mixer_iref          50
set calibration_amps    {0.015 0.022 0.032 0.046 0.066 0.096 0.139 0.2 0.29 0.42 0.6}
set calibration_periods 3
set calibration_band_mv 8
set swing_points        6
set swing_from          0.22
set swing_to            0.46
set nominal_swing       0.35
set step_period         6
set step_shift          [expr {$ui / 8}]
set stop_periods        10
set max_step            5e-12
set samples             40
set seed                1
set sweep_mv            50
set sweep_step_mv       0.1

# ----------------------------------------------------------------------------
# Swing and phase step deck
# ----------------------------------------------------------------------------
# Strobe leg as PWL points: the amplitude about vdd - 0.3 V with 60 ps
# edges, rising at the start of every period from the crossing level, each
# edge from the step on moved later by the shift
proc strobe_points {vdd amplitude inverted periods} {
  global period edge step_period step_shift
  set high [expr {$vdd - 0.3 + $amplitude / 2}]
  set low  [expr {$vdd - 0.3 - $amplitude / 2}]
  if {$inverted} { lassign [list $low $high] high low }
  set middle [expr {($high + $low) / 2}]
  set points [list 0 [format %.5f $middle] [format %.4fp [expr {$edge / 2 * 1e12}]] [format %.5f $high]]
  for {set half 1} {$half < 2 * $periods} {incr half} {
    set time [expr {$half * $period / 2}]
    if {$half >= 2 * $step_period} { set time [expr {$time + $step_shift}] }
    set from [expr {$half % 2 ? $high : $low}]
    set to   [expr {$half % 2 ? $low : $high}]
    lappend points [format %.4fp [expr {($time - $edge / 2) * 1e12}]] [format %.5f $from]
    lappend points [format %.4fp [expr {($time + $edge / 2) * 1e12}]] [format %.5f $to]
  }
  return [join $points]
}

proc swing_deck {includes vdd waves amplitudes periods} {
  global mixer_iref period max_step
  set lines [list "* converter chains over strobe amplitude at the mixer's own common mode"]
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
  set k 0
  foreach amplitude $amplitudes {
    lappend lines [format "* chain %d, strobe amplitude %.4f V" $k $amplitude] \
      "Vsp$k  sp${k}_source  0  pwl([strobe_points $vdd $amplitude 0 $periods])" \
      "Vsn$k  sn${k}_source  0  pwl([strobe_points $vdd $amplitude 1 $periods])" \
      "Rsp$k  sp${k}_source  sp$k  50" \
      "Rsn$k  sn${k}_source  sn$k  50" \
      "Xbuf$k  sp$k sn$k bp$k bn$k vbn vsup 0  cml_buffer" \
      "Cwbp$k  bp$k 0  20f" \
      "Cwbn$k  bn$k 0  20f" \
      "Irm$k  vsup  irm$k  ${mixer_iref}u" \
      "Xbm$k   irm$k vbm$k vsup 0  bias_gen" \
      ".nodeset v(irm$k)=0.5" \
      "Xrot$k  bp$k bn$k bp$k bn$k rp$k rn$k vbm$k vsup 0  clock_mixer" \
      "Cwrp$k  rp$k 0  10f" \
      "Cwrn$k  rn$k 0  10f" \
      "Xmix$k  rp$k rn$k rp$k rn$k mp$k mn$k vbm$k vsup 0  clock_mixer" \
      "Cwmp$k  mp$k 0  8f" \
      "Cwmn$k  mn$k 0  8f" \
      "Xrep$k  rp$k rn$k rp$k rn$k xp$k xn$k vbm$k vsup 0  clock_mixer" \
      "Cwxp$k  xp$k 0  8f" \
      "Cwxn$k  xn$k 0  8f" \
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
    incr k
  }
  lappend lines \
    [format ".tran 1p %.4fp 0 %.0fp" [expr {$periods * $period * 1e12}] [expr {$max_step * 1e12}]] \
    ".control" "set wr_singlescale" "set wr_vecnames" "option numdgt=8" "run" "rusage all" \
    "wrdata $waves [join $vectors]" ".endc" ".end"
  return [join $lines \n]
}

# ----------------------------------------------------------------------------
# Mismatch deck
# ----------------------------------------------------------------------------
# Every instance draws its own mismatch. The input pair sits at the mixer's
# common mode that the calibration measured at the nominal swing, inn held
# and inp swept, so each instance's switching point is its input-referred
# offset.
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

  # calibration over strobe amplitude, then the swing points
  set includes [list $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST) $kit]
  set calibration_waves [file join $rundir calibration_waves.txt]
  set output [lindex [run_spice_parallel $rundir calibration [list \
    [swing_deck $includes $vdd $calibration_waves $calibration_amps $calibration_periods]]] 0]
  puts [format "converter: calibration run ngspice analysis time %.1f s" [spice_cpu_seconds $output]]
  set picked [exec $python [file join $here converter_edges.py] calibrate $calibration_waves \
    --vdd $vdd --period-ps [expr {$period * 1e12}] --amplitudes [join $calibration_amps ,] \
    --points $swing_points --from $swing_from --to $swing_to --nominal $nominal_swing \
    --band-mv $calibration_band_mv 2>@stderr]
  puts $picked
  set amplitudes [lmap {line amplitude} [regexp -all -inline -line {^point \d+: amplitude (\S+) V} $picked] \
    {set amplitude}]
  if {[llength $amplitudes] != $swing_points} {
    error "the calibration gave [llength $amplitudes] of $swing_points strobe amplitudes"
  }
  if {![regexp -line {^nominal point (\d+)} $picked -> nominal] || \
      ![regexp -line {^common mode (\S+) V at the nominal swing} $picked -> common]} {
    error "the calibration named no nominal point or common mode"
  }

  # swing points and offset deck side by side, the offset deck at the
  # mixer's common mode for the nominal swing
  set swing_waves  [file join $rundir swing_waves.txt]
  set offset_waves [file join $rundir offset_waves.txt]
  set outputs [run_spice_parallel $rundir {swing offset} [list \
    [swing_deck $includes $vdd $swing_waves $amplitudes $stop_periods] \
    [offset_deck [list $header $env(SIGNOFF_NETLIST) $kit] $common $offset_waves]]]
  foreach name {swing offset} output $outputs {
    puts [format "converter: %s run ngspice analysis time %.1f s" $name [spice_cpu_seconds $output]]
  }

  puts [exec $python [file join $here converter_edges.py] swing $swing_waves --vdd $vdd \
    --period-ps [expr {$period * 1e12}] --step-ps [expr {$step_period * $period * 1e12}] \
    --chains $swing_points --nominal $nominal 2>@stderr]
  puts [exec $python [file join $here converter_edges.py] offset $offset_waves --vdd $vdd \
    --count $samples 2>@stderr]
} message]} {
  puts stderr "converter: $message"
  exit 1
}
