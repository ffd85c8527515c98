# ============================================================================
# phase_rotator.tcl : Magic drawing of the 32-unit phase rotator
# ============================================================================
#
# magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/phase_rotator.tcl

set root [file normalize [file join [file dirname [info script]] ..]]
set out  $root/build/layout
file mkdir $out
cd $out

# ----------------------------------------------------------------------------
# Sizes from the cell list
# ----------------------------------------------------------------------------
# Every device line of cells/phase_rotator.cell gives its pins and sizes, so
# the drawing follows the widths that the cell generator last wrote.
set devices {}
set handle [open $root/cells/phase_rotator.cell]
foreach line [split [read $handle] \n] {
  if {![regexp {^[A-Z]\w*\s} $line]} continue
  set words [split [string trim [lindex [split $line \$] 0]]]
  set words [lsearch -all -inline -not $words {}]
  set pins {}
  set size {}
  foreach word [lrange $words 2 end] {
    lassign [split $word =] key value
    if {$key in {w l ng m value}} {
      dict set size $key [string trimright $value u]
    } else {
      dict set pins $key $value
    }
  }
  lappend devices [list [lindex $words 1] $pins $size]
}
close $handle

# size of the device of this model whose pins include all those given
proc sized {model wanted} {
  foreach device $::devices {
    lassign $device kind pins size
    if {$kind ne $model} continue
    set match 1
    dict for {key value} $wanted {
      if {![dict exists $pins $key] || [dict get $pins $key] ne $value} { set match 0; break }
    }
    if {$match} { return $size }
  }
  error "phase_rotator.cell has no $model with $wanted"
}

# Source fingers, finger width and length, switch and slice width and
# length of one unit
proc unit_sizes {name} {
  set source [sized sg13_lv_nmos [list D c$name G vbd]]
  set switch [sized sg13_lv_nmos [list D xa$name S c$name]]
  set slice  [sized sg13_lv_nmos [list G ap S xap$name]]
  set ng [dict get $source ng]
  return [list $ng [expr {[dict get $source w] / $ng}] [dict get $source l] \
    [dict get $switch w] [dict get $switch l] [dict get $slice w] [dict get $slice l]]
}

set units {}
for {set j 0} {$j < 31} {incr j} { lappend units $j }
lappend units par

# ----------------------------------------------------------------------------
# Drawing primitives, in um on the 5 nm grid
# ----------------------------------------------------------------------------
proc snap {value} { return [format %.3f [expr {round($value * 200.0) / 200.0}]] }

proc rect {layer x1 y1 x2 y2} {
  box values [snap [expr {min($x1, $x2)}]] [snap [expr {min($y1, $y2)}]] \
             [snap [expr {max($x1, $x2)}]] [snap [expr {max($y1, $y2)}]]
  paint $layer
}

# wires by centre line and width
proc vwire {layer x y1 y2 {width 0.2}} {
  rect $layer [expr {$x - $width / 2}] $y1 [expr {$x + $width / 2}] $y2
}
proc hwire {layer x1 x2 y {width 0.3}} {
  rect $layer $x1 [expr {$y - $width / 2}] $x2 [expr {$y + $width / 2}]
}

# Via1 with 0.05 um of metal above and below the cut
proc via1 {x y {m1width 0.26}} {
  rect metal1 [expr {$x - $m1width / 2}] [expr {$y - 0.15}] [expr {$x + $m1width / 2}] [expr {$y + 0.15}]
  rect metal2 [expr {$x - 0.1}] [expr {$y - 0.15}] [expr {$x + 0.1}] [expr {$y + 0.15}]
  rect via1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# Via2 onto a bus, the Metal2 widened to its minimum area
proc via2 {x y {m2wide 0}} {
  if {$m2wide} {
    rect metal2 [expr {$x - 0.25}] [expr {$y - 0.15}] [expr {$x + 0.25}] [expr {$y + 0.15}]
  } else {
    rect metal2 [expr {$x - 0.1}] [expr {$y - 0.15}] [expr {$x + 0.1}] [expr {$y + 0.15}]
  }
  rect metal3 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
  rect via2 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# Metal1 to a Metal3 bus in one stack
proc stack {x y} {
  rect metal1 [expr {$x - 0.13}] [expr {$y - 0.15}] [expr {$x + 0.13}] [expr {$y + 0.15}]
  rect metal2 [expr {$x - 0.25}] [expr {$y - 0.15}] [expr {$x + 0.25}] [expr {$y + 0.15}]
  rect via1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
  via2 $x $y 1
}

proc text {name layer x y} {
  box values [snap $x] [snap $y] [snap $x] [snap $y]
  label $name c $layer
}

# ----------------------------------------------------------------------------
# Devices from the kit's generators
# ----------------------------------------------------------------------------
# One generated cell for each set of sizes, placed by its origin. A MOSFET
# has its diffusion centre 0.095 um below its origin with the gate contact on
# top (0.095 um above with it below), its gate contact 0.14 um off the
# diffusion and its contact strips L/2 + 0.19 um either side of the gate.
set made {}
proc device {type x y args} {
  set parameters [sg13g2::${type}_defaults]
  foreach {key value} $args { dict set parameters $key $value }
  set key [list $type $parameters]
  if {![dict exists $::made $key]} {
    box values 0 0 0 0
    magic::gencell sg13g2::$type scratch {*}$parameters
    dict set ::made $key [instance list celldef scratch]
    select cell scratch
    delete
  }
  getcell [dict get $::made $key] child 0 0 parent [snap $x] [snap $y]
  select clear
}

set mos {guard 0 viasrc 0 viadrn 0 viagate 0}

# an NMOS with its gate contact on top and its diffusion from bottom up
proc nmos {x bottom w l {nf 1}} {
  device sg13_lv_nmos $x [expr {$bottom + $w / 2.0 + 0.095}] \
    {*}$::mos w $w l $l nf $nf topc 1 botc 0
}

# the same with the diffusion hanging from top
proc nmos_top {x top w l {nf 1}} {
  device sg13_lv_nmos $x [expr {$top - $w / 2.0 + 0.095}] \
    {*}$::mos w $w l $l nf $nf topc 1 botc 0
}

# contact strip of a drawn MOSFET: x of its centre for side -1 or +1
proc strip {x l side} { return [expr {$x + $side * ($l / 2.0 + 0.19)}] }

# ----------------------------------------------------------------------------
# Floor plan
# ----------------------------------------------------------------------------
# Each unit is a column of pitch 12 um. From the bottom: the source, the pair
# switches with the unit's inverter between them, the sign switches, the
# clamps in an n-well band, and the eight slices. Buses run along the row on
# Metal5 (gates), Metal3 (controls, outputs) or Metal1 (vss, vdd, vbd).
set pitch 12.0

set source_max 0.0
set switch_max 0.0
set slice_max  0.0
foreach unit $units {
  set source [sized sg13_lv_nmos [list D c$unit G vbd]]
  set switch [sized sg13_lv_nmos [list D xa$unit S c$unit]]
  set slice  [sized sg13_lv_nmos [list G ap S xap$unit]]
  set source_max [expr {max($source_max, [dict get $source w] / [dict get $source ng])}]
  set switch_max [expr {max($switch_max, [dict get $switch w])}]
  set slice_max  [expr {max($slice_max, [dict get $slice w])}]
}
# The column holds any widths; lengths, fingers and the clamp are as drawn.
set clamp [sized sg13_lv_pmos {D xa0}]
if {[dict get $clamp w] != 0.15 || [dict get $clamp l] != 0.13} {
  error "the clamps are drawn as 0.15/0.13 um dogbones"
}
foreach unit $units {
  set source [sized sg13_lv_nmos [list D c$unit G vbd]]
  set switch [sized sg13_lv_nmos [list D xa$unit S c$unit]]
  set slice  [sized sg13_lv_nmos [list G ap S xap$unit]]
  if {[dict get $source ng] != 2 || [dict get $switch l] != 0.13 || [dict get $slice l] != 0.2} {
    error "unit $unit: the column is drawn for 2 source fingers, 0.13 um switches and 0.2 um slices"
  }
  if {[dict get $slice w] < 0.45} { error "unit $unit: a slice under 0.45 um has no room for its drain via" }
}

# levels
set rail_low   0.8                                        ;# top of the lower vss rail
set y_source   [expr {$rail_low + 0.9 + $source_max}]    ;# source diffusion top
set y_vbd      [expr {$y_source + 0.29}]                 ;# vbd bus centre
set y_pair     [expr {$y_source + 1.3}]                  ;# pair switch diffusion bottom
set y_inverter [expr {$y_pair + 0.3}]                    ;# unit inverter origin
set y_sign     [expr {$y_pair + $switch_max + 1.3}]      ;# sign switch diffusion bottom
set y_track    [expr {$y_sign + $switch_max + 0.75}]     ;# first control track
foreach bus {sa san sb sbn} {
  set track($bus) $y_track
  set y_track [expr {$y_track + 0.6}]
}
set y_clamp    [expr {$track(sbn) + 1.0}]                ;# clamp origin
set y_vdd      [expr {$y_clamp + 1.05}]                  ;# vdd rail centre
set y_nwell    [list [expr {$y_clamp - 0.5}] [expr {$y_clamp + 1.6}]]
set y_slice    [expr {$y_clamp + 2.2}]                   ;# slice diffusion bottom
# Each pair sits alone between grounded shields at one spacing. The
# outputs run on Metal3 one step above and below the drain taps, the gate
# pairs on Metal5, a above the slices and b below.
set bus_pitch  2.0
set y_drain    [expr {$y_slice + 0.3}]                   ;# drain tap level
set y_gate     [expr {$y_slice + $slice_max + 0.85}]     ;# gate tap level
set track(outp) [expr {$y_drain + 1.0}]
set track(outn) [expr {$y_drain - 1.0}]
set track(ap)  [expr {$track(outp) + $bus_pitch}]
set track(an)  [expr {$track(outp) + 2 * $bus_pitch}]
set track(bp)  [expr {$track(outn) - $bus_pitch}]
set track(bn)  [expr {$track(outn) - 2 * $bus_pitch}]
set shields    [list $track(outp) $track(outn) [expr {$track(an) + $bus_pitch}] \
                     [expr {$track(bn) - $bus_pitch}]]
set rail_high  [expr {$track(an) + $bus_pitch - 0.6}]    ;# bottom of the upper vss rail
set height     [expr {$rail_high + 0.8}]

# x of the parts within a unit
set x_source  6.0
set x_pair    {a 2.5 b 9.5}
set x_sign    {ap 1.0 an 4.0 bp 8.0 bn 11.0}
set x_clamp   {a 2.5 b 9.5 ap 1.0 an 4.0 bp 8.0 bn 11.0}
set x_inv     5.28
set x_tn      3.0      ;# tn riser
set x_t       9.0      ;# t riser
set x_vss_inv 4.62     ;# inverter ground down to the source
set x_vdd_inv 6.0      ;# inverter supply up to the vdd rail
# sign control stacks, clear of the risers
set x_control {ap 1.6 an 3.6 bp 7.15 bn 10.4}
# slices: x, its node, gate bus, drain bus, side of its node strip
set slices {
  0.75  ap ap outn  1   2.25  ap an outp -1
  3.75  an ap outp  1   5.25  an an outn -1
  6.75  bp bp outn  1   8.25  bp bn outp -1
  9.75  bn bp outp  1  11.25  bn bn outn -1
}

# ----------------------------------------------------------------------------
# One unit
# ----------------------------------------------------------------------------
proc unit {x0 name} {
  global y_source y_pair y_inverter y_sign y_clamp y_vdd y_slice rail_low track y_drain y_gate
  global x_source x_pair x_sign x_clamp x_inv x_tn x_t x_vss_inv x_vdd_inv x_control slices

  set clamp  [sized sg13_lv_pmos [list D xa$name]]
  lassign [unit_sizes $name] ng ws ls ww lw wl ll

  # source, its outer strips down to the vss rail and its drain up to c
  set xs [expr {$x0 + $x_source}]
  nmos_top $xs $y_source $ws $ls $ng
  foreach side {-1 1} {
    vwire metal1 [expr {$xs + $side * 2 * ($ls / 2.0 + 0.19)}] 0 [expr {$y_source - $ws + 0.1}] 0.26
  }
  via1 $xs [expr {$y_source - 0.25}]
  vwire metal2 $xs [expr {$y_source - 0.25}] [expr {$y_pair - 0.45}]
  via1 $xs [expr {$y_pair - 0.45}]

  # pair switches on the c bar
  set xa [expr {$x0 + [dict get $x_pair a]}]
  set xb [expr {$x0 + [dict get $x_pair b]}]
  nmos $xa $y_pair $ww $lw
  nmos $xb $y_pair $ww $lw
  set c_a [strip $xa $lw 1]
  set c_b [strip $xb $lw -1]
  rect metal1 [expr {$c_a - 0.13}] [expr {$y_pair - 0.6}] [expr {$c_b + 0.13}] [expr {$y_pair - 0.3}]
  foreach x [list $c_a $c_b] { vwire metal1 $x [expr {$y_pair - 0.45}] [expr {$y_pair + 0.1}] 0.26 }
  set node(a) [strip $xa $lw -1]
  set node(b) [strip $xb $lw 1]
  foreach pair {a b} {
    via1 $node($pair) [expr {$y_pair + $ww - 0.25}]
  }

  # pair gates out to the tn and t risers
  set pad [expr {$y_pair + $ww + 0.29}]
  rect metal1 [expr {$xa - 0.13}] [expr {$y_pair + $ww + 0.14}] [expr {$x0 + $x_tn + 0.13}] [expr {$y_pair + $ww + 0.44}]
  rect metal1 [expr {$x0 + $x_t - 0.13}] [expr {$y_pair + $ww + 0.14}] [expr {$xb + 0.13}] [expr {$y_pair + $ww + 0.44}]
  via1 [expr {$x0 + $x_tn}] $pad
  via1 [expr {$x0 + $x_t}] $pad

  # inverter t -> tn between the pair switches
  set xi [expr {$x0 + $x_inv}]
  getcell sg13g2_inv_1 child 0 0 parent [snap $xi] [snap $y_inverter]
  select clear
  set y_y [expr {$y_inverter + 2.9}]
  set y_a [expr {$y_inverter + 1.685}]
  via1 [expr {$xi + 0.97}] $y_y 0.23
  hwire metal2 [expr {$x0 + $x_tn - 0.1}] [expr {$xi + 1.07}] $y_y
  via1 [expr {$xi + 0.465}] $y_a
  hwire metal2 [expr {$xi + 0.365}] [expr {$x0 + $x_t + 0.1}] $y_a
  text [expr {$name eq "par" ? "par" : "t$name"}] metal2 [expr {$xi + 0.8}] $y_a
  vwire metal2 [expr {$x0 + $x_tn}] [expr {min($y_y, $pad)}] [expr {$y_clamp - 0.45}]
  vwire metal2 [expr {$x0 + $x_t}] [expr {min($y_a, $pad)}] [expr {$y_clamp - 0.45}]
  # inverter ground to the source strip, supply to the vdd rail
  rect metal1 [expr {$x0 + $x_vss_inv - 0.13}] [expr {$y_inverter - 0.22}] $xi [expr {$y_inverter + 0.22}]
  via1 [expr {$x0 + $x_vss_inv}] $y_inverter
  vwire metal2 [expr {$x0 + $x_vss_inv}] [expr {$y_source - 0.25}] $y_inverter
  via1 [expr {$x0 + $x_vss_inv}] [expr {$y_source - 0.25}]
  via1 [expr {$x0 + $x_vdd_inv}] [expr {$y_inverter + 3.78}]
  vwire metal2 [expr {$x0 + $x_vdd_inv}] [expr {$y_inverter + 3.78}] $y_vdd
  via1 [expr {$x0 + $x_vdd_inv}] $y_vdd

  # sign switches on the xa and xb bars
  foreach {pair first second} {a ap an b bp bn} {
    set x1 [expr {$x0 + [dict get $x_sign $first]}]
    set x2 [expr {$x0 + [dict get $x_sign $second]}]
    set in1 [strip $x1 $lw 1]
    set in2 [strip $x2 $lw -1]
    nmos $x1 $y_sign $ww $lw
    nmos $x2 $y_sign $ww $lw
    rect metal1 [expr {$in1 - 0.13}] [expr {$y_sign - 0.6}] [expr {$in2 + 0.13}] [expr {$y_sign - 0.3}]
    foreach x [list $in1 $in2] { vwire metal1 $x [expr {$y_sign - 0.45}] [expr {$y_sign + 0.1}] 0.26 }
    via1 $node($pair) [expr {$y_sign - 0.45}]
    set node($first)  [strip $x1 $lw -1]
    set node($second) [strip $x2 $lw 1]
  }
  foreach side {ap an bp bn} {
    via1 $node($side) [expr {$y_sign + $ww - 0.25}]
  }

  # sign gates up to their clamps, and over to their buses
  foreach {side bus} {ap sa an san bp sb bn sbn} {
    set x [expr {$x0 + [dict get $x_sign $side]}]
    set xc [expr {$x0 + [dict get $x_control $side]}]
    vwire metal1 $x [expr {$y_sign + $ww + 0.14}] [expr {$y_clamp - 0.155}] 0.26
    rect metal1 [expr {min($x, $xc) - 0.13}] [expr {$track($bus) - 0.15}] [expr {max($x, $xc) + 0.13}] [expr {$track($bus) + 0.15}]
    stack $xc $track($bus)
  }

  # clamps: drain on the node riser, source up to the vdd rail; a 0.15 um
  # dogbone has its contact strips 0.285 um off the gate, not L/2 + 0.19
  foreach {side riser} {a tn b t ap - an - bp - bn -} {
    set x [expr {$x0 + [dict get $x_clamp $side]}]
    device sg13_lv_pmos $x $y_clamp {*}$::mos w [dict get $clamp w] l [dict get $clamp l] topc 0 botc 1
    set drain [expr {$node($side) < $x ? -1 : 1}]
    set supply [expr {$x - $drain * 0.285}]
    via1 $node($side) [expr {$y_clamp + 0.255}]
    vwire metal1 $supply [expr {$y_clamp + 0.055}] $y_vdd 0.26
    if {$riser ne "-"} {
      set xr [expr {$x0 + ($riser eq "tn" ? $x_tn : $x_t)}]
      rect metal1 [expr {min($x, $xr) - 0.13}] [expr {$y_clamp - 0.6}] [expr {max($x, $xr) + 0.13}] [expr {$y_clamp - 0.3}]
      rect metal1 [expr {$x - 0.13}] [expr {$y_clamp - 0.6}] [expr {$x + 0.13}] [expr {$y_clamp - 0.155}]
      via1 $xr [expr {$y_clamp - 0.45}]
    }
  }
  foreach side {a b} {
    vwire metal2 $node($side) [expr {$y_pair + $ww - 0.25}] [expr {$y_clamp + 0.255}]
  }

  # slices on their node bars, drains and gates up to the buses
  foreach side {ap an bp bn} {
    set low($side) $node($side)
    set high($side) $node($side)
    vwire metal2 $node($side) [expr {$y_sign + $ww - 0.25}] [expr {$y_slice - 0.45}]
    via1 $node($side) [expr {$y_slice - 0.45}]
  }
  foreach {x side gate drain inside} $slices {
    set x [expr {$x0 + $x}]
    nmos $x $y_slice $wl $ll
    set in [strip $x $ll $inside]
    set out [strip $x $ll [expr {-$inside}]]
    set low($side) [expr {min($low($side), $in)}]
    set high($side) [expr {max($high($side), $in)}]
    vwire metal1 $in [expr {$y_slice - 0.45}] [expr {$y_slice + 0.1}] 0.26
    # drain: one step on Metal3 to its bus
    via1 $out $y_drain
    via2 $out $y_drain 1
    vwire metal3 $out $y_drain $track($drain)
    # gate: across both buses of its pair, so that the two taps are alike
    set xc $x
    vwire metal1 $x [expr {$y_slice + $wl + 0.14}] $y_gate 0.26
    via1 $xc $y_gate
    if {$gate in {ap an}} {
      vwire metal2 $xc $y_gate $track(an)
      cut $xc $track($gate) 2 5
    } else {
      cut $xc $y_gate 2 4
      vwire metal4 $xc $track(bn) $y_gate
      cut $xc $track($gate) 4 5
    }
  }
  foreach side {ap an bp bn} {
    rect metal1 [expr {$low($side) - 0.13}] [expr {$y_slice - 0.6}] [expr {$high($side) + 0.13}] [expr {$y_slice - 0.3}]
  }
}

# ----------------------------------------------------------------------------
# Dummy unit: the same n-channel devices, every terminal on vss
# ----------------------------------------------------------------------------
# Each device is covered by one Metal1 plate over its contacts, so drain,
# gate and source are one net and the match drops it. The source sits 0.5 um
# low, clear of the vbd bus, and a Metal2 spine ties the plates to both rails.
proc dummy {x0} {
  global y_source y_pair y_sign y_slice rail_low rail_high x_source x_pair x_sign slices
  lassign [unit_sizes 0] ng ws ls ww lw wl ll
  set spine [expr {$x0 + $x_source}]

  set top [expr {$y_source - 0.5}]
  nmos_top $spine $top $ws $ls $ng
  set half [expr {$ls + 0.51}]
  rect metal1 [expr {$spine - $half}] 0 [expr {$spine + $half}] [expr {$top + 0.3}]
  via1 $spine [expr {$top - 1.0}]

  set rows {}
  foreach x [dict values $x_pair] { lappend rows [list [expr {$x0 + $x}] $y_pair $ww $lw] }
  foreach x [dict values $x_sign] { lappend rows [list [expr {$x0 + $x}] $y_sign $ww $lw] }
  foreach {x side gate drain inside} $slices { lappend rows [list [expr {$x0 + $x}] $y_slice $wl $ll] }
  foreach row $rows {
    lassign $row x bottom w l
    nmos $x $bottom $w $l
    set half [expr {$l / 2.0 + 0.32}]
    rect metal1 [expr {$x - $half}] [expr {$bottom + 0.07}] [expr {$x + $half}] [expr {$bottom + $w + 0.3}]
    set y_stub [expr {$bottom + $w / 2.0}]
    rect metal1 [expr {min($x, $spine) - 0.13}] [expr {$y_stub - 0.15}] [expr {max($x, $spine) + 0.13}] [expr {$y_stub + 0.15}]
    via1 $spine $y_stub
  }
  via1 $spine [expr {$rail_low / 2.0}]
  via1 $spine [expr {$rail_high + 0.4}]
  vwire metal2 $spine [expr {$rail_low / 2.0}] [expr {$rail_high + 0.4}]
}


# ----------------------------------------------------------------------------
# EXTBlock over the load resistors
# ----------------------------------------------------------------------------
# Magic writes rppd without the EXTBlock layer (111/0) that the kit's decks
# need, so a cell of that layer alone is written here as GDS and read back
# read-only, which keeps its layer. Sizes in nm: the resistor's poly grown
# by 0.18 um, as the kit's own cell has it.
proc gds_record {type data} {
  return [binary format SS [expr {[string length $data] + 4}] $type]$data
}
proc extblock_gds {path name box} {
  set stamp [binary format S12 {125 1 1 0 0 0 125 1 1 0 0 0}]
  lassign $box x1 y1 x2 y2
  set data [gds_record 0x0002 [binary format S 600]]
  append data [gds_record 0x0102 $stamp]
  append data [gds_record 0x0206 "LIB\0"]
  append data [gds_record 0x0305 [binary format H16H16 3E4189374BC6A7EF 3944B82FA09B5A53]]
  append data [gds_record 0x0502 $stamp]
  append data [gds_record 0x0606 [expr {[string length $name] % 2 ? "$name\0" : $name}]]
  append data [gds_record 0x0800 ""]
  append data [gds_record 0x0D02 [binary format S 111]]
  append data [gds_record 0x0E02 [binary format S 0]]
  append data [gds_record 0x1003 [binary format I10 [list $x1 $y1 $x2 $y1 $x2 $y2 $x1 $y2 $x1 $y1]]]
  append data [gds_record 0x1100 ""]
  append data [gds_record 0x0700 ""]
  append data [gds_record 0x0400 ""]
  set handle [open $path wb]
  puts -nonewline $handle $data
  close $handle
}

# ----------------------------------------------------------------------------
# Shared parts: sign inverters, source bias, loads and capacitors
# ----------------------------------------------------------------------------
# stacked vias from Metal1 (or Metal2) up to Metal5
proc tower {x y {from 1} {to 5}} {
  set layers {metal1 metal2 metal3 metal4 metal5}
  set cuts   {via1 via2 via3 via4}
  for {set level $from} {$level <= $to} {incr level} {
    rect [lindex $layers [expr {$level - 1}]] [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
  }
  for {set level $from} {$level < $to} {incr level} {
    rect [lindex $cuts [expr {$level - 1}]] [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
  }
}

# vias from one metal up to another with 0.3 um pads
proc cut {x y from to} {
  set layers {metal1 metal2 metal3 metal4 metal5}
  set cuts   {via1 via2 via3 via4}
  for {set level $from} {$level <= $to} {incr level} {
    rect [lindex $layers [expr {$level - 1}]] [expr {$x - 0.15}] [expr {$y - 0.25}] [expr {$x + 0.15}] [expr {$y + 0.25}]
  }
  for {set level $from} {$level < $to} {incr level} {
    rect [lindex $cuts [expr {$level - 1}]] [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
  }
}

# TopVia1 from Metal5 up to TopMetal1
proc top_via {x y} {
  rect metal5 [expr {$x - 0.4}] [expr {$y - 0.4}] [expr {$x + 0.4}] [expr {$y + 0.4}]
  rect metal6 [expr {$x - 0.85}] [expr {$y - 0.85}] [expr {$x + 0.85}] [expr {$y + 0.85}]
  rect via5 [expr {$x - 0.31}] [expr {$y - 0.31}] [expr {$x + 0.31}] [expr {$y + 0.31}]
}

proc shared {s0} {
  global y_source y_vbd y_pair y_inverter y_vdd track rail_low
  set inverter_x {0.3 2.8}

  # sign inverters sa -> san and sb -> sbn
  foreach x $inverter_x {in out} {sa san sb sbn} {
    set xi [expr {$s0 + $x}]
    getcell sg13g2_inv_1 child 0 0 parent [snap $xi] [snap $y_inverter]
    select clear
    via1 [expr {$xi + 0.465}] [expr {$y_inverter + 1.685}]
    vwire metal2 [expr {$xi + 0.465}] [expr {$y_inverter + 1.685}] $track($in)
    via2 [expr {$xi + 0.465}] $track($in)
    via1 [expr {$xi + 0.97}] [expr {$y_inverter + 2.9}] 0.23
    vwire metal2 [expr {$xi + 0.97}] [expr {$y_inverter + 2.9}] $track($out)
    via2 [expr {$xi + 0.97}] $track($out)
  }
  set x1 [expr {$s0 + [lindex $inverter_x 0] + 1.44}]
  set x2 [expr {$s0 + [lindex $inverter_x 1]}]
  rect metal1 $x1 [expr {$y_inverter - 0.22}] $x2 [expr {$y_inverter + 0.22}]
  rect metal1 $x1 [expr {$y_inverter + 3.56}] $x2 [expr {$y_inverter + 4.0}]
  rect nwell [expr {$x1 + 0.16}] [expr {$y_inverter + 1.75}] [expr {$x2 - 0.16}] [expr {$y_inverter + 4.17}]
  set xv [expr {($x1 + $x2) / 2.0}]
  via1 $xv [expr {$y_inverter + 3.78}]
  vwire metal2 $xv [expr {$y_inverter + 3.78}] $y_vdd
  via1 $xv $y_vdd

  # inverter ground down to the vss rail
  set xg [expr {$s0 + 2.3}]
  via1 $xg $y_inverter
  vwire metal2 $xg [expr {$rail_low / 2.0}] $y_inverter
  via1 $xg [expr {$rail_low / 2.0}]

  # vbd diode: gates on the vbd bus, odd strips up to it, even strips down
  set diode [sized sg13_lv_nmos {D vbd G vbd}]
  set nd [dict get $diode ng]
  set wd [expr {[dict get $diode w] / $nd}]
  set ld [dict get $diode l]
  set xd [expr {$s0 + 12.0}]
  nmos_top $xd $y_source $wd $ld $nd
  set step [expr {$ld + 0.38}]
  for {set k 0} {$k <= $nd} {incr k} {
    set x [expr {$xd + ($k - $nd / 2.0) * $step}]
    if {$k % 2} {
      via1 $x [expr {$y_source - 0.25}]
      vwire metal2 $x [expr {$y_source - 0.25}] $y_vbd
      via1 $x $y_vbd
    } else {
      vwire metal1 $x 0 [expr {$y_source - $wd + 0.1}] 0.26
    }
  }

  # bias input: vbn gate, outer strips down, middle strip up as pbias
  set input [sized sg13_lv_nmos {D pbias G vbn}]
  set ln [dict get $input l]
  set nn [dict get $input ng]
  set wn [expr {[dict get $input w] / $nn}]
  if {$nn != 2} { error "the bias input is drawn with 2 fingers" }
  set xn [expr {$s0 + 21.0}]
  set top [expr {$y_source - 0.6}]
  nmos_top $xn $top $wn $ln $nn
  foreach side {-1 1} {
    vwire metal1 [expr {$xn + $side * ($ln + 0.38)}] 0 [expr {$top - $wn + 0.1}] 0.26
  }
  rect metal1 [expr {$xn - $ln}] [expr {$top + 0.14}] [expr {$xn + $ln}] [expr {$top + 0.44}]
  text vbn metal1 $xn [expr {$top + 0.29}]
  via1 $xn [expr {$top - 0.25}]

  # mirror: two p-channel devices in their own well, gates on one bar
  set mirror [sized sg13_lv_pmos {D pbias G pbias}]
  set np [dict get $mirror ng]
  set wp [expr {[dict get $mirror w] / $np}]
  set lp [dict get $mirror l]
  if {$np != 2} { error "the mirror is drawn with 2 fingers" }
  set y_pm [expr {$y_pair + 1.0}]
  set xm2 [expr {$s0 + 8.0}]
  set xm3 [expr {$s0 + 12.0}]
  set y_bar [expr {$y_pm - 0.45}]
  foreach x [list $xm2 $xm3] {
    device sg13_lv_pmos $x [expr {$y_pm + $wp / 2.0 - 0.095}] {*}$::mos w $wp l $lp nf $np topc 0 botc 1
    foreach side {-1 1} {
      vwire metal1 [expr {$x + $side * ($lp + 0.38)}] [expr {$y_pm + 0.1}] $y_vdd 0.26
    }
    via1 $x [expr {$y_pm + $wp / 2.0}]
  }
  rect metal1 [expr {$xm2 - $lp - 0.1}] [expr {$y_pm - 0.6}] [expr {$xn + 0.13}] [expr {$y_pm - 0.3}]
  foreach x [list $xm2 $xm3] {
    rect metal1 [expr {$x - $lp - 0.1}] [expr {$y_pm - 0.6}] [expr {$x + $lp + 0.1}] [expr {$y_pm - 0.14}]
  }
  vwire metal2 $xm2 $y_bar [expr {$y_pm + $wp / 2.0}]
  via1 $xm2 $y_bar
  vwire metal2 $xn [expr {$top - 0.25}] $y_bar
  via1 $xn $y_bar
  vwire metal2 $xm3 $y_vbd [expr {$y_pm + $wp / 2.0}]
  via1 $xm3 $y_vbd
  rect nwell [expr {$xm2 - 2.2}] [expr {$y_pm - 0.9}] [expr {$xm3 + 2.2}] [expr {$y_pm + $wp + 1.2}]
  rect nsubdiff [expr {$xm2 - 1.6}] [expr {$y_pm + $wp + 0.4}] [expr {$xm3 + 1.6}] [expr {$y_pm + $wp + 0.8}]
  rect nsubdiffcont [expr {$xm2 - 1.5}] [expr {$y_pm + $wp + 0.52}] [expr {$xm3 + 1.5}] [expr {$y_pm + $wp + 0.68}]
  rect metal1 [expr {$xm2 - 1.6}] [expr {$y_pm + $wp + 0.35}] [expr {$xm3 + 1.6}] [expr {$y_pm + $wp + 0.85}]

  # MIM capacitor holding vbd, its bottom plate down to the vss rail
  set hold [sized cap_cmim {c0 vbd c1 vss}]
  set xc [expr {$s0 + 30.5}]
  set wh [dict get $hold w]
  set y_hold [expr {$rail_low + 0.8 + $wh / 2.0 + 0.6}]
  device cap_cmim $xc $y_hold w $wh l [dict get $hold l]
  set plate_hold [expr {$wh / 2.0 + 0.6}]
  rect metal5 [expr {$xc + $plate_hold - 1.6}] [expr {$rail_low / 2.0 - 0.2}] [expr {$xc + $plate_hold - 0.6}] [expr {$y_hold - $plate_hold + 0.2}]
  tower [expr {$xc + $plate_hold - 1.1}] [expr {$rail_low / 2.0}]
  # vbd top plate out to the left and down to the vbd bus
  set xt [expr {$xc - $plate_hold - 1.05}]
  rect metal6 [expr {$xt - 0.85}] [expr {$y_hold - 0.85}] [expr {$xc - $wh / 2.0 + 0.5}] [expr {$y_hold + 0.85}]
  top_via $xt $y_hold
  tower $xt $y_hold 2 5
  vwire metal2 $xt $y_hold $y_vbd
  via1 $xt $y_vbd

  # load resistors from vdd to the outputs, with their EXTBlock
  set load [sized rppd {P vdd M outp}]
  set wr [dict get $load w]
  set lr [dict get $load l]
  set y_load [expr {$y_vdd - $lr / 2.0 - 1.2}]
  foreach x {41.0 44.0} bus {outp outn} {
    set xr [expr {$s0 + $x}]
    device rppd $xr $y_load w $wr l $lr bar 0 guard 0
    getcell extblock child 0 0 parent [snap $xr] [snap $y_load]
    select clear
    set head [expr {$lr / 2.0 + 0.28}]
    rect metal1 [expr {$xr - $wr / 2.0 + 0.02}] [expr {$y_load + $head}] [expr {$xr + $wr / 2.0 - 0.02}] $y_vdd
    set riser [expr {$xr + $wr / 2.0 + 0.3}]
    hwire metal2 $xr [expr {$riser + 0.1}] [expr {$y_load - $head}]
    vwire metal2 $riser [expr {$y_load - $head}] $track($bus)
    via2 $riser $track($bus)
  }
}

# ----------------------------------------------------------------------------
# Row
# ----------------------------------------------------------------------------
# the kit's inverter, read as it is drawn
gds readonly true
gds read $env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds
set load [sized rppd {P vdd M outp}]
set grown [expr {round(([dict get $load w] / 2.0 + 0.18) * 1000)}]
set tall  [expr {round(([dict get $load l] / 2.0 + 0.43 + 0.18) * 1000)}]
extblock_gds $out/extblock.gds extblock [list -$grown -$tall $grown $tall]
gds read $out/extblock.gds

load phase_rotator
box values 0 0 0 0

set row_end [expr {$pitch * ([llength $units] + 2)}]
set last_x [expr {$pitch * ([llength $units] + 1)}]
set shared_x [expr {$row_end + 0.5}]
set cell_end [expr {$shared_x + 46.5}]

dummy 0
set x0 $pitch
foreach unit $units {
  unit $x0 $unit
  set x0 [expr {$x0 + $pitch}]
}
dummy $last_x
shared $shared_x

# vss rails with substrate ties
foreach {y1 y2} [list 0 $rail_low $rail_high $height] {
  rect metal1 0 $y1 $cell_end $y2
  rect psubdiff 0.2 [expr {$y1 + 0.2}] [expr {$cell_end - 0.2}] [expr {$y2 - 0.2}]
  rect psubdiffcont 0.3 [expr {$y1 + 0.32}] [expr {$cell_end - 0.3}] [expr {$y2 - 0.32}]
}
# vbd bus over the source gates
rect metal1 0 [expr {$y_source + 0.14}] $cell_end [expr {$y_source + 0.44}]
# vdd rail with its n-well ties under the clamps
rect metal1 0 [expr {$y_vdd - 0.25}] $cell_end [expr {$y_vdd + 0.25}]
rect nwell [expr {$pitch - 0.3}] [lindex $y_nwell 0] [expr {$last_x + 0.3}] [lindex $y_nwell 1]
rect nsubdiff $pitch [expr {$y_vdd - 0.2}] $last_x [expr {$y_vdd + 0.2}]
rect nsubdiffcont [expr {$pitch + 0.1}] [expr {$y_vdd - 0.08}] [expr {$last_x - 0.1}] [expr {$y_vdd + 0.08}]
# control and output buses on Metal3 from the first unit on
set bus_start [expr {$pitch - 1.0}]
set bus_end   [expr {$last_x + 1.0}]
foreach bus {sa san sb sbn outp outn} {
  hwire metal3 $bus_start [expr {$cell_end - 0.5}] $track($bus)
}
# gate buses on Metal5 along the units, shields tied at the first dummy
foreach bus {ap an bp bn} {
  hwire metal5 $bus_start $bus_end $track($bus)
}
foreach y $shields {
  hwire metal5 [expr {$pitch / 2.0 - 0.2}] $bus_end $y
  tower [expr {$pitch / 2.0}] $y 2 5
}

# a pair balance past the row: ap on the bottom plate, an on the top
set balance [sized cap_cmim {c0 an c1 ap}]
set wb [dict get $balance w]
set xb [expr {$shared_x + 6.0}]
device cap_cmim $xb [expr {$track(an) + 1.05 - [dict get $balance l] / 2.0}] w $wb l [dict get $balance l]
hwire metal5 $bus_end [expr {$xb - $wb / 2.0}] $track(ap)
set x_an [expr {$bus_end + 1.5}]
hwire metal5 $bus_end $x_an $track(an)
top_via $x_an $track(an)
rect metal6 [expr {$x_an - 0.85}] [expr {$track(an) - 0.85}] [expr {$xb - $wb / 2.0 + 0.5}] [expr {$track(an) + 0.85}]

# ----------------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------------
foreach bus {sa sb outp outn} {
  text $bus metal3 [expr {$bus_start + 0.5}] $track($bus)
}
foreach bus {ap an bp bn} {
  text $bus metal5 [expr {$bus_start + 0.5}] $track($bus)
}
text vss metal1 0.1 0.1
text vdd metal1 0.5 $y_vdd

# ----------------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------------
select top cell
puts "phase_rotator: [box values] um"
drc off
gds write $out/phase_rotator.gds
quit -noprompt
