#!/usr/bin/env tclsh

proc fail {message} {
    puts stderr "flow: $message"
    exit 1
}

proc read_text {path} {
    if {![file readable $path]} { fail "missing $path" }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# The last match of a pattern with one number in it
proc last_count {text pattern what} {
    set matches [regexp -all -inline -line $pattern $text]
    if {![llength $matches]} { fail "no $what in the flow's logs" }
    return [lindex $matches end]
}

set root [file normalize [file join [file dirname [info script]] ..]]
if {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne ""} {
    set work [file normalize $env(SIGNOFF_DIR)]
} else {
    set work [file join $root build flow]
}
if {![info exists env(FLOW_HOME)]} { fail "FLOW_HOME is not set" }
# the flow's threads
set cores [expr {[info exists env(NUM_CORES)] ? $env(NUM_CORES) : 2}]

set results [file join $work results ihp-sg13g2 sequencer base]
set reports [file join $work reports ihp-sg13g2 sequencer base]
set logs [file join $work logs ihp-sg13g2 sequencer base]

# STOCK FLOW
# Start clean, because make would keep an earlier run's results.
foreach folder {logs objects reports results} {
    file delete -force [file join $work $folder]
}
file mkdir $work

# Yosys's abc hangs with a long TMPDIR.
set env(TMPDIR) /tmp
set flow_log [file join $work flow.log]
set command [list make -f [file join $env(FLOW_HOME) Makefile] \
    DESIGN_CONFIG=[file join $root flow config.mk] PROJECT_ROOT=$root \
    WORK_HOME=$work NUM_CORES=$cores finish]
if {[catch {exec {*}$command >$flow_log 2>@1}]} {
    fail "the stock flow stopped, see $flow_log"
}
if {![file exists [file join $results 6_final.odb]]} { fail "the flow left no 6_final.odb" }

# ROUTING
set route_log [read_text [file join $logs 5_2_route.log]]
set drc_report [read_text [file join $reports 5_route_drc.rpt]]
set drc [regexp -all -line {^\s*violation type:} $drc_report]
regexp {(\d+)} [last_count $route_log {Number of violations = \d+} "router's violation count"] -> routed
if {$routed != $drc} { fail "the DRC report lists $drc violations and the router counted $routed" }

# the final check_antennas, after the router's repairs
regexp {(\d+)} [last_count $route_log {Found \d+ net violations} "antenna check"] -> antenna

# TIMING
# One OpenSTA session per corner, each with only its own Liberty.
set env(FLOW_RESULTS) $results
set env(FLOW_SDC) [file join $root flow constraint.sdc]
set timing [dict create]
foreach corner {slow fast} {
    set env(TIMING_CORNER) $corner
    set sta_log [file join $work sta_$corner.log]
    if {[catch {exec openroad -no_init -exit -threads 1 [file join $root flow final_sta.tcl] >$sta_log 2>@1}]} {
        fail "timing at $corner stopped, see $sta_log"
    }
    set text [read_text $sta_log]
    if {[regexp -line {^Warning: There (is|are) .*$} $text problem]} {
        fail "constraints at $corner: $problem"
    }
    foreach name {setup_slack hold_slack electrical_violations unrouted_nets} {
        if {![regexp -line "^$name = (\\S+)\$" $text -> value] || ![string is double -strict $value]} {
            fail "no $name at $corner in $sta_log"
        }
        dict set timing $corner $name $value
    }
}

# FIGURES
set unrouted [dict get $timing slow unrouted_nets]
puts "drc_violations = $drc"
puts "antenna_violations = $antenna"
puts "unrouted_nets = $unrouted"
puts "violations = [expr {$drc + $antenna + $unrouted}]"
foreach corner {slow fast} {
    puts "setup_slack_${corner}_ns = [dict get $timing $corner setup_slack]"
    puts "hold_slack_${corner}_ns = [dict get $timing $corner hold_slack]"
    puts "electrical_violations_${corner} = [dict get $timing $corner electrical_violations]"
}
puts "setup_slack_ns = [expr {min([dict get $timing slow setup_slack], [dict get $timing fast setup_slack])}]"
puts "hold_slack_ns = [expr {min([dict get $timing slow hold_slack], [dict get $timing fast hold_slack])}]"
