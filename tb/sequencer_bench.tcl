set bench sequencer_bench
source [file join [file dirname [file normalize [info script]]] logic_bench.tcl]

# ICARUS
set icarus [count icarus failures \
    [list iverilog -g2012 -o [file join $work $bench.vvp] {*}$sources] \
    [list vvp -n [file join $work $bench.vvp] $params]]
puts "icarus: $icarus failures"

# VERILATOR
# The sequencer's width warnings are Verilator lint only, and its latch is meant.
set verilator [count verilator failures \
    [list verilator --binary --timing --build-jobs 1 -Wno-WIDTHEXPAND -Wno-WIDTHTRUNC -Wno-COMBDLY \
         -Mdir [file join $work verilator] --top-module $bench -o $bench {*}$sources] \
    [list [file join $work verilator $bench] $params]]
puts "verilator: $verilator failures"

puts "failures = [expr {$icarus + $verilator}]"
