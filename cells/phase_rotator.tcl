#!/usr/bin/env tclsh
# ============================================================================
# phase_rotator.tcl : writes the rotator cell list, 32 units
# ============================================================================
#
# usage: tclsh cells/phase_rotator.tcl >cells/phase_rotator.cell

# ----------------------------------------------------------------------------
# Units
# ----------------------------------------------------------------------------
# Unit j is the weight moved from step j to j+1 by the arctangent law, in %
# of full scale, with its source width trimmed to that step, its current at
# typical and its slice width. The parity unit equals unit 0.
set units {
  0   4.68 6.13  33.7 0.56
  1   4.28 5.695 30.8 0.515
  2   3.95 5.32  28.5 0.475
  3   3.67 5.01  26.4 0.44
  4   3.44 4.735 24.8 0.415
  5   3.24 4.51  23.4 0.39
  6   3.08 4.315 22.2 0.37
  7   2.94 4.14  21.2 0.355
  8   2.82 4.0   20.3 0.34
  9   2.72 3.885 19.6 0.325
  10  2.64 3.785 19.0 0.315
  11  2.58 3.705 18.6 0.31
  12  2.53 3.64  18.2 0.305
  13  2.49 3.6   17.9 0.3
  14  2.47 3.57  17.8 0.295
  15  2.46 3.555 17.7 0.295
  16  2.46 3.555 17.7 0.295
  17  2.47 3.57  17.8 0.295
  18  2.49 3.6   17.9 0.3
  19  2.53 3.64  18.2 0.305
  20  2.58 3.705 18.6 0.31
  21  2.64 3.785 19.0 0.315
  22  2.72 3.885 19.6 0.325
  23  2.82 4.0   20.3 0.34
  24  2.94 4.14  21.2 0.355
  25  3.08 4.315 22.2 0.37
  26  3.24 4.51  23.4 0.39
  27  3.44 4.735 24.8 0.415
  28  3.67 5.01  26.4 0.44
  29  3.95 5.32  28.5 0.475
  30  4.28 5.695 30.8 0.515
  par 4.68 6.13  33.7 0.56
}

# ----------------------------------------------------------------------------
# Cell list
# ----------------------------------------------------------------------------
proc device {name model pins size reason} {
  return [format "%-5s %-13s %-34s %-28s \$ %s" $name $model $pins $size $reason]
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

# control complements
lappend lines "* control complements"
set count 0
for {set j 0} {$j < 31} {incr j} {
  lappend lines [device X[incr count] sg13g2_inv_1 "A=t$j Y=tn$j VDD=vdd VSS=vss" "" \
    "complement, unit $j to pair a"]
}
foreach {in out reason} {par parn "complement, parity unit to pair a" \
                         sa  san  "complement, pair a straight" \
                         sb  sbn  "complement, pair b straight"} {
  lappend lines [device X[incr count] sg13g2_inv_1 "A=$in Y=$out VDD=vdd VSS=vss" "" $reason]
}

# The gates sit at the buffers' common mode, 0.82 V at ss and -40 C, where a
# switch passes the top of the swing at 0.82 kohm and its bottom at 10 kohm,
# so the gates lose 12 % of the swing and lag it by 40 to 52 ps there.
set m 0
set c 0
lappend lines "* sign switches"
foreach {pair p n gp gn straight crossed} {a ap an gap gan san sa b bp bn gbp gbn sbn sb} {
  lappend lines [device M[incr m] sg13_lv_pmos "D=$gp G=$straight S=$p B=vdd" "w=8.0u l=0.13u ng=2 m=1" \
    "pair $pair straight, 0.82 kohm at 0.8 V, 10 kohm at 0.6 V"]
  lappend lines [device M[incr m] sg13_lv_pmos "D=$gn G=$straight S=$n B=vdd" "w=8.0u l=0.13u ng=2 m=1" \
    "pair $pair straight, 0.82 kohm at 0.8 V, 10 kohm at 0.6 V"]
  lappend lines [device M[incr m] sg13_lv_pmos "D=$gp G=$crossed S=$n B=vdd" "w=8.0u l=0.13u ng=2 m=1" \
    "pair $pair crossed, 0.82 kohm at 0.8 V, 10 kohm at 0.6 V"]
  lappend lines [device M[incr m] sg13_lv_pmos "D=$gn G=$crossed S=$p B=vdd" "w=8.0u l=0.13u ng=2 m=1" \
    "pair $pair crossed, 0.82 kohm at 0.8 V, 10 kohm at 0.6 V"]
}

lappend lines "* Miller neutralisation"
foreach {gate drain other} {gap outp outn gan outn outp gbp outp outn gbn outn outp} {
  lappend lines [device C[incr c] cap_cmim "c0=$gate c1=$drain" "w=2.2u l=2.2u m=1" \
    "matches the slice gate-drain capacitance to $other"]
}
lappend lines "* gate wires"
foreach node {gap gan gbp gbn} {
  lappend lines [device C[incr c] capa "p=$node m=vss" "value=10f" \
    "wire load estimate, 70 um of Metal2 along the units"]
}

foreach {unit share source current slice} $units {
  if {$unit eq "par"} {
    lappend lines "* parity unit, $share % of full scale"
    set tail cpar; set left xapar; set right xbpar; set on_b par; set on_a parn
  } else {
    lappend lines "* unit $unit, $share % of full scale"
    set tail c$unit; set left xa$unit; set right xb$unit; set on_b t$unit; set on_a tn$unit
  }
  lappend lines [device M[incr m] sg13_lv_nmos "D=$tail G=vbn S=vss B=vss" "w=${source}u l=1.0u ng=1 m=1" \
    "unit source, $current uA, width trimmed to the arctangent step"]
  lappend lines [device M[incr m] sg13_lv_nmos "D=$left G=$on_a S=$tail B=vss" "w=1.0u l=0.13u ng=1 m=1" \
    "unit switch to pair a, 35 to 40 mV drop"]
  lappend lines [device M[incr m] sg13_lv_nmos "D=$right G=$on_b S=$tail B=vss" "w=1.0u l=0.13u ng=1 m=1" \
    "unit switch to pair b, 35 to 40 mV drop"]
  lappend lines [device M[incr m] sg13_lv_nmos "D=outn G=gap S=$left B=vss" "w=${slice}u l=0.3u ng=1 m=1" \
    "pair a slice, width scales with the unit current"]
  lappend lines [device M[incr m] sg13_lv_nmos "D=outp G=gan S=$left B=vss" "w=${slice}u l=0.3u ng=1 m=1" \
    "pair a slice, width scales with the unit current"]
  lappend lines [device M[incr m] sg13_lv_nmos "D=outn G=gbp S=$right B=vss" "w=${slice}u l=0.3u ng=1 m=1" \
    "pair b slice, width scales with the unit current"]
  lappend lines [device M[incr m] sg13_lv_nmos "D=outp G=gbn S=$right B=vss" "w=${slice}u l=0.3u ng=1 m=1" \
    "pair b slice, width scales with the unit current"]
}

set r 0
lappend lines "* load"
foreach node {outp outn} {
  lappend lines [device R[incr r] rppd "P=vdd M=$node" "w=2.0u l=5.6u m=1" "load, 0.3 V swing at slow"]
}
foreach node {outp outn} {
  lappend lines [device C[incr c] cap_cmim "c0=$node c1=vss" "w=6.5u l=6.5u m=1" \
    "output pole near 1.3 GHz with four mixer pairs"]
}
foreach node {outp outn} {
  lappend lines [device C[incr c] capa "p=$node m=vss" "value=10f" \
    "wire load estimate, 70 um of Metal2 along the units"]
}

puts [join $lines \n]
