# Shared by the logic command benches: the work folder, the sources around the model, and one
# simulator's build and run, which must print its figure exactly once.

set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
if {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne ""} {
    set work [file normalize $env(SIGNOFF_DIR)]
} else {
    set work [file join $root build $bench]
}
file mkdir $work

set sources [lmap name [list rtl/sequencer.sv model/phase_lines.sv model/channel_model.sv \
                            model/sequenced_channel.sv model/phase_math.sv tb/frame_reference.sv tb/$bench.sv] {
    file join $root $name
}]
set params +params=[file join $root tests cases model_mismatch.txt]

proc fail {message} {
    puts stderr "$::bench: $message"
    exit 1
}

# Builds and runs the bench in one simulator and returns the count it prints as FIGURE
proc count {simulator figure build run} {
    global work
    set log [file join $work $simulator.log]
    if {[catch {exec {*}$build >$log 2>@1}]} {
        fail "$simulator does not compile the bench, see $log"
    }
    set status [catch {exec {*}$run 2>@1} output]
    set channel [open $log a]
    puts $channel $output
    close $channel
    if {$status} {
        fail "$simulator run failed, see $log"
    }
    set counts [regexp -all -inline -line "^$figure = (\\d+)\$" $output]
    if {[llength $counts] != 2} {
        fail "$simulator printed [expr {[llength $counts] / 2}] counts of $figure, see $log"
    }
    return [lindex $counts 1]
}
