#!/usr/bin/env tclsh
# ============================================================================
# phase_rotator.tcl : writes the rotator cell list, 32 units
# ============================================================================
#
# usage: tclsh cells/phase_rotator.tcl >cells/phase_rotator.cell
#        tclsh cells/phase_rotator.tcl --table   (unit sizes, for the layout)

# ----------------------------------------------------------------------------
# Sizes
# ----------------------------------------------------------------------------
# Every unit scales with its weight from these full-scale widths, with no
# trim: source, switches and slices alike.
set full_source  480.0   ;# um at 1 um, about 0.1 V of saturation at slow -40 C
set full_switch  100.0   ;# um at 0.13 um
set full_slice   24.0    ;# um
set slice_length 0.2     ;# um
set dac_current  0.75    ;# mA at typical
set bias_current 100.0   ;# uA of the source bias diode
set source_fingers 2
set grid         0.01

# Unit j is the weight that moves from pair a to pair b between step j and
# j+1 under the arctangent law, sin t / (sin t + cos t) at t = k pi/64. The
# parity unit equals unit 0.
proc weight {step} {
  set t [expr {$step * acos(-1) / 64.0}]
  return [expr {sin($t) / (sin($t) + cos($t))}]
}

proc snap {value} {
  global grid
  return [format %.2f [expr {round($value / $grid) * $grid}]]
}

proc unit_table {} {
  global full_source full_switch full_slice
  set rows {}
  for {set j 0} {$j < 32} {incr j} {
    set share [expr {$j < 31 ? [weight [expr {$j + 1}]] - [weight $j] : [weight 1] - [weight 0]}]
    set name [expr {$j < 31 ? $j : "par"}]
    lappend rows $name $share [snap [expr {$share * $full_source}]] \
      [snap [expr {max(0.15, $share * $full_switch)}]] [snap [expr {$share * $full_slice}]]
  }
  return $rows
}

if {[lindex $argv 0] eq "--table"} {
  puts "unit share source_um switch_um slice_um"
  foreach {name share source switch slice} [unit_table] {
    puts [format "%-4s %.5f %6.2f %5.2f %5.2f" $name $share $source $switch $slice]
  }
  exit 0
}

# ----------------------------------------------------------------------------
# Cell list
# ----------------------------------------------------------------------------
proc device {name model pins size reason} {
  return [format "%-5s %-13s %-40s %-30s \$ %s" $name $model $pins $size $reason]
}

set lines {}
lappend lines \
  "* [string repeat = 76]" \
  "* phase_rotator.cell : quadrature CML rotator with 32-unit arctangent DAC" \
  "* [string repeat = 76]" \
  "* written by cells/phase_rotator.tcl, the file to change" \
  ".cell phase_rotator"
foreach port {ap an bp bn} { lappend lines [format ".port %-5s in" $port] }
for {set j 0} {$j < 31} {incr j} { lappend lines [format ".port %-5s in" t$j] }
foreach port {par sa sb} { lappend lines [format ".port %-5s in" $port] }
foreach port {outp outn} { lappend lines [format ".port %-5s out" $port] }
lappend lines [format ".port %-5s in" vbn]
foreach port {vdd vss} { lappend lines [format ".port %-5s inout" $port] }
lappend lines ""

set x 0
set m 0
set c 0
set r 0

# Source bias, 2.5 times less dense than the tails. The diode drives the
# gates of every unit source, about 5 pF, so it runs at 100 uA to settle a
# kick from the units' drains within a few nanoseconds; at 10 uA the DAC's
# current recovered over about 25 ns after every start.
lappend lines "* source bias"
lappend lines [device M[incr m] sg13_lv_nmos "D=pbias G=vbn S=vss B=vss" "w=16u l=1.0u ng=2 m=1" \
  "100 uA from the tail bias"]
lappend lines [device M[incr m] sg13_lv_pmos "D=pbias G=pbias S=vdd B=vdd" "w=10u l=0.5u ng=2 m=1" \
  "mirror diode"]
lappend lines [device M[incr m] sg13_lv_pmos "D=vbd G=pbias S=vdd B=vdd" "w=10u l=0.5u ng=2 m=1" \
  "mirror output, 100 uA"]
lappend lines [device M[incr m] sg13_lv_nmos "D=vbd G=vbd S=vss B=vss" \
  "w=[snap [expr {$full_source * $bias_current / ($dac_current * 1000)}]]u l=1.0u ng=8 m=1" \
  "diode at the unit sources' density"]
lappend lines [device C[incr c] cap_cmim "c0=vbd c1=vss" "w=10u l=10u m=1" \
  "holds vbd against the units' switching"]

# The b taps reach their buses through the slice row, so the drawn b pair
# carries about 74 fF a side more than the a pair under a differential drive.
# A MIM across the a pair evens the two strobe buffers' loads.
lappend lines "* gate pair balance"
lappend lines [device C[incr c] cap_cmim "c0=an c1=ap" "w=8u l=2.7u m=1" \
  "a pair's load up to the b pair's, 33 fF counted twice"]

# sign complements
lappend lines "* sign complements"
foreach {in out} {sa san sb sbn} {
  lappend lines [device X[incr x] sg13g2_inv_1 "A=$in Y=$out VDD=vdd VSS=vss" "" "complement of $in"]
}

# Each unit steers its current to pair a or b, and each pair side on to a
# straight or a crossed slice pair, so the sign never passes through the
# gates. Every idle node is clamped to vdd, where its slices are off.
global slice_length
foreach {unit share source switch slice} [unit_table] {
  if {$unit eq "par"} {
    set on_b par; set on_a parn; set k par
    lappend lines "* parity unit, [format %.2f [expr {100 * $share}]] % of full scale"
  } else {
    set on_b t$unit; set on_a tn$unit; set k $unit
    lappend lines "* unit $unit, [format %.2f [expr {100 * $share}]] % of full scale"
  }
  lappend lines [device X[incr x] sg13g2_inv_1 "A=$on_b Y=$on_a VDD=vdd VSS=vss" "" "complement"]
  lappend lines [device M[incr m] sg13_lv_nmos "D=c$k G=vbd S=vss B=vss" \
    "w=${source}u l=1.0u ng=$source_fingers m=1" "unit source, in proportion to its weight"]
  foreach {pair on} [list a $on_a b $on_b] {
    lappend lines [device M[incr m] sg13_lv_nmos "D=x$pair$k G=$on S=c$k B=vss" \
      "w=${switch}u l=0.13u ng=1 m=1" "pair switch, 15 mV drop"]
    lappend lines [device M[incr m] sg13_lv_pmos "D=x$pair$k G=$on S=vdd B=vdd" \
      "w=0.15u l=0.13u ng=1 m=1" "idle clamp, off while its pair is on"]
    foreach {sign control} [list p s$pair n s${pair}n] {
      set side $pair$sign
      lappend lines [device M[incr m] sg13_lv_nmos "D=x$side$k G=$control S=x$pair$k B=vss" \
        "w=${switch}u l=0.13u ng=1 m=1" "sign switch, 15 mV drop"]
      lappend lines [device M[incr m] sg13_lv_pmos "D=x$side$k G=$control S=vdd B=vdd" \
        "w=0.15u l=0.13u ng=1 m=1" "idle clamp, off while its sign is on"]
      set first  [expr {$sign eq "p" ? "outn" : "outp"}]
      set second [expr {$sign eq "p" ? "outp" : "outn"}]
      lappend lines [device M[incr m] sg13_lv_nmos "D=$first G=${pair}p S=x$side$k B=vss" \
        "w=${slice}u l=${slice_length}u ng=1 m=1" "slice, width scales with the unit"]
      lappend lines [device M[incr m] sg13_lv_nmos "D=$second G=${pair}n S=x$side$k B=vss" \
        "w=${slice}u l=${slice_length}u ng=1 m=1" "slice, width scales with the unit"]
    }
  }
}

# load: the drawn row's output wiring (about 80 fF a side, extracted) and
# four mixer pairs set the output pole near 1.3 GHz with it, so no capacitor
# is added
lappend lines "* load"
foreach node {outp outn} {
  lappend lines [device R[incr r] rppd "P=vdd M=$node" "w=2.0u l=5.6u m=1" "load, 0.3 V swing at slow, pole near 1.3 GHz with the drawn wiring"]
}

puts [join $lines \n]
