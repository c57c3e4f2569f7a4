source [file join [file dirname [file normalize [info script]]] blocks.tcl]

# One delay off the 45 degree grid, where a third harmonic and the carry both move the phase
set delay_deg 22.5

proc main {} {
    global delay_deg
    blocks::start
    set params [blocks::parameters 0]

    # TRANSISTORS
    # The function bench's whole channel with the sequencer RTL in d_cosim, at the same delay
    set body "[blocks::bench_circuit function.sp]\n[blocks::bench_control function.sp]"
    set body [blocks::replace $body {(22.5 - 90)} "($delay_deg - 90)"]
    set body [blocks::replace $body {$ROOT} $blocks::root]
    blocks::simulate channel "molar-bins whole channel at one delay, against the model" $body
    set values [molar::read_values [file join $blocks::dir values.txt]]
    set transistor [molar::offset [molar::bins $values frame1_] [molar::value $values frequency] \
        [molar::value $values frame1_delay] [molar::value $values frame1_t0]]

    # MODEL
    set output [blocks::run_timed circle tclsh [file join $blocks::root model circle.tcl] $params \
        --delay_deg $delay_deg --work [file join $blocks::dir model]]
    if {![regexp -line {^\s*phase_offset_deg\s*=\s*(\S+)\s*$} $output -> model] || ![molar::finite $model]} {
        error "the model printed no phase_offset_deg"
    }

    puts [format "phase_delta_deg = %.6g" [expr {abs([molar::wrap [expr {$transistor - $model}]])}]]
    puts [format "transistor_offset_deg = %.6g" $transistor]
    puts [format "model_offset_deg = %.6g" $model]
    puts [format "cpu_s = %.1f" $blocks::cpu_s]
}

if {[catch {main} message]} {
    puts stderr "agreement bench: $message"
    exit 1
}
