package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root benches blocks.tcl]

# Readout values that the fit's own form gives for the given parameters
proc readout_values {offsets gains a2 a3 carry {ratio 0.0}} {
    set measured {}
    foreach {levels excursions preread} $blocks::readout_runs {
        set values [dict create]
        set previous 0.0
        if {$preread} {
            set previous 0.1934
            dict set values pre [expr {$blocks::vcm + $previous}]
        }
        foreach k {0 1 2 3} x $levels e $excursions {
            set deviation [expr {[lindex $offsets $k] + [lindex $gains $k]*$x + $a2*$x*$x + $a3*$x*$x*$x \
                + [lindex $carry $k]*$previous + $ratio*$e}]
            dict set values y$k [expr {$blocks::vcm + $deviation}]
            set previous $deviation
        }
        lappend measured $values
    }
    return $measured
}

customMatch near {apply {{expected actual} {
    foreach e $expected a $actual {
        if {abs($e - $a) > 1e-9 * max(1.0, abs($e))} {return 0}
    }
    return 1
}}}

# READOUT FIT
test fit-1 {the readout runs fix every term of the readout form} -body {
    set offsets {0.0071 0.0075 0.0069 0.0078}
    set gains {0.985 0.982 0.986 0.979}
    set carry {0.0002 -0.004 0.003 0.0061}
    set fit [blocks::readout_fit $blocks::readout_runs [readout_values $offsets $gains -0.0021 0.0135 $carry -0.0027]]
    concat [dict get $fit offsets] [dict get $fit gains] [dict get $fit gain] \
        [expr {[dict get $fit nl2]*[dict get $fit gain]}] [expr {[dict get $fit nl3]*[dict get $fit gain]}] \
        [dict get $fit carry] [dict get $fit excursion] [dict get $fit residual_v]
} -match near -result {0.0071 0.0075 0.0069 0.0078 0.985 0.982 0.986 0.979 0.983 -0.0021 0.0135 0.0002 -0.004 0.003 0.0061 -0.0027 0}

test fit-1b {an excursion term of either sign is told apart from the offsets and gains} -body {
    set zero {0 0 0 0}
    set up [blocks::readout_fit $blocks::readout_runs [readout_values $zero {1 1 1 1} 0 0 $zero 0.004]]
    set down [blocks::readout_fit $blocks::readout_runs [readout_values $zero {1 1 1 1} 0 0 $zero -0.004]]
    concat [dict get $up excursion] [dict get $down excursion] [dict get $up offsets] [dict get $down gains]
} -match near -result {0.004 -0.004 0 0 0 0 1 1 1 1}

test fit-2 {a missing slot value stops the fit} -body {
    set measured [readout_values {0 0 0 0} {1 1 1 1} 0 0 {0 0 0 0}]
    lset measured 1 [dict remove [lindex $measured 1] y2]
    blocks::readout_fit $blocks::readout_runs $measured
} -returnCodes error -result {molar: y2 is missing}

test fit-3 {levels that cannot tell the carry from the gain are refused} -body {
    set runs {{0.2 -0.2 0.2 -0.2} {0 0 0 0} 0 {-0.2 0.2 -0.2 0.2} {0 0 0 0} 0}
    set measured [lrange [readout_values {0 0 0 0} {1 1 1 1} 0 0 {0 0 0 0}] 0 1]
    blocks::readout_fit $runs $measured
} -returnCodes error -match glob -result {readout fit: the levels do not fix parameter *}

# PROBES
test probes-1 {an extracted block's inner nets are named instance_net} -body {
    set blocks::separator _
    blocks::inner_names "Vhold xcore.xbs0.ct b 1\nlet d = v(xmux.xisl0.g) - v(xcore.xpb0.cb)"
} -result "Vhold xcore.xbs0_ct b 1\nlet d = v(xmux.xisl0_g) - v(xcore.xpb0_cb)"

test probes-2 {a schematic keeps the hierarchy} -body {
    set blocks::separator .
    blocks::inner_names "v(xmux.xrst.ct)"
} -result "v(xmux.xrst.ct)"

cleanupTests
