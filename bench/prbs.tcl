# ============================================================================
# prbs.tcl : PRBS7 bits and PWL data sources
# ============================================================================

# x^7 + x^6 + 1, the new bit is shifted in at the bottom and sent
proc prbs7_bits {seed count} {
  if {![string is integer -strict $seed] || $seed < 1 || $seed > 127} {
    error "prbs7_bits: seed $seed is not in 1..127"
  }
  if {![string is integer -strict $count] || $count < 0} {
    error "prbs7_bits: count $count is not a bit count"
  }
  set state $seed
  set bits {}
  for {set i 0} {$i < $count} {incr i} {
    set bit [expr {(($state >> 6) ^ ($state >> 5)) & 1}]
    set state [expr {(($state << 1) | $bit) & 0x7f}]
    lappend bits $bit
  }
  return $bits
}

# PWL source behind a series resistor; ui, edge and delay in seconds.
# Each edge is centred on its bit boundary, so the 50 % crossing of bit i
# is at delay + i*ui. vdd may be a number or a SPICE expression like {vdd}.
proc prbs7_stimulus {name node seed count ui edge vdd {delay 0}} {
  set bits [prbs7_bits $seed $count]
  set source_resistance 25
  set level [expr {[lindex $bits 0] ? "$vdd" : "0"}]
  set points [list [list 0 $level]]
  set previous [lindex $bits 0]
  for {set i 1} {$i < $count} {incr i} {
    set bit [lindex $bits $i]
    if {$bit == $previous} continue
    set boundary [expr {$delay + $i * $ui}]
    set old [expr {$previous ? "$vdd" : "0"}]
    set new [expr {$bit ? "$vdd" : "0"}]
    lappend points [list [expr {$boundary - $edge / 2.0}] $old]
    lappend points [list [expr {$boundary + $edge / 2.0}] $new]
    set previous $bit
  }

  # four points a line
  set lines [list "* PRBS7 seed $seed, $count bits"]
  set text "V$name ${node}_source 0 pwl("
  set on_line 0
  foreach point $points {
    lassign $point time value
    if {$on_line == 4} {
      lappend lines $text
      set text "+"
      set on_line 0
    }
    append text " [format %.4fp [expr {$time * 1e12}]] $value"
    incr on_line
  }
  lappend lines "$text )"
  lappend lines "R$name ${node}_source $node $source_resistance"
  return [dict create lines [join $lines \n] bits $bits]
}

proc prbs7_source {name node seed count ui edge vdd {delay 0}} {
  return [dict get [prbs7_stimulus $name $node $seed $count $ui $edge $vdd $delay] lines]
}

# command line: the SPICE lines of one source
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
  if {[llength $argv] < 7 || [llength $argv] > 8} {
    puts stderr "usage: tclsh prbs.tcl name node seed count ui edge vdd ?delay?"
    exit 1
  }
  puts [prbs7_source {*}$argv]
}
