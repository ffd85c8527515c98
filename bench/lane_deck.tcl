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
  set lines [list "* $title" \
    ".include $header" \
    ".include $netlist" \
    ".include $kit_cells" \
    ".include [file join $root build netlists clock_tree.spice]" \
    ".include [file join $root build netlists lane.spice]" \
    ".param ui=390.625p tstrobe=0 iref_ua=50" \
    ".option method=trap klu trtol=28"]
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
  lappend lines {*}[lane_start $netlist $codes [lindex [prbs7_bits [lindex $seeds 0] 1] 0]]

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

# ----------------------------------------------------------------------------
# Start of the lane
# ----------------------------------------------------------------------------
# At t = 0 the 0 and 90 degree strobe legs are low and their complements
# high, so a clock of phase code p starts high for p from 49 to 111. At 48
# and 112 its converter is balanced and starts low. Every sampler sees the
# victim's first bit at the pad, so every sampler latch and retimer flip-flop
# holds that bit, the StrongARM's losing side high. The divider holds 0, its
# flip-flops' inputs then at 1, with the master latch holding or following as
# its clock D0 starts. In the kit flip-flop net6 and net4 are the master latch
# and net5 and net2 the slave, net5 at Q.
#
# The latches are held by .ic, which binds while the transient's operating
# point is found and is released at its first step. As .nodeset they were
# lost: ngspice's direct Newton fails on the lane, and gmin stepping drops the
# nodesets after its first step, which left latches undecided. Worse, at slow
# -40 C with D, L and R at 115, 100 and 1 the latch and flip-flop nodesets
# made every method fail (hand .op runs of the lane deck, schematic).
proc lane_start {netlist codes bit} {
  set code_d [lindex $codes 0]
  set one  "{vdd}"
  set zero 0

  # converter outputs by phase code, each with its complement
  set d0_high [clock_starts_high $code_d]
  set lines [list ".nodeset [join [converter_starts $codes xlane.]]"]

  # sampler latches
  set q  [expr {$bit ? $one : $zero}]
  set qb [expr {$bit ? $zero : $one}]
  set losing [expr {$bit ? "o2" : "o1"}]
  foreach sampler {d0 d1 d2 d3 e0 e1 e2 e3 l r} {
    lappend lines [format ".ic v(xlane.s%s)=%s v(xlane.s%sb)=%s v(xlane.xs_%s.%s)=%s" \
      $sampler $q $sampler $qb $sampler $losing $one]
  }

  # retimer and divider flip-flops
  foreach instance {xrt_d xrt_e xdiv} cell {data_retimer edge_retimer clock_divider} {
    if {$cell eq "clock_divider"} {
      set state [list net5 $zero net2 $one net4 [expr {$d0_high ? $zero : $one}] \
        net6 [expr {$d0_high ? $one : $zero}]]
    } else {
      set state [list net5 $q net2 $qb net4 $q net6 $qb]
    }
    foreach flop [flip_flops $netlist $cell] {
      set starts {}
      foreach {node level} $state { lappend starts "v(xlane.$instance.$flop.$node)=$level" }
      lappend lines ".ic [join $starts]"
    }
  }
  return $lines
}

# Kit flip-flop instances of a cell in the netlist, in lower case as ngspice
# names them
proc flip_flops {netlist cell} {
  set fh [open $netlist]
  set text [read $fh]
  close $fh
  set text [regsub -all {\n\+} $text " "]
  set inside 0
  set found {}
  foreach line [split $text \n] {
    if {[regexp -nocase "^\\.subckt\\s+$cell\\s" $line]} {
      set inside 1
    } elseif {$inside && [regexp -nocase {^\.ends} $line]} {
      break
    } elseif {$inside && [regexp -nocase {^(x\S+)\s.*\ssg13g2_dfrbp_1\s*$} $line -> name]} {
      lappend found [string tolower $name]
    }
  }
  if {[llength $found] == 0} {
    error "lane start: $netlist holds no kit flip-flop in $cell"
  }
  return $found
}
