#!/usr/bin/env tclsh
# usage: schedule.tcl SCHEDULE OUT.inc
# SCHEDULE lines: "LINE ON OFF" in clock cycles from the schedule's first edge, halves allowed
# (phb0 0.5 2). A line may be given several times. Every line is low outside its intervals.

lassign $argv schedule_file out_file
if {$out_file eq ""} {
    puts stderr "usage: schedule.tcl SCHEDULE OUT.inc"
    exit 2
}

set lines {phb0 phb1 phb2 phb3 phi0 phi1 phi2 phi3 rd0 rd1 rd2 rd3 rst}
set intervals [dict create]
set last 0

set f [open $schedule_file]
set number 0
foreach text [split [read $f] \n] {
    incr number
    set text [string trim [regsub {#.*} $text {}]]
    if {$text eq ""} continue
    if {[llength $text] != 3} {
        puts stderr "schedule: $schedule_file:$number: expected LINE ON OFF"
        exit 1
    }
    lassign $text line on off
    if {$line ni $lines || ![string is double -strict $on] || ![string is double -strict $off]
        || $off <= $on || fmod(2.0 * $on, 1.0) != 0.0 || fmod(2.0 * $off, 1.0) != 0.0} {
        puts stderr "schedule: $schedule_file:$number: bad interval '$text'"
        exit 1
    }
    dict lappend intervals $line [list [expr {int(2 * $on)}] [expr {int(2 * $off)}]]
    set last [expr {max($last, int(2 * $off))}]
}
close $f

# value of a line in half cycle h: h = 2n is the high half of cycle n, 2n + 1 its low half
proc value {line h} {
    global intervals
    set inside 0
    if {[dict exists $intervals $line]} {
        foreach interval [dict get $intervals $line] {
            lassign $interval on off
            if {$h >= $on && $h < $off} {
                set inside 1
            }
        }
    }
    return $inside
}

# Enables change half a nanosecond after the clock edge that precedes their use, with 100 ps edges:
# lo of cycle n after rising edge n, hi of cycle n after the falling edge of cycle n - 1.
set out [open $out_file w]
puts $out "* written by scripts/schedule.tcl from $schedule_file"
puts $out ".param schedule_cycles=[expr {($last + 1) / 2 + 2}]"
foreach line $lines {
    foreach half {lo hi} {
        set level [value $line [expr {$half eq "lo" ? -1 : -2}]]
        set points [list 0 "{$level*vdd}"]
        for {set n 0} {$n <= ($last + 1) / 2 + 1} {incr n} {
            set h [expr {$half eq "lo" ? 2 * $n + 1 : 2 * $n}]
            set new [value $line $h]
            if {$new != $level} {
                set edge [expr {$half eq "lo" ? "$n" : "$n - 0.5"}]
                lappend points "{tschedule + ($edge)*period + 0.5n}" "{$level*vdd}"
                lappend points "{tschedule + ($edge)*period + 0.6n}" "{$new*vdd}"
                set level $new
            }
        }
        set node [regsub {(\d)$} $line "_${half}\\1"]
        if {$line eq "rst"} {
            set node rst_$half
        }
        puts $out "V$node $node 0 pwl([join $points { }])"
    }
}
close $out
