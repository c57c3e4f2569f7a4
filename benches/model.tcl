source [file join [file dirname [file normalize [info script]]] blocks.tcl]

proc main {} {
    blocks::start
    set params [blocks::parameters]

    # FULL CIRCLE
    set work [file join $blocks::dir model]
    set output [blocks::run_timed circle tclsh [file join $blocks::root model circle.tcl] $params \
        --delays 360 --work $work]
    if {![regexp -line {^\s*p99_error_deg\s*=\s*(\S+)\s*$} $output -> p99] || ![molar::finite $p99]} {
        error "the model printed no p99_error_deg"
    }
    regexp -line {^\s*mean_offset_deg\s*=\s*(\S+)\s*$} $output -> mean

    puts [format "p99_error_deg = %.6g" $p99]
    if {[info exists mean] && [molar::finite $mean]} {
        puts [format "model_mean_offset_deg = %.6g" $mean]
    }
    puts [format "cpu_s = %.1f" $blocks::cpu_s]
}

if {[catch {main} message]} {
    puts stderr "model bench: $message"
    exit 1
}
