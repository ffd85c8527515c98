# ============================================================================
# codes.tcl : rotator control levels and the logic's codes
# ============================================================================

# controls of one code
# Quadrants 0 and 2 fill pair b from unit 0 upwards and quadrants 1 and 3 empty
# it from unit 0 upwards, so the gaining pair holds units 0..k-1 in every
# quadrant and consecutive codes (127 -> 0 too) move one unit. The signs of a
# static code are returned as the code's own levels; the two-word sign change
# of a moving code is the logic's part.
proc rotator_controls {code} {
    if {![string is integer -strict $code] || $code < 0 || $code > 127} {
        error "rotator_controls: code $code outside 0..127"
    }
    set quadrant [expr {$code >> 5}]
    set step     [expr {$code & 31}]
    set controls [dict create]
    for {set j 0} {$j < 31} {incr j} {
        if {$quadrant % 2 == 0} {
            set on [expr {$j < $step}]
        } else {
            set on [expr {$j >= $step}]
        }
        dict set controls t$j $on
    }
    dict set controls par [expr {$quadrant % 2}]
    dict set controls sa  [expr {$quadrant == 0 || $quadrant == 3}]
    dict set controls sb  [expr {$quadrant <= 1}]
    return $controls
}

# Converter outputs at t = 0, where the 0 and 90 degree strobe legs are low
# and their complements high: a clock of phase code p then starts high for p
# from 49 to 111, and low where its rotator sits at 48 or 112 and balances
# its converter. codes holds the first D, L and R codes, and prefix the
# hierarchy above the clock tree's nodes.
proc clock_starts_high {code} {
    set phase [expr {($code - 48) % 128}]
    return [expr {$phase >= 1 && $phase <= 63}]
}

proc converter_starts {codes prefix} {
    lassign $codes code_d code_l code_r
    set phases [list d0c $code_d d1c [expr {$code_d + 32}] e0c [expr {$code_d + 16}] \
        e1c [expr {$code_d + 48}] lc $code_l rc $code_r]
    set complements {d0c d2c  d1c d3c  e0c e2c  e1c e3c  lc xclk.lcx  rc xclk.rcx}
    set starts {}
    foreach {node phase} $phases {
        set high [clock_starts_high $phase]
        lappend starts "v($prefix$node)=[expr {$high ? "{vdd}" : 0}]" \
            "v($prefix[dict get $complements $node])=[expr {$high ? 0 : "{vdd}"}]"
    }
    return $starts
}

# DC sources of one code
proc rotator_sources {prefix code vdd} {
    set lines {}
    dict for {name level} [rotator_controls $code] {
        set volts [expr {$level ? $vdd : 0}]
        lappend lines [format "V%-10s %-10s 0  %s" ${prefix}$name ${prefix}$name $volts]
    }
    return [join $lines \n]
}

# D code and L, R offsets that the logic found on the model, from the output
# of tb/run_corner.py. The lane must not run on the codes of a lock case that
# failed, so every failed case has to be named and the lock must not be one.
proc logic_codes {output} {
    if {![regexp -line {^failed_cases = (\d+)$} $output -> count]} {
        error "logic_codes: the logic printed no failed_cases"
    }
    set names {}
    foreach {line name} [regexp -all -inline -line {^failed case: (\S+)$} $output] {
        lappend names $name
    }
    if {[llength $names] != $count} {
        error "logic_codes: failed_cases = $count, but [llength $names] cases are named"
    }
    if {"lock" in $names} {
        error "logic_codes: the lock case failed, so its codes are not used"
    }
    set limits {code_d {0 127} offset_l {-16 -1} offset_r {1 16}}
    set codes [dict create]
    dict for {name range} $limits {
        set found [regexp -all -inline -line "^$name = (\\S+)\$" $output]
        if {[llength $found] != 2} {
            error "logic_codes: $name is missing or printed twice"
        }
        set value [lindex $found 1]
        lassign $range low high
        if {![string is integer -strict $value] || $value < $low || $value > $high} {
            error "logic_codes: $name = $value is not an integer in $low..$high"
        }
        dict set codes $name $value
    }
    return $codes
}
