set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
if {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne ""} {
    set work [file normalize $env(SIGNOFF_DIR)]
} else {
    set work [file join $root build sequencer_bench]
}
file mkdir $work

set sources [lmap name {rtl/sequencer.sv model/phase_lines.sv model/channel_model.sv model/sequenced_channel.sv model/phase_math.sv tb/sequencer_bench.sv} {
    file join $root $name
}]
set params +params=[file join $root tests cases model_mismatch.txt]

proc fail {message} {
    puts stderr "sequencer_bench: $message"
    exit 1
}

# Builds and runs the bench in one simulator and returns the count it prints
proc failures {simulator build run} {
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
    set counts [regexp -all -inline -line {^failures = (\d+)$} $output]
    if {[llength $counts] != 2} {
        fail "$simulator printed [expr {[llength $counts] / 2}] failure counts, see $log"
    }
    puts "$simulator: [lindex $counts 1] failures"
    return [lindex $counts 1]
}

# ICARUS
set icarus [failures icarus \
    [list iverilog -g2012 -o [file join $work sequencer_bench.vvp] {*}$sources] \
    [list vvp -n [file join $work sequencer_bench.vvp] $params]]

# VERILATOR
# The sequencer's width warnings are Verilator lint only, and its latch is meant.
set verilator [failures verilator \
    [list verilator --binary --timing --build-jobs 1 -Wno-WIDTHEXPAND -Wno-WIDTHTRUNC -Wno-COMBDLY \
         -Mdir [file join $work verilator] --top-module sequencer_bench -o sequencer_bench {*}$sources] \
    [list [file join $work verilator sequencer_bench] $params]]

puts "failures = [expr {$icarus + $verilator}]"
