# ============================================================================
# spice.tcl : ngspice runs and deck heads of the bench scripts
# ============================================================================

# ----------------------------------------------------------------------------
# Run environment
# ----------------------------------------------------------------------------
proc signoff_environment {who} {
  global env
  foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_CORNER SIGNOFF_VDD SIGNOFF_TEMP} {
    if {![info exists env($name)] || $env($name) eq ""} {
      puts stderr "$who: $name is not set; run this script through signoff"
      exit 2
    }
  }
}

proc pdk_root {} {
  global env
  return [expr {[info exists env(PDK_ROOT)] && $env(PDK_ROOT) ne "" ? $env(PDK_ROOT) : "/opt/pdk"}]
}

proc write_spiceinit {dir} {
  set pdk [pdk_root]
  set fh [open $pdk/ihp-sg13g2/libs.tech/ngspice/.spiceinit]
  set text [read $fh]
  close $fh
  set text [string map [list {$PDK_ROOT/$PDK} $pdk/ihp-sg13g2 {$PDK_ROOT} $pdk] $text]
  set fh [open [file join $dir .spiceinit] w]
  puts $fh $text
  puts $fh "set num_threads=1"
  close $fh
}

# Kit cells that only a level above the leaf cells places are not in the
# cells' own netlist, so they are copied from the kit's.
proc write_kit_cells {path netlist {names {sg13g2_buf_2 sg13g2_inv_2 sg13g2_inv_4}}} {
  set fh [open $netlist]
  set text [read $fh]
  close $fh
  set known [regexp -all -inline -line {^\.subckt\s+(\S+)} $text]
  lappend names {*}[regexp -all -inline {sg13g2_[a-z0-9_]+} $text]
  set fh [open [pdk_root]/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice]
  set kit [read $fh]
  close $fh
  set out [open $path w]
  foreach name [lsort -unique $names] {
    if {[lsearch -exact $known $name] >= 0} continue
    set start [string first ".subckt $name " $kit]
    set stop  [string first "\n.ends" $kit $start]
    if {$start < 0 || $stop < 0} {
      error "the kit has no $name"
    }
    puts $out [string range $kit $start [expr {$stop + 5}]]
  }
  close $out
}

# Mismatch header from the corner's own: every kit section that has a
# mismatch twin is swapped for it, and the corner's temperature and supply
# lines stay as the corner wrote them.
proc mismatch_header {path header seed} {
  set fh [open $header]
  set text [read $fh]
  close $fh
  set lines {}
  set swapped 0
  foreach line [split $text \n] {
    if {[regexp {^(\.lib\s+\S+/corner(MOSlv|MOShv|RES|CAP|HBT)\.lib\s+)(\S+)\s*$} $line -> head kind section]} {
      if {[string match *_mismatch $section]} {
        error "the corner header already holds the mismatch section $section"
      }
      set line "$head${section}_mismatch"
      incr swapped
    } elseif {[regexp {^\.option\s+seed=} $line]} {
      continue
    }
    lappend lines $line
  }
  if {$swapped != 5} {
    error "the corner header $header holds $swapped of the five kit sections with mismatch twins"
  }
  lappend lines ".option seed=$seed"
  set fh [open $path w]
  puts $fh [join $lines \n]
  close $fh
}

# ----------------------------------------------------------------------------
# ngspice runs
# ----------------------------------------------------------------------------
# A run that errs, stalls or leaves a measure unset fails the bench, since a
# missing figure must never read as a pass. A rotator at a mid-quadrant code
# still balances its converter in the operating point, so the converter's
# output inverters and the kit flip-flops they clock can sit at their trip
# points and leave singular-matrix warnings there; they pass only where every
# one comes before the note that completed the operating point (gmin
# stepping, source stepping, or the transient op that ngspice falls back on
# when both fail).
proc spice_log_check {name log status} {
  if {![file exists $log]} {
    error "$name: ngspice left no log"
  }
  set fh [open $log]
  set output [read $fh]
  close $fh
  # ngspice writes "Source stepping completed" with a capital, so the notes
  # are looked for in the folded log
  set folded [string tolower $output]
  set singular [string last {singular matrix} $folded]
  set resolved -1
  foreach note {{gmin stepping completed} {source stepping completed} {transient op finished successfully}} {
    set resolved [expr {max($resolved, [string last $note $folded])}]
  }
  if {$singular >= 0 && $singular > $resolved} {
    error "$name: ngspice reports a singular matrix after the operating point was found (see $log)"
  }
  if {[string first Error $output] >= 0} {
    error "$name: ngspice reports an Error (see $log)"
  }
  foreach bad {{error:} {fatal} {transient solution failed} {aborted} {timestep too small}} {
    if {[string first $bad $folded] >= 0} {
      error "$name: ngspice reports '$bad' (see $log)"
    }
  }
  if {$status != 0} {
    error "$name: ngspice exited with $status (see $log)"
  }
  return $output
}

# Runs decks side by side, one ngspice process each, in the folder dir, and
# returns their logs in order. Each process is waited for, so its CPU time
# counts into the bench's own.
proc run_spice_parallel {dir names texts} {
  set here [pwd]
  cd $dir
  set channels {}
  foreach name $names text $texts {
    set fh [open $name.sp w]
    puts $fh $text
    close $fh
    file delete -force $name.log
    lappend channels [open "|ngspice -b -o $name.log $name.sp 2>@1" r]
  }
  set statuses {}
  foreach channel $channels {
    read $channel
    set status 0
    if {[catch {close $channel} message options]} {
      set code [dict get $options -errorcode]
      set status [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : 1}]
    }
    lappend statuses $status
  }
  cd $here
  set outputs {}
  foreach name $names status $statuses {
    lappend outputs [spice_log_check $name [file join $dir $name.log] $status]
  }
  return $outputs
}

proc run_spice {dir name text} {
  return [lindex [run_spice_parallel $dir [list $name] [list $text]] 0]
}

proc measure {output name} {
  if {![regexp -line "^\\s*$name\\s*=\\s*(\[-+0-9.eE\]+)" $output -> value]} {
    error "measure $name is missing or failed"
  }
  return $value
}

proc wrap {time period} {
  set folded [expr {fmod($time, $period)}]
  if {$folded < -$period / 2.0} { set folded [expr {$folded + $period}] }
  if {$folded >= $period / 2.0} { set folded [expr {$folded - $period}] }
  return $folded
}

# ngspice's analysis time of a run from `.option acct` or `rusage`, which is
# elapsed time, not CPU time
proc spice_cpu_seconds {output} {
  set total 0.0
  foreach {-> seconds} [regexp -all -inline -line {^Total analysis time \(seconds\)\s*=\s*([0-9.eE+-]+)} $output] {
    set total [expr {$total + $seconds}]
  }
  return $total
}

# ----------------------------------------------------------------------------
# Helper processes
# ----------------------------------------------------------------------------
# every process below the given ones, deepest first
proc descendants {pids} {
  set children [dict create]
  foreach {pid parent} [exec ps -e -o pid= -o ppid=] { dict lappend children $parent $pid }
  set found {}
  foreach pid $pids {
    if {[dict exists $children $pid]} {
      set found [concat [descendants [dict get $children $pid]] $found]
    }
  }
  return [concat $found $pids]
}

# A script that is still starting can start an ngspice run between the
# process list and the signal, which then outlives it. Every process found
# is therefore stopped until no new one appears, and only then ended.
proc end_processes {pids} {
  if {[llength $pids] == 0} return
  set stopped {}
  while {1} {
    set new {}
    foreach pid [descendants $pids] {
      if {$pid ni $stopped} { lappend new $pid }
    }
    if {[llength $new] == 0} break
    catch {exec kill -STOP {*}$new}
    lappend stopped {*}$new
  }
  catch {exec kill -TERM {*}$stopped}
  catch {exec kill -CONT {*}$stopped}
}

# ----------------------------------------------------------------------------
# Helper scripts beside a bench's own runs
# ----------------------------------------------------------------------------
# A helper script runs in its own process and its output is read as it comes,
# so the first helper to fail is seen at once. A bench that fails, or exits,
# ends the helpers still running, and their ngspice runs with them.
set helper_channels {}
set helper_outputs  [dict create]
set helper_failure  ""

proc start_script {who args} {
  global helper_channels helper_outputs
  set channel [open "|$args 2>@1" r]
  fconfigure $channel -blocking 0
  fileevent $channel readable [list helper_output $channel $who]
  lappend helper_channels $channel
  dict set helper_outputs $who [dict create text "" done 0]
  return $who
}

proc helper_output {channel who} {
  global helper_channels helper_outputs helper_failure
  dict with helper_outputs $who { append text [read $channel] }
  if {![eof $channel]} return

  # a blocking close waits for the script and gives its exit status
  fconfigure $channel -blocking 1
  set helper_channels [lsearch -all -inline -not -exact $helper_channels $channel]
  if {[catch {close $channel} message] && $helper_failure eq ""} {
    set helper_failure [list $who $message]
  }
  dict set helper_outputs $who done 1
}

# output of one helper once it has ended; any helper's failure ends the bench
proc finish_script {who} {
  global helper_outputs helper_failure
  while {$helper_failure eq "" && ![dict get $helper_outputs $who done]} {
    vwait helper_outputs
  }
  if {$helper_failure ne ""} {
    lassign $helper_failure failed message
    puts -nonewline [dict get $helper_outputs $failed text]
    stop_scripts
    error "$failed failed: $message"
  }
  return [dict get $helper_outputs $who text]
}

proc stop_scripts {args} {
  global helper_channels
  set pids {}
  foreach channel $helper_channels { lappend pids {*}[pid $channel] }
  set helper_channels {}
  end_processes $pids
}
trace add execution exit enter stop_scripts
