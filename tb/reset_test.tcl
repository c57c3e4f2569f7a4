set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
if {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne ""} {
    set work [file normalize $env(SIGNOFF_DIR)]
} else {
    set work [file join $root build reset_test]
}
file mkdir $work

proc fail {message} {
    puts stderr "reset_test: $message"
    exit 1
}

set sources [lmap name {rtl/sequencer.sv model/phase_lines.sv model/channel_model.sv model/sequenced_channel.sv model/phase_math.sv tb/reset_test.sv} {
    file join $root $name
}]
set binary [file join $work reset_test.vvp]
set log [file join $work icarus.log]

if {[catch {exec iverilog -g2012 -o $binary {*}$sources >$log 2>@1}]} {
    fail "Icarus does not compile the test, see $log"
}
set status [catch {exec vvp -n $binary +params=[file join $root tests cases model_mismatch.txt] 2>@1} output]
set channel [open $log a]
puts $channel $output
close $channel
if {$status} {
    fail "Icarus run failed, see $log"
}

set counts [regexp -all -inline -line {^unknown_outputs = (\d+)$} $output]
if {[llength $counts] != 2} {
    fail "the test printed [expr {[llength $counts] / 2}] counts, see $log"
}
puts "unknown_outputs = [lindex $counts 1]"
