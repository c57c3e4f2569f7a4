#!/usr/bin/env tclsh
# usage: tclsh scripts/pedestal_compare.tcl RUNS HALVED_RUNS

lappend auto_path [file join [file dirname [file normalize [info script]]] .. tcl]
package require molar

set limit_mv 0.1
set corners {typical slow fast}

# I and Q of one nominal run, from the values that its deck wrote
proc axes {runs bench corner} {
    set path [file join $runs spec $bench $corner values.txt]
    return [molar::pedestal {*}[molar::bins [molar::read_values $path] ""]]
}

proc verdict {difference} {
    global limit_mv
    return [expr {abs($difference) <= $limit_mv ? "within" : "missed"}]
}

proc main {runs halved} {
    global corners limit_mv

    # READ EVERY RUN
    # All are read before anything is printed, so a missing run prints no table.
    foreach corner $corners {
        foreach {reltol folder} [list 1e-3 $runs 5e-4 $halved] {
            set measured(block,$corner,$reltol) [axes $folder pedestal $corner]
            set measured(channel,$corner,$reltol) [axes $folder pedestal_channel $corner]
        }
    }

    puts "Block bench against the channel's second frame, nominal, mV (difference at most $limit_mv)"
    puts [string trimright [format "%-8s %-6s %9s %9s %9s %9s %9s %-7s %9s %-7s" \
        corner reltol block_i block_q channel_i channel_q diff_i "" diff_q ""]]
    set missed {}
    foreach corner $corners {
        foreach reltol {1e-3 5e-4} {
            set line [format "%-8s %-6s" $corner $reltol]
            foreach deck {block channel} {
                foreach axis {i q} {
                    append line [format " %9.4f" [dict get $measured($deck,$corner,$reltol) $axis]]
                }
            }
            foreach axis {i q} {
                set difference [expr {[dict get $measured(block,$corner,$reltol) $axis] \
                    - [dict get $measured(channel,$corner,$reltol) $axis]}]
                set word [verdict $difference]
                if {$word eq "missed"} {
                    lappend missed "[string toupper $axis] at $corner (reltol $reltol)"
                }
                append line [format " %9.4f %-7s" $difference $word]
            }
            puts [string trimright $line]
        }
    }

    puts ""
    puts "Change with reltol halved, mV"
    puts [format "%-8s %9s %9s %9s %9s" corner block_i block_q channel_i channel_q]
    foreach corner $corners {
        set line [format "%-8s" $corner]
        foreach deck {block channel} {
            foreach axis {i q} {
                append line [format " %9.4f" [expr {[dict get $measured($deck,$corner,5e-4) $axis] \
                    - [dict get $measured($deck,$corner,1e-3) $axis]}]]
            }
        }
        puts $line
    }

    puts ""
    if {[llength $missed] == 0} {
        puts "pedestal-compare: I and Q within $limit_mv mV at every corner"
    } else {
        puts "pedestal-compare: missed [join $missed {, }]"
    }
}

if {[llength $argv] != 2} {
    puts stderr "usage: tclsh scripts/pedestal_compare.tcl RUNS HALVED_RUNS"
    exit 2
}
if {[catch {main {*}$argv} message]} {
    puts stderr "pedestal_compare: $message"
    exit 1
}
