#!/usr/bin/env tclsh
# ============================================================================
# clock_path.tcl : clock path delay over rotator codes, one run a code
# ============================================================================

set here [file dirname [file normalize [info script]]]
source [file join $here codes.tcl]

# options
# Each code appends a row to clock_path.txt in the run folder; the figures
# over the codes follow once the table holds all 128 (-codes none only
# prints them).
array set opt [list -header "" -out "" -netlists [file join $here .. build netlists] \
    -codes "" -offset_l 0 -offset_r 0 -spiceinit ""]
foreach {key value} $argv {
    if {![info exists opt($key)]} { error "clock_path: unknown option $key" }
    set opt($key) $value
}
if {$opt(-header) eq "" || $opt(-out) eq ""} { error "clock_path: -header and -out are needed" }
if {$opt(-codes) eq ""} {
    for {set c 0} {$c < 128} {incr c} { lappend opt(-codes) $c }
}
if {$opt(-codes) eq "none"} { set opt(-codes) {} }
set cells {bias_gen cml_buffer phase_rotator clock_mixer cml_to_cmos strongarm}
set stdcells /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
if {[info exists env(PDK_ROOT)]} {
    set stdcells $env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
}
file mkdir $opt(-out)
if {$opt(-spiceinit) ne ""} { file copy -force $opt(-spiceinit) [file join $opt(-out) .spiceinit] }

# one deck per code
proc write_deck {path code} {
    global opt cells stdcells here
    set fh [open $path w]
    puts $fh "clock path at rotator code $code"
    puts $fh ".include [file normalize $opt(-header)]"
    foreach cell $cells {
        puts $fh ".include [file normalize [file join $opt(-netlists) $cell.spice]]"
    }
    puts $fh ".include $stdcells"
    puts $fh ".include [file join $here clock_path_tb.sp]"
    puts $fh "\n* rotator controls"
    puts $fh [rotator_sources d $code {{vdd}}]
    puts $fh [rotator_sources l [expr {($code + $opt(-offset_l)) % 128}] {{vdd}}]
    puts $fh [rotator_sources r [expr {($code + $opt(-offset_r)) % 128}] {{vdd}}]
    puts $fh ".end"
    close $fh
}

# figures of one run
proc read_figures {log} {
    set figures [dict create]
    set harmonic 0
    foreach line [split $log \n] {
        if {[regexp {^\s*(\w+)\s*=\s*([-+0-9.eE]+)} $line -> name value]} {
            dict set figures $name $value
        }
        if {[regexp {^\s*([13])\s+[0-9.e+]+\s+([-+0-9.eE]+)\s+\S+\s+([-+0-9.eE]+)} $line -> n magnitude norm]} {
            if {$n == 1} { dict set figures buf_h1 $magnitude }
            if {$n == 3} { dict set figures buf_h3_pct [expr {$norm * 100}] }
        }
    }
    return $figures
}

set names {delay_ps duty_pct d2_ps d1_ps e0_ps l_ps r_ps buf_swing rot_swing mix_swing buf_h3_pct
           bias_ua buffer_ua rotator_ua mixer_ua converter_ua}
set table [open [file join $opt(-out) clock_path.txt] a]
set period_ps 1562.5
foreach code $opt(-codes) {
    set deck [file join $opt(-out) code_$code.sp]
    write_deck $deck $code
    if {[catch {exec sh -c "cd [file normalize $opt(-out)] && ngspice -b code_$code.sp" 2>@1} log]} {
        # ngspice exits non-zero on warnings of some models; the figures decide
    }
    set figures [read_figures $log]
    set row [list $code]
    foreach name $names {
        if {![dict exists $figures $name]} {
            puts stderr "clock_path: code $code has no $name"
            exit 1
        }
        lappend row [dict get $figures $name]
    }
    puts $table [join $row " "]
    flush $table
    puts "code $code delay_ps = [format %.2f [dict get $figures delay_ps]]"
    file delete $deck
}
close $table

# ----------------------------------------------------------------------------
# figures over all codes
# ----------------------------------------------------------------------------
proc wrapped {value period} {
    set value [expr {fmod($value, $period)}]
    if {$value > $period / 2} { set value [expr {$value - $period}] }
    if {$value <= -$period / 2} { set value [expr {$value + $period}] }
    return $value
}

set rows [dict create]
set fh [open [file join $opt(-out) clock_path.txt]]
foreach line [split [read $fh] \n] {
    if {[llength $line] == [llength $names] + 1} { dict set rows [lindex $line 0] [lrange $line 1 end] }
}
close $fh
if {[dict size $rows] < 128} { exit 0 }

# delay unwrapped over the codes
set ui [expr {$period_ps / 4}]
set column [dict create]
for {set c 0} {$c < 128} {incr c} {
    foreach name $names value [dict get $rows $c] { dict lappend column $name $value }
}
set delay [list [lindex [dict get $column delay_ps] 0]]
for {set c 1} {$c < 128} {incr c} {
    set previous [lindex $delay end]
    set step [wrapped [expr {[lindex [dict get $column delay_ps] $c] - $previous}] $period_ps]
    lappend delay [expr {$previous + $step}]
}
set steps {}
for {set c 0} {$c < 128} {incr c} {
    set next [expr {$c == 127 ? [lindex $delay 0] + $period_ps : [lindex $delay [expr {$c + 1}]]}]
    lappend steps [expr {$next - [lindex $delay $c]}]
}
set reversals 0
foreach step $steps { if {$step <= 0} { incr reversals } }

# 16-code windows, INL from the line through the end points
set worst_inl 0
set worst_start 0
set window_steps {}
for {set s 0} {$s < 128} {incr s} {
    set points {}
    for {set i 0} {$i <= 16} {incr i} {
        set c [expr {($s + $i) % 128}]
        lappend points [expr {[lindex $delay $c] + ($s + $i >= 128 ? $period_ps : 0)}]
    }
    set first [lindex $points 0]
    set last  [lindex $points end]
    lappend window_steps [expr {($last - $first) / 16}]
    for {set i 0} {$i <= 16} {incr i} {
        set error [expr {abs([lindex $points $i] - ($first + ($last - $first) * $i / 16.0))}]
        if {$error > $worst_inl} { set worst_inl $error; set worst_start $s }
    }
}

# skews against D0 and other columns
proc range_of {values} {
    set sorted [lsort -real $values]
    return [list [lindex $sorted 0] [lindex $sorted end]]
}
proc skew {name offset} {
    global column period_ps
    set values {}
    foreach value [dict get $column $name] reference [dict get $column delay_ps] {
        lappend values [wrapped [expr {$value - $reference - $offset}] $period_ps]
    }
    return [range_of $values]
}
set figures [list]
lappend figures [list delay_min_ps      [lindex [range_of $delay] 0]]
lappend figures [list delay_max_ps      [lindex [range_of $delay] 1]]
lappend figures [list step_min_ps       [lindex [range_of $steps] 0]]
lappend figures [list step_max_ps       [lindex [range_of $steps] 1]]
lappend figures [list step_wrap_ps      [lindex $steps 127]]
lappend figures [list mean_step_ps      [expr {$period_ps / 128}]]
lappend figures [list reversals         $reversals]
lappend figures [list inl_ps            $worst_inl]
lappend figures [list inl_window_start  $worst_start]
lappend figures [list window_step_min_ps [lindex [range_of $window_steps] 0]]
lappend figures [list window_step_max_ps [lindex [range_of $window_steps] 1]]
foreach {name offset} [list d2_ps [expr {$period_ps / 2}] d1_ps $ui e0_ps [expr {$ui / 2}] l_ps 0 r_ps 0] {
    lassign [skew $name $offset] low high
    set label [string map {_ps ""} $name]
    lappend figures [list ${label}_skew_min_ps $low] [list ${label}_skew_max_ps $high]
}
foreach name {duty_pct buf_swing rot_swing mix_swing buf_h3_pct bias_ua buffer_ua rotator_ua mixer_ua converter_ua} {
    lassign [range_of [dict get $column $name]] low high
    lappend figures [list ${name}_min $low] [list ${name}_max $high]
}
set fh [open [file join $opt(-out) clock_path_figures.txt] w]
foreach figure $figures {
    set line [format "%-22s = %.3f" {*}$figure]
    puts $line
    puts $fh $line
}
close $fh
