package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
lappend auto_path [file join $root tcl]
package require molar

set pi [expr {acos(-1.0)}]
set frequency 20e6
set t0 62.5e-9

# Bins of an ideal sampler at phase phi (degrees) by the 4-bin rule
proc bins_for {phi} {
    global pi
    set theta [expr {(90.0 - $phi) * $pi / 180.0}]
    set bins {}
    foreach k {0 1 2 3} {
        lappend bins [expr {0.6 + 0.2 * sin($theta + $k * $pi / 2.0)}]
    }
    return $bins
}

# Bench delay whose reference phase is phi
proc delay_for {phi} {
    global frequency t0
    return [expr {$t0 + ($phi - 90.0) / (360.0 * $frequency)}]
}

customMatch near {apply {{expected actual} {
    if {[llength $expected] != [llength $actual]} {return 0}
    foreach e $expected a $actual {
        if {abs($e - $a) > 1e-9} {return 0}
    }
    return 1
}}}

# WRAP
test wrap-1 {edges of the interval} -match near -body {
    list [molar::wrap 180.0] [molar::wrap -180.0] [molar::wrap 540.5] [molar::wrap 359.7] [molar::wrap -0.3]
} -result {180.0 180.0 -179.5 -0.3 -0.3}

# PHASE
test phase-1 {one phase in every quadrant} -match near -body {
    lmap phi {30.0 120.0 -150.0 -60.0} {molar::phase {*}[bins_for $phi]}
} -result {30.0 120.0 -150.0 -60.0}

test phase-2 {x1 and x3 exchanged give the mirrored phase, not the same} -body {
    lassign [bins_for 30.0] x0 x1 x2 x3
    expr {abs([molar::phase $x0 $x3 $x2 $x1] - (-30.0)) < 1e-9 && abs([molar::phase $x0 $x1 $x2 $x3] - 30.0) < 1e-9}
} -result 1

test phase-3 {bins with no signal are refused} -body {
    molar::phase 0.6 0.6 0.6 0.6
} -returnCodes error -match glob -result {*no signal*}

test phase-4 {the bench's own source gives an offset of exactly 0 at all eight delays} -match near -body {
    set offsets {}
    for {set d 0} {$d < 8} {incr d} {
        set phi [expr {22.5 + 45.0 * $d}]
        set delay [delay_for $phi]
        set bins {}
        foreach k {0 1 2 3} {
            set t [expr {$t0 + $k / (4.0 * $frequency)}]
            lappend bins [expr {0.6 + 0.2 * sin(2.0 * $pi * $frequency * ($t - $delay))}]
        }
        lappend offsets [molar::offset $bins $frequency $delay $t0]
    }
    set offsets
} -result {0 0 0 0 0 0 0 0}

test phase-5 {offsets across the wrap stay small} -match near -body {
    set offsets {}
    foreach {reference error} {179.7 0.3 180.3 -0.3 225.0 0.3 315.0 -0.3 179.7 -0.3 180.3 0.3} {
        set bins [bins_for [expr {$reference + $error}]]
        lappend offsets [molar::offset $bins $frequency [delay_for $reference] $t0]
    }
    set offsets
} -result {0.3 -0.3 0.3 -0.3 -0.3 0.3}

test phase-6 {a lag shows as a positive offset} -match near -body {
    set delay [delay_for 45.0]
    set lag 150e-12
    set bins {}
    foreach k {0 1 2 3} {
        set t [expr {$t0 + $k / (4.0 * $frequency) - $lag}]
        lappend bins [expr {0.6 + 0.2 * sin(2.0 * $pi * $frequency * ($t - $delay))}]
    }
    molar::offset $bins $frequency $delay $t0
} -result [expr {360.0 * 20e6 * 150e-12}]

# SUMMARY
test summary-1 {mean, lag and worst error of wrapped offsets} -match near -body {
    set s [molar::summary {0.2 -0.5 0.1}]
    list [dict get $s mean] [dict get $s lag] [dict get $s max_error]
} -result [list [expr {-0.2 / 3}] [expr {0.2 / 3}] [expr {0.5 - 0.2 / 3}]]

test summary-2 {the same worst error in the other order} -match near -body {
    dict get [molar::summary {0.1 -0.5 0.2}] max_error
} -result [expr {0.5 - 0.2 / 3}]

test summary-3 {worst error on the positive side, both orders} -match near -body {
    list [dict get [molar::summary {0.9 -0.1 0.0}] max_error] [dict get [molar::summary {0.0 -0.1 0.9}] max_error]
} -result [list [expr {0.9 - 0.8 / 3}] [expr {0.9 - 0.8 / 3}]]

test summary-4 {offsets are wrapped before the mean} -match near -body {
    set s [molar::summary {-0.3 359.9}]
    list [dict get $s mean] [dict get $s lag] [dict get $s max_error]
} -result {-0.2 0.2 0.1}

test summary-5 {no offsets} -body {
    molar::summary {}
} -returnCodes error -match glob -result {*no offsets*}

# PEDESTAL
test pedestal-1 {axes in mV} -match near -body {
    set p [molar::pedestal 0.6010 0.6 0.6 0.6005]
    list [dict get $p i] [dict get $p q]
} -result [list [expr {1.0 / sqrt(2.0)}] [expr {-0.5 / sqrt(2.0)}]]

# SPREAD
test spread-1 {largest minus smallest bin in mV} -match near -body {
    molar::spread 0.6241 0.6240 0.6244 0.6242
} -result 0.4

test spread-2 {the extremes in either order} -match near -body {
    list [molar::spread 0.6244 0.6241 0.6242 0.6240] [molar::spread 0.6240 0.6242 0.6241 0.6244]
} -result {0.4 0.4}

test spread-3 {a missing bin} -body {
    molar::spread 0.6241 0.6240 0.6244
} -returnCodes error -match glob -result {*four bins are needed, got 3*}

test spread-4 {a bin that is not a number} -body {
    molar::spread 0.6241 nan 0.6244 0.6242
} -returnCodes error -match glob -result {*not a number*}

# VALUES FILES
set cases [file join $root tests cases]

test values-1 {a good file} -match near -body {
    molar::bins [molar::read_values [file join $cases values_good.txt]] frame1_
} -result {0.74142136 0.74142136 0.45857864 0.45857864}

test values-2 {a missing bin} -body {
    molar::bins [molar::read_values [file join $cases values_missing_bin.txt]] frame1_
} -returnCodes error -result {molar: bin frame1_x2 is missing}

test values-3 {a value that is not a number} -body {
    molar::read_values [file join $cases values_not_numeric.txt]
} -returnCodes error -match glob -result {*frame1_x1 is not a number*}

test values-4 {a bin given twice} -body {
    molar::read_values [file join $cases values_duplicated_bin.txt]
} -returnCodes error -match glob -result {*frame1_x2 is given twice*}

test values-5 {a line that is not name = number} -body {
    molar::read_values [file join $cases values_garbled.txt]
} -returnCodes error -match glob -result {*:2: cannot read*}

test values-6 {no file} -body {
    molar::read_values [file join $cases no_such_file.txt]
} -returnCodes error -match glob -result {*cannot read*}

# POST SCRIPT
set post [file join $root benches bins_post.tcl]

proc run_post {args} {
    global post
    set code [catch {exec tclsh $post {*}$args 2>@1} output]
    return [list $code $output]
}

test post-1 {figures of a good file} -body {
    lassign [run_post function [file join $cases values_good.txt]] code output
    list $code [regexp {phase_deg = 45\n} $output] [regexp {offset_deg = -135\n} $output] \
        [regexp {phase_error_deg = 135$} $output]
} -result {0 1 1 1}

foreach {name file message} {
    missing values_missing_bin.txt {bin frame1_x2 is missing}
    not_numeric values_not_numeric.txt {frame1_x1 is not a number}
    duplicated values_duplicated_bin.txt {frame1_x2 is given twice}
} {
    test post-$name "the post script fails on a $name bin" -body {
        lassign [run_post function [file join $cases $file]] code output
        list $code [string match "*$message*" $output] [regexp {_deg =} $output]
    } -result {1 1 0}
}

# A phase bench's values file: eight frames 45 degrees apart from 22.5 degrees, each bin read with
# the given offset, and the repeat of frame 2 at repeat_delay (frame 2's delay unless given)
proc phase_values {offsets repeat {repeat_delay ""}} {
    global frequency t0
    set lines [list "frequency = $frequency" "frames = [llength $offsets]"]
    set frame 0
    foreach offset $offsets {
        set phi [expr {22.5 + 45.0 * $frame}]
        incr frame
        lappend lines "frame${frame}_delay = [delay_for $phi]" "frame${frame}_t0 = $t0"
        foreach k {0 1 2 3} x [bins_for [expr {$phi + $offset}]] {
            lappend lines "frame${frame}_x$k = $x"
        }
    }
    if {$repeat_delay eq ""} {
        set repeat_delay [delay_for 67.5]
    }
    lappend lines "repeat_delay = $repeat_delay" "repeat_t0 = $t0"
    foreach k {0 1 2 3} x [bins_for [expr {67.5 + $repeat}]] {
        lappend lines "repeat_x$k = $x"
    }
    return [makeFile [join $lines \n] phase_values.txt]
}

proc figures {output} {
    set result [dict create]
    foreach {-> name value} [regexp -all -inline -line {^(\w+) = (\S+)$} $output] {
        dict set result $name $value
    }
    return $result
}

set offsets {0.2 0.3 -0.4 0.0 0.1 0.2 -0.1 0.5}

test post-phase-1 {figures of the phase bench, the repeat after frame 2} -match near -body {
    lassign [run_post phase [phase_values $offsets 0.32]] code output
    set f [figures $output]
    list $code [dict get $f offset_frame3_deg] [dict get $f mean_offset_deg] [dict get $f mean_lag_deg] \
        [dict get $f max_error_deg] [dict get $f step_repeat_deg]
} -result {0 -0.4 0.1 0.1 0.5 0.02}

test post-phase-2 {a repeat below frame 2's offset gives a positive step_repeat_deg too} -match near -body {
    lassign [run_post phase [phase_values $offsets 0.27]] code output
    list $code [dict get [figures $output] step_repeat_deg]
} -result {0 0.03}

test post-phase-3 {a repeat at another delay than frame 2's fails with no figure} -body {
    lassign [run_post phase [phase_values $offsets 0.3 [delay_for 22.5]]] code output
    list $code [string match "*not at frame 2's delay*" $output] [regexp {_deg =} $output]
} -result {1 1 0}

test post-phase-4 {a missing repeat bin fails with no figure} -body {
    set path [phase_values $offsets 0.3]
    set channel [open $path]
    set text [read $channel]
    close $channel
    makeFile [regsub -line {^repeat_x2 = .*$} $text ""] phase_values.txt
    lassign [run_post phase $path] code output
    list $code [string match "*repeat_x2 is missing*" $output] [regexp {_deg =} $output]
} -result {1 1 0}

test post-pedestal {pedestal figures of a good file} -body {
    lassign [run_post pedestal [file join $cases pedestal_good.txt]] code output
    list $code [regexp {mismatch_i_mv = -0.00834386\n} $output] [regexp {mismatch_q_mv = -0.0665387\n} $output] \
        [regexp {bin_spread_mv = 0.1497$} $output]
} -result {0 1 1 1}

test post-pedestal-missing {the pedestal figures fail on a missing bin} -body {
    lassign [run_post pedestal [file join $cases pedestal_missing_bin.txt]] code output
    list $code [string match "*bin x2 is missing*" $output] [regexp {_mv =} $output]
} -result {1 1 0}

# PEDESTAL COMPARISON
set compare [file join $root scripts pedestal_compare.tcl]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] molar_compare_[pid]]

# A run tree as signoff sim leaves it, one nominal run per bench and corner, with I and Q in mV
# put on x0 and x1 and the other bins at 0.6 V
proc run_tree {name block_i block_q channel_i channel_q} {
    global scratch
    set folder [file join $scratch $name]
    file delete -force $folder
    set root2 [expr {sqrt(2.0)}]
    foreach corner {typical slow fast} {
        foreach {bench i q} [list pedestal $block_i $block_q pedestal_channel $channel_i $channel_q] {
            set path [file join $folder spec $bench $corner]
            file mkdir $path
            set channel [open [file join $path values.txt] w]
            puts $channel [format "x0 = %.10e" [expr {0.6 + 1e-3*$i*$root2}]]
            puts $channel [format "x1 = %.10e" [expr {0.6 + 1e-3*$q*$root2}]]
            puts $channel "x2 = 6.0e-01"
            puts $channel "x3 = 6.0e-01"
            close $channel
        }
    }
    return $folder
}

proc run_compare {args} {
    global compare
    set code [catch {exec tclsh $compare {*}$args 2>@1} output]
    return [list $code $output]
}

test compare-1 {differences within the limit} -body {
    set runs [run_tree within -0.01 -0.07 0.02 -0.12]
    lassign [run_compare $runs $runs] code output
    list $code [regexp {typical  1e-3 +-0.0100 +-0.0700 +0.0200 +-0.1200 +-0.0300 within +0.0500 within} $output] \
        [regexp {within 0.1 mV at every corner} $output]
} -result {0 1 1}

test compare-2 {a difference beyond the limit in either direction} -body {
    lassign [run_compare [run_tree higher 0.0 0.15 0.0 0.0] [run_tree lower 0.0 0.0 0.0 0.15]] code output
    list $code [regexp {fast +1e-3 .* 0.1500 missed} $output] [regexp {fast +5e-4 .* -0.1500 missed} $output] \
        [regexp {missed Q at typical \(reltol 1e-3\), Q at typical \(reltol 5e-4\)} $output]
} -result {0 1 1 1}

test compare-3 {the change with reltol halved} -body {
    lassign [run_compare [run_tree first 0.01 0.02 0.03 0.04] [run_tree second 0.02 0.0 0.03 0.1]] code output
    regexp {slow +0.0100 +-0.0200 +0.0000 +0.0600} $output
} -result 1

test compare-4 {a missing run fails and prints no table} -body {
    set runs [run_tree missing 0.0 0.0 0.0 0.0]
    file delete [file join $runs spec pedestal_channel slow values.txt]
    lassign [run_compare $runs $runs] code output
    list $code [string match "*cannot read*slow*" $output] [regexp {block_i} $output]
} -result {1 1 0}

test post-mode {an unknown mode fails} -body {
    lindex [run_post frequency [file join $cases values_good.txt]] 0
} -result 1

file delete -force $scratch
cleanupTests
