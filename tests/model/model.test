package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] .. ..]]
set work [file join $root build model_test]
set pi [expr {acos(-1.0)}]

# Runs the circle and returns its figures as a dict, or raises the runner's error
proc circle {name args} {
    global root work
    set output [exec tclsh [file join $root model circle.tcl] [file join $root tests cases $name] \
                    --work $work {*}$args 2>@1]
    set figures [dict create]
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> figure value]} {
            dict set figures $figure $value
        }
    }
    return $figures
}

# LAG
test lag-1 {250 ps of tracking lag on every bin is a mean offset of +1.80 degrees} -body {
    set figures [circle model_ideal_lag.txt]
    list [expr {abs([dict get $figures mean_offset_deg] - 1.80) <= 0.01}] \
         [expr {[dict get $figures max_error_deg] < 1e-4}]
} -result {1 1}

test lag-2 {one frame keeps the lag where the bench phase wraps} -body {
    lmap degrees {179.5 -179.5 225} {
        expr {abs([dict get [circle model_ideal_lag.txt --delay_deg $degrees] phase_offset_deg] - 1.80) <= 0.01}
    }
} -result {1 1 1}

# ISLAND EXCURSION
# A read that keeps r of the input's move e over the half cycle from phb's fall to phi's fall looks
# sampled later: atan(r sin d / (1 - r + r cos d)) with d the half cycle's angle at 20 MHz.
test excursion-1 {an excursion ratio of +1 % turns the lag back and -1 % adds to it} -body {
    set half [expr {2.0 * $pi * 20e6 * 3.125e-9}]
    lmap name {model_excursion_up.txt model_excursion_down.txt} ratio {0.01 -0.01} {
        set shift [expr {atan($ratio * sin($half) / (1.0 - $ratio + $ratio * cos($half))) * 180.0 / $pi}]
        set figures [circle $name]
        list [expr {abs([dict get $figures mean_offset_deg] - (1.80 - $shift)) <= 0.005}] \
             [expr {[dict get $figures max_error_deg] < 1e-3}]
    }
} -result {{1 1} {1 1}}

# NONLINEARITY
test harmonic-1 {a third harmonic of 1 % is a phase ripple of 0.01 rad peak} -body {
    set figures [circle model_third_harmonic.txt]
    set ripple [expr {0.01 * 180.0 / $pi}]
    list [expr {abs([dict get $figures max_error_deg] / $ripple - 1.0) <= 0.05}] \
         [expr {abs([dict get $figures mean_offset_deg]) < 1e-4}]
} -result {1 1}

# PEDESTAL
test pedestal-1 {0.8 mV on one bin is a ripple of 0.8 mV / 0.4 V rad peak, on bin 0 as on bin 2} -body {
    set ripple [expr {0.8e-3 / 0.4 * 180.0 / $pi}]
    lmap name {model_pedestal_bin0.txt model_pedestal_bin2.txt} {
        expr {abs([dict get [circle $name] max_error_deg] / $ripple - 1.0) <= 0.02}
    }
} -result {1 1}

test pedestal-2 {at 90 degrees a pedestal on bin 0 turns the phase back and one on bin 2 forward} -body {
    set ripple [expr {0.8e-3 / 0.4 * 180.0 / $pi}]
    lmap name {model_pedestal_bin0.txt model_pedestal_bin2.txt} sign {-1 1} {
        set offset [dict get [circle $name --delay_deg 90] phase_offset_deg]
        expr {abs($offset - $sign * $ripple) <= 0.02 * $ripple}
    }
} -result {1 1}

# BAD INPUT
test parameters-1 {a missing parameter stops the run} -body {
    circle model_missing.txt
} -returnCodes error -match glob -result {*carry2_ratio is missing*}

test parameters-2 {a garbled value stops the run} -body {
    circle model_garbled.txt
} -returnCodes error -match glob -result {*gain has no readable value*}

test parameters-3 {a parameter file that does not exist stops the run} -body {
    circle model_none.txt
} -returnCodes error -match glob -result {*no parameter file*}

# SIMULATORS
test simulators-1 {Icarus and Verilator print the same figures with noise and mismatch} -body {
    set icarus [circle model_mismatch.txt --simulator icarus]
    set verilator [circle model_mismatch.txt --simulator verilator]
    list [expr {$icarus eq $verilator}] [expr {[dict get $icarus p99_error_deg] > 0.05}]
} -result {1 1}

cleanupTests
