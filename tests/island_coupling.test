package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]

# Runs the island coupling deck on a stand-in core of capacitors and returns
# what it prints as name value pairs. A missing netlist gives no stand-in.
proc coupling_figures {netlist} {
    global root
    set dir [makeDirectory coupling_run]
    set fh [open [file join $root benches island_coupling.sp]]
    set deck [read $fh]
    close $fh
    set include [file join $root tests cases $netlist]
    set title [lindex [split $deck \n] 0]
    set body [join [lrange [split $deck \n] 1 end] \n]
    regsub {\.include spice/sampler_core\.spice} $body ".include $include" body
    set fh [open [file join $dir deck.sp] w]
    puts $fh "$title\n.param vdd=1.2\n$body"
    close $fh
    catch {exec ngspice -b [file join $dir deck.sp] 2>@1} output
    set figures {}
    foreach line [split $output \n] {
        if {[regexp {^(\w+_ff) = (\S+)$} $line -> name value]} {
            lappend figures $name $value
        }
    }
    removeDirectory coupling_run
    return $figures
}

customMatch near {apply {{expected actual} {
    if {[llength $expected] != [llength $actual]} {return 0}
    foreach {en ev} $expected {an av} $actual {
        if {$en ne $an || abs($ev - $av) > 1e-6} {return 0}
    }
    return 1
}}}

# KNOWN ANSWERS
test coupling-1 {island 1 the worst, later plates and own plates not counted} -match near -body {
    coupling_figures coupling_island1_worst.spice
} -result {island1_coupling_ff 0.3 island2_coupling_ff 0.05 island3_coupling_ff 0.2 coupling_ff 0.3}

test coupling-2 {island 2 the worst} -match near -body {
    coupling_figures coupling_island2_worst.spice
} -result {island1_coupling_ff 0.1 island2_coupling_ff 0.7 island3_coupling_ff 0.2 coupling_ff 0.7}

test coupling-3 {island 3 the worst} -match near -body {
    coupling_figures coupling_island3_worst.spice
} -result {island1_coupling_ff 0.1 island2_coupling_ff 0.2 island3_coupling_ff 0.5 coupling_ff 0.5}

# FAILURES
test coupling-4 {no netlist, no figure} -body {
    coupling_figures no_such_core.spice
} -result {}

test coupling-5 {a core without the island port gives no figure} -body {
    coupling_figures coupling_port_missing.spice
} -result {}

test coupling-6 {an analysis that fails gives no figure} -body {
    coupling_figures coupling_shorted.spice
} -result {}

cleanupTests
