# ============================================================================
# lane_deck.tcl : whole transistor lane deck of one PRBS7 segment
# ============================================================================

# The three lines carry PRBS7 from their seeds, bit 0 at data_start. Returns
# the deck; the sent victim bits go to sent_path and the waveforms to
# waves_path.
proc lane_deck {title header netlist kit_cells root vdd codes seeds bits data_start sent_path waves_path} {
  set ui   390.625e-12
  set edge 30e-12
  lassign $codes code_d code_l code_r

  # Truncation error sets the lane's time step. At trtol 14 the first 25 ns
  # of the typical lane took 14 % fewer time points than at the default 7,
  # and moved the pad's crossings of VREF by 0.7 ps and the clock and
  # retimer edges by 3 ps at most. At trtol 28 its first 16 ns took 17 %
  # fewer than at 14, and the pad's crossings moved by 1.1 ps, the word
  # clock's by 1.6 ps and the retimer outputs' by 1.5 ps at most.
  # A gmin of 0.1 nS lets the operating point converge at slow -40 C, where
  # the default's gmin and source stepping failed; it draws 0.1 nA a volt.
  set lines [list "* $title" \
    ".include $header" \
    ".include $netlist" \
    ".include $kit_cells" \
    ".include [file join $root build netlists clock_tree.spice]" \
    ".include [file join $root build netlists lane.spice]" \
    ".param ui=390.625p tstrobe=0 iref_ua=50" \
    ".option method=trap klu trtol=28" \
    ".option gmin=1e-10"]
  foreach file {channel.sp pad_esd.sp environment.sp} {
    lappend lines ".include [file join $root bench $file]"
  }

  # data sources
  foreach name {victim left right} seed $seeds {
    lappend lines [prbs7_source Vdata_$name data_${name}_in $seed $bits $ui $edge $vdd $data_start]
  }
  set fh [open $sent_path w]
  puts $fh [join [prbs7_bits [lindex $seeds 0] $bits] ""]
  close $fh

  # rotator codes
  foreach prefix {d l r} code [list $code_d $code_l $code_r] {
    lappend lines [rotator_sources $prefix $code $vdd]
  }

  # lane top
  set pins [list rxpad vref s0 s90 s180 s270 iref]
  foreach prefix {d l r} {
    for {set bit 0} {$bit < 31} {incr bit} { lappend pins ${prefix}t$bit }
    lappend pins ${prefix}par ${prefix}sa ${prefix}sb
  }
  for {set bit 0} {$bit < 8} {incr bit} { lappend pins q$bit }
  for {set bit 0} {$bit < 4} {incr bit} { lappend pins qe$bit }
  lappend pins ql qr ck320 ck160 vdd_rx vss_rx
  lappend lines "Xlane [join $pins] lane"

  # run and waveforms
  set stop [expr {$data_start + $bits * $ui}]
  set vectors [list v(rxpad) v(vref) v(ck320) v(ck160)]
  for {set bit 0} {$bit < 8} {incr bit} { lappend vectors v(q$bit) }
  for {set bit 0} {$bit < 4} {incr bit} { lappend vectors v(qe$bit) }
  lappend vectors v(ql) v(qr) v(vdd_rx_package) i(Vrx) v(vddq) driver_current
  lappend lines ".tran 20p [format %.5e $stop] 0 20p"
  lappend lines ".control" "set wr_singlescale" "set wr_vecnames" "option numdgt=7" "run" "rusage all"
  # the driver's ammeter reads current into the driver, so flip it to a source's sign
  lappend lines "let driver_current = -i(Vdrv_victim)"
  lappend lines "wrdata $waves_path [join $vectors]" ".endc" ".end"
  return [join $lines \n]
}
