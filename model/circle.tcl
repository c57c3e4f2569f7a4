#!/usr/bin/env tclsh

set root [file normalize [file join [file dirname [info script]] ..]]
set usage "usage: tclsh model/circle.tcl PARAMS ?--delays N? ?--delay_deg D? ?--hold N? ?--simulator icarus|verilator? ?--work DIR?"

proc fail {message} {
    puts stderr "circle: $message"
    exit 1
}

# OPTIONS
set params ""
set delays 360
set delay_deg ""
set hold 0
set simulator icarus
set work [file join $root build model]

set arguments $argv
while {[llength $arguments] > 0} {
    set arguments [lassign $arguments word]
    switch -- $word {
        --delays - --delay_deg - --hold - --simulator - --work {
            if {[llength $arguments] == 0} {
                fail "$word needs a value\n$usage"
            }
            set arguments [lassign $arguments value]
            set [string range $word 2 end] $value
        }
        default {
            if {[string match -* $word] || $params ne ""} {
                fail "unexpected argument $word\n$usage"
            }
            set params $word
        }
    }
}

if {$params eq ""} {
    fail $usage
}
if {![file isfile $params]} {
    fail "no parameter file $params"
}
if {![string is integer -strict $delays] || $delays < 360} {
    fail "--delays must be an integer of at least 360, not '$delays'"
}
if {$delay_deg ne "" && (![string is double -strict $delay_deg] || [catch {expr {abs($delay_deg) < 1e6}} ok] || !$ok)} {
    fail "--delay_deg must be a number of degrees, not '$delay_deg'"
}
if {![string is integer -strict $hold] || $hold < 0 || $hold > 31} {
    fail "--hold must be an integer from 0 to 31, not '$hold'"
}
if {$simulator ni {icarus verilator}} {
    fail "--simulator must be icarus or verilator, not '$simulator'"
}
set params [file normalize $params]
set work [file normalize $work]
file mkdir $work

# COMPILE
# A build is reused while it is newer than every source.
set sources [lmap name {rtl/sequencer.sv model/phase_lines.sv model/channel_model.sv model/sequenced_channel.sv model/phase_math.sv model/circle_tb.sv} {
    file join $root $name
}]

proc stale {target sources} {
    if {![file exists $target]} {
        return 1
    }
    foreach source [concat $sources [list [info script]]] {
        if {[file mtime $source] >= [file mtime $target]} {
            return 1
        }
    }
    return 0
}

if {$simulator eq "icarus"} {
    set binary [file join $work circle_tb.vvp]
    set command [list vvp -n $binary]
    set build [list iverilog -g2012 -o $binary {*}$sources]
} else {
    set binary [file join $work verilator circle_tb]
    set command [list $binary]
    # The sequencer's width warnings are Verilator lint only, and its latch is meant.
    set build [list verilator --binary --timing --build-jobs 1 \
                   -Wno-WIDTHEXPAND -Wno-WIDTHTRUNC -Wno-COMBDLY \
                   -Mdir [file join $work verilator] --top-module circle_tb -o circle_tb {*}$sources]
}

if {[stale $binary $sources]} {
    file delete $binary
    set log [file join $work compile_$simulator.log]
    if {[catch {exec {*}$build >$log 2>@1}] || ![file exists $binary]} {
        fail "compile failed, see $log"
    }
}

# RUN
lappend command +params=$params +hold=$hold
if {$delay_deg ne ""} {
    lappend command +delay_deg=$delay_deg
    set figures {phase_offset_deg bin0_v bin1_v bin2_v bin3_v}
} else {
    lappend command +delays=$delays
    set figures {p99_error_deg max_error_deg mean_offset_deg}
}

set log [file join $work run_$simulator.log]
set status [catch {exec {*}$command 2>@1} output]
set channel [open $log w]
puts $channel $output
close $channel
if {$status} {
    puts stderr $output
    fail "$simulator run failed"
}

# FIGURES
set found [dict create]
foreach line [split $output \n] {
    if {[regexp {^\s*(\w+) = (\S+)\s*$} $line -> name value] && $name in $figures} {
        if {[dict exists $found $name]} {
            fail "$name printed twice"
        }
        if {![string is double -strict $value] || [string match -nocase *nan* $value] || [string match -nocase *inf* $value]} {
            fail "$name is not a number: $value"
        }
        dict set found $name $value
    }
}
foreach name $figures {
    if {![dict exists $found $name]} {
        fail "$simulator printed no $name, see $log"
    }
    puts "$name = [dict get $found $name]"
}
