#!/usr/bin/env tclsh
# ============================================================================
# dac.tcl : rotator DAC weights over quadrant 0 at DC
# ============================================================================

set here [file dirname [file normalize [info script]]]
source [file join $here clock_tree.tcl]

# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------
# Pair a's buffer has equal inputs and pair b's sees 20 mV, so every slice
# pair on b, sized with its unit, passes the same share of its unit's current
# and the rotator's differential output follows the current on pair b. A
# larger input would pull the output low enough to starve the units.
# The codes step through quadrant 0 and end on code 32, where every unit is
# on pair b, and each code is read at the end of its hold.
set dac_hold  1e-9
set dac_codes {}
for {set code 0} {$code <= 32} {incr code} { lappend dac_codes $code }

proc dac_deck {title includes vdd} {
  global dac_hold dac_codes
  set lines [list "* $title"]
  foreach include $includes { lappend lines ".include $include" }
  lappend lines ".option method=trap klu" \
    "Vsup   vsup   0  {vdd}" \
    "Iref   vsup   iref 50u" \
    ".nodeset v(iref)=0.5" \
    "Vas    as     0  {vdd-0.3}" \
    "Vbp    bps    0  {vdd-0.29}" \
    "Vbn    bns    0  {vdd-0.31}" \
    "Ras    as     sa0  50" \
    "Ras2   as     sa180 50" \
    "Rbp    bps    sb0  50" \
    "Rbn    bns    sb180 50" \
    "Xbias  iref vbn vsup 0 bias_gen" \
    "Xbufa  sa0 sa180 ap an vbn vsup 0 cml_buffer" \
    "Xbufb  sb0 sb180 bp bn vbn vsup 0 cml_buffer"
  set pins [list ap an bp bn]
  for {set bit 0} {$bit < 31} {incr bit} { lappend pins t$bit }
  lappend pins par sa sb outp outn vbn vsup 0
  lappend lines "Xrot   [join $pins] phase_rotator" \
    "Xload1 outp outn outp outn m1p m1n vbn vsup 0 clock_mixer" \
    "Xload2 outp outn outp outn m2p m2n vbn vsup 0 clock_mixer"

  # controls, one code a hold
  lappend lines [control_sources "" $dac_codes [lmap code $dac_codes {expr {$code * $dac_hold}}] $vdd]
  foreach code $dac_codes {
    set at [expr {($code + 1) * $dac_hold - 20e-12}]
    foreach node {outp outn} {
      lappend lines [format ".meas tran %s_%d find v(%s) at=%.4fp" $node $code $node [expr {$at * 1e12}]]
    }
  }
  lappend lines [format ".tran 10p %.4fp" [expr {[llength $dac_codes] * $dac_hold * 1e12}]] ".end"
  return [join $lines \n]
}

# ----------------------------------------------------------------------------
# Bench, when run as a script
# ----------------------------------------------------------------------------
if {[file normalize [info script]] ne [file normalize $argv0]} return
signoff_environment dac
set rundir [file normalize $env(SIGNOFF_DIR)]
puts "dac: corner $env(SIGNOFF_CORNER), vdd $env(SIGNOFF_VDD) V, temperature $env(SIGNOFF_TEMP) C"
puts "dac: phase_rotator, bias_gen, cml_buffer and clock_mixer from $env(SIGNOFF_NETLIST); figures from one ngspice run of these netlists"

if {[catch {
  write_spiceinit $rundir
  write_kit_cells [file join $rundir kit_cells.spice] $env(SIGNOFF_NETLIST)
  set output [run_spice $rundir dac [dac_deck "rotator DAC over quadrant 0" \
    [list $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST) [file join $rundir kit_cells.spice]] $env(SIGNOFF_VDD)]]
  set table [file join $rundir dac_outputs.txt]
  set fh [open $table w]
  puts $fh "code out_v"
  foreach code $dac_codes {
    puts $fh [format "%d %.6f" $code [expr {[measure $output outp_$code] - [measure $output outn_$code]}]]
  }
  close $fh
  puts [string trim [exec [python_command] [file join $here dac_weights.py] $table 2>@stderr]]
} message]} {
  puts stderr "dac: $message"
  exit 1
}
