#!/usr/bin/env tclsh
# ============================================================================
# assemble.tcl : writes an xschem schematic and symbol from a cell list
# ============================================================================
#
# usage: tclsh cells/assemble.tcl cells/NAME.cell
#
# Every device pin is tied to a net label at its own pin point, so the
# schematic netlists exactly as the list reads. The reason beside each device
# in the list is placed as text beside the device.

set here [file dirname [file normalize [info script]]]
set pdk  $env(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem
set search [list $here $pdk/sg13g2_pr $pdk/sg13g2_stdcells /usr/local/share/xschem/xschem_library/devices]
foreach dir {/usr/share/xschem/xschem_library/devices} {
  if {[file isdir $dir]} { lappend search $dir }
}

# ----------------------------------------------------------------------------
# symbol reading
# ----------------------------------------------------------------------------
proc symbol_file {name} {
  global search pdk here
  foreach dir $search {
    set path [file join $dir $name.sym]
    if {[file exists $path]} { return $path }
  }
  error "no symbol $name.sym on the search path"
}

proc symbol_reference {name path} {
  global pdk here
  if {[string first $pdk/ $path] == 0} {
    return [string range $path [string length $pdk/] end]
  }
  if {[file dirname $path] eq $here} { return $name.sym }
  return [file tail $path]
}

# pin name -> {x y}, in symbol order
proc symbol_pins {path} {
  set pins {}
  set fh [open $path]
  foreach line [split [read $fh] \n] {
    if {[regexp {^B 5 (\S+) (\S+) (\S+) (\S+) \{(.*)\}} $line -> x1 y1 x2 y2 attrs]} {
      if {[regexp {name=(\S+)} $attrs -> pin]} {
        dict set pins $pin [list [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]]
      }
    }
  }
  close $fh
  return $pins
}

# ----------------------------------------------------------------------------
# cell list reading
# ----------------------------------------------------------------------------
proc read_cell {path} {
  set cell {name {} banner {} ports {} items {}}
  set fh [open $path]
  set lines [split [read $fh] \n]
  close $fh
  set pending {}
  foreach raw $lines {
    set line [string trim $raw]
    if {$line eq ""} continue
    if {[string match "\\* ===*" $line]} continue
    if {[regexp {^\* (\S+\.cell) : (.*)$} $line -> file text]} {
      dict set cell banner $text
      continue
    }
    if {[string index $line 0] eq "*"} {
      dict lappend cell items [list label [string trim [string range $line 1 end]]]
      continue
    }
    if {[regexp {^\.cell\s+(\S+)} $line -> name]} {
      dict set cell name $name
      continue
    }
    if {[regexp {^\.port\s+(\S+)\s+(in|out|inout)} $line -> port dir]} {
      dict lappend cell ports [list $port $dir]
      continue
    }
    set reason ""
    set at [string first "\$" $line]
    if {$at >= 0} {
      set reason [string trim [string range $line [expr {$at + 1}] end]]
      set line [string trim [string range $line 0 [expr {$at - 1}]]]
    }
    set words [regexp -all -inline {\S+} $line]
    set inst [lindex $words 0]
    set sym  [lindex $words 1]
    set pairs {}
    foreach word [lrange $words 2 end] {
      if {![regexp {^([^=]+)=(.*)$} $word -> key value]} {
        error "$path: '$word' in '$raw' is not key=value"
      }
      lappend pairs $key $value
    }
    dict lappend cell items [list device $inst $sym $pairs $reason]
  }
  if {[dict get $cell name] eq ""} { error "$path has no .cell line" }
  return $cell
}

# ----------------------------------------------------------------------------
# symbol writing
# ----------------------------------------------------------------------------
proc write_symbol {cell path} {
  set name  [dict get $cell name]
  set ports [dict get $cell ports]
  set left {}
  set right {}
  foreach port $ports {
    lassign $port pin dir
    if {$dir eq "out"} { lappend right $port } else { lappend left $port }
  }
  set rows [expr {max([llength $left], [llength $right])}]
  set height [expr {20 * $rows + 20}]
  set fh [open $path w]
  puts $fh "v {xschem version=3.4.5 file_version=1.2}"
  puts $fh "G {}"
  puts $fh "K {type=subcircuit"
  puts $fh "format=\"@name @pinlist @symname\""
  puts $fh "template=\"name=x1\""
  puts $fh "}"
  puts $fh "V {}"
  puts $fh "S {}"
  puts $fh "E {}"
  puts $fh "L 4 -100 -20 100 -20 {}"
  puts $fh "L 4 -100 $height 100 $height {}"
  puts $fh "L 4 -100 -20 -100 $height {}"
  puts $fh "L 4 100 -20 100 $height {}"
  # pins in port order, so the netlist keeps it
  foreach port $ports {
    lassign $port pin dir
    if {$dir eq "out"} {
      set y [expr {20 * [lsearch -exact $right $port]}]
      puts $fh "B 5 117.5 [expr {$y - 2.5}] 122.5 [expr {$y + 2.5}] {name=$pin dir=$dir}"
    } else {
      set y [expr {20 * [lsearch -exact $left $port]}]
      puts $fh "B 5 -122.5 [expr {$y - 2.5}] -117.5 [expr {$y + 2.5}] {name=$pin dir=$dir}"
    }
  }
  foreach port $ports {
    lassign $port pin dir
    if {$dir eq "out"} {
      set y [expr {20 * [lsearch -exact $right $port]}]
      puts $fh "L 4 100 $y 120 $y {}"
      puts $fh "T {$pin} 95 [expr {$y - 6}] 0 1 0.2 0.2 {}"
    } else {
      set y [expr {20 * [lsearch -exact $left $port]}]
      puts $fh "L 4 -120 $y -100 $y {}"
      puts $fh "T {$pin} -95 [expr {$y - 6}] 0 0 0.2 0.2 {}"
    }
  }
  puts $fh "T {@symname} -95 -40 0 0 0.25 0.25 {}"
  puts $fh "T {@name} -95 [expr {$height + 5}] 0 0 0.2 0.2 {}"
  close $fh
}

# ----------------------------------------------------------------------------
# schematic writing
# ----------------------------------------------------------------------------
proc write_schematic {cell path generator source} {
  set fh [open $path w]
  puts $fh "v {xschem version=3.4.5 file_version=1.2}"
  puts $fh "G {}"
  puts $fh "K {}"
  puts $fh "V {}"
  puts $fh "S {}"
  puts $fh "E {}"
  puts $fh "T {[dict get $cell name] : [dict get $cell banner]} 0 -300 0 0 0.5 0.5 {}"
  puts $fh "T {Generated by $generator from $source. Edit the list, not this file.} 0 -250 0 0 0.25 0.25 {}"

  # ports
  set x 0
  foreach port [dict get $cell ports] {
    lassign $port pin dir
    set sym [dict get {in ipin out opin inout iopin} $dir]
    puts $fh "C {$sym.sym} $x -150 0 0 {name=p_$pin lab=$pin}"
    incr x 120
  }

  # devices on a grid, one row per group label; a row is as tall as its
  # tallest symbol, so no label lands on another device's pin
  set column 0
  set top 0
  set row_height 0
  set label_count 0
  foreach item [dict get $cell items] {
    if {[lindex $item 0] eq "label"} {
      if {$column > 0} {
        set top [expr {$top + $row_height + 140}]
        set row_height 0
        set column 0
      }
      puts $fh "T {[lindex $item 1]} 0 [expr {$top - 10}] 0 0 0.35 0.35 {layer=8}"
      set top [expr {$top + 60}]
      continue
    }
    lassign $item kind inst sym pairs reason
    set file [symbol_file $sym]

    # ngspice reads a subcircuit call only from a name that starts with X
    set prefixed [regexp {^(sg13_|rppd|rhigh|rsil|cap_cmim)} $sym]
    if {!$prefixed && ![string match {capa} $sym] && ![string match -nocase x* $inst]} {
      error "[dict get $cell name]: instance $inst of $sym must be named X..."
    }
    set pins [symbol_pins $file]
    set low 0
    set high 0
    dict for {pin xy} $pins {
      set low  [expr {min($low, [lindex $xy 1])}]
      set high [expr {max($high, [lindex $xy 1])}]
    }
    set x [expr {$column * 420}]
    set y [expr {$top - $low + 40}]
    set row_height [expr {max($row_height, $high - $low + 80)}]
    set attrs [list name=$inst]
    set nets {}
    foreach {key value} $pairs {
      if {[dict exists $pins $key]} {
        dict set nets $key $value
      } else {
        lappend attrs "$key=$value"
      }
    }
    dict for {pin xy} $pins {
      if {![dict exists $nets $pin]} {
        error "[dict get $cell name]: $inst ($sym) leaves pin $pin open"
      }
    }
    switch -glob -- $sym {
      sg13_lv_nmos - sg13_lv_pmos - sg13_hv_nmos - sg13_hv_pmos {
        lappend attrs model=$sym spiceprefix=X
      }
      rppd - rhigh - rsil {
        if {![dict exists $pairs body]} { lappend attrs body=vss }
        lappend attrs model=$sym spiceprefix=X b=0
      }
      cap_cmim {
        lappend attrs model=cap_cmim spiceprefix=X
      }
      sg13g2_* {
        lappend attrs prefix=sg13g2_
      }
    }
    puts $fh "C {[symbol_reference $sym $file]} $x $y 0 0 {[join $attrs " "]}"
    dict for {pin net} $nets {
      lassign [dict get $pins $pin] px py
      incr label_count
      puts $fh "C {lab_pin.sym} [expr {$x + $px}] [expr {$y + $py}] 0 0 {name=l$label_count lab=$net}"
    }
    if {$reason ne ""} {
      puts $fh "T {$reason} [expr {$x - 60}] [expr {$y + $high + 30}] 0 0 0.18 0.18 {}"
    }
    incr column
    if {$column == 6} {
      set top [expr {$top + $row_height + 140}]
      set row_height 0
      set column 0
    }
  }
  close $fh
}

foreach source $argv {
  set cell [read_cell $source]
  set dir  [file dirname $source]
  set name [dict get $cell name]
  write_symbol $cell [file join $dir $name.sym]
  write_schematic $cell [file join $dir $name.sch] cells/assemble.tcl cells/[file tail $source]
}
