#!/usr/bin/env tclsh
# usage: tclsh benches/bins_post.tcl function|phase|pedestal [VALUES_FILE]

lappend auto_path [file join [file dirname [file normalize [info script]]] .. tcl]
package require molar

proc figure {name value} {
    puts [format "%s = %.6g" $name $value]
}

proc main {mode path} {
    set values [molar::read_values $path]

    switch -- $mode {
        function {
            set frequency [molar::value $values frequency]
            set bins [molar::bins $values frame1_]
            set offset [molar::offset $bins $frequency \
                [molar::value $values frame1_delay] [molar::value $values frame1_t0]]
            figure phase_deg [molar::phase {*}$bins]
            figure offset_deg $offset
            figure phase_error_deg [expr {abs($offset)}]
        }
        phase {
            set frequency [molar::value $values frequency]
            set offsets {}
            for {set frame 1} {$frame <= [molar::value $values frames]} {incr frame} {
                lappend offsets [molar::offset [molar::bins $values frame${frame}_] $frequency \
                    [molar::value $values frame${frame}_delay] [molar::value $values frame${frame}_t0]]
            }
            set summary [molar::summary $offsets]

            # frame 2, the first after a step, against the next frame at the same delay
            if {[molar::value $values repeat_delay] != [molar::value $values frame2_delay]} {
                error "the repeated frame is not at frame 2's delay"
            }
            set repeated [molar::offset [molar::bins $values repeat_] $frequency \
                [molar::value $values repeat_delay] [molar::value $values repeat_t0]]
            set step_repeat [expr {abs([molar::wrap [expr {$repeated - [lindex $offsets 1]}]])}]

            set frame 0
            foreach offset $offsets {
                figure offset_frame[incr frame]_deg $offset
            }
            figure mean_offset_deg [dict get $summary mean]
            figure mean_lag_deg [dict get $summary lag]
            figure max_error_deg [dict get $summary max_error]
            figure step_repeat_deg $step_repeat
        }
        pedestal {
            set bins [molar::bins $values ""]
            set pedestal [molar::pedestal {*}$bins]
            figure mismatch_i_mv [dict get $pedestal i]
            figure mismatch_q_mv [dict get $pedestal q]
            figure bin_spread_mv [molar::spread {*}$bins]
        }
        default {
            error "bins_post: unknown mode '$mode'"
        }
    }
}

set mode [lindex $argv 0]
set path [lindex $argv 1]
if {$path eq ""} {
    if {![info exists env(SIGNOFF_DIR)]} {
        puts stderr "bins_post: no values file given and SIGNOFF_DIR is not set"
        exit 2
    }
    set path [file join $env(SIGNOFF_DIR) values.txt]
}
if {[catch {main $mode $path} message]} {
    puts stderr "bins_post: $message"
    exit 1
}
