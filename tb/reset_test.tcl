set bench reset_test
source [file join [file dirname [file normalize [info script]]] logic_bench.tcl]

set unknown [count icarus unknown_outputs \
    [list iverilog -g2012 -o [file join $work $bench.vvp] {*}$sources] \
    [list vvp -n [file join $work $bench.vvp] $params]]
puts "unknown_outputs = $unknown"
