#!/usr/bin/env tclsh
# Usage: tclsh scripts/datasheet_plots.tcl RUN_FOLDER RUN_NAME [OUT_FOLDER]

package require csv
lappend auto_path [file join [file dirname [file normalize [info script]]] .. tcl]
package require molar

proc fail {message} {
    puts stderr "datasheet_plots: $message"
    exit 1
}

proc read_file {path} {
    if {![file readable $path]} { fail "missing $path" }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc write_file {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# Figures a run printed, "name = number" lines of run.log and post.log
proc figures {folder} {
    set result [dict create]
    foreach log {run.log post.log} {
        set path [file join $folder $log]
        if {![file exists $path]} continue
        foreach line [split [read_file $path] \n] {
            if {[regexp {^\s*([A-Za-z_]\w*)\s*=\s*(\S+)} $line -> name value] && [string is double -strict $value]} {
                dict set result [string tolower $name] $value
            }
        }
    }
    return $result
}

proc figure {values name folder} {
    if {![dict exists $values $name]} { fail "$folder printed no $name" }
    return [dict get $values $name]
}

# ROWS OF THE RUN
# Each plot covers the corners and samples at which its rows were judged.
proc read_rows {path} {
    set rows {}
    set lines [split [string trim [read_file $path]] \n]
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} { fail "$path has no header" }
    foreach line [lrange $lines 1 end] {
        lassign [csv::split $line] row where value unit netlist
        lappend rows [dict create row $row where $where value $value unit $unit netlist $netlist]
    }
    return $rows
}

proc row_entries {rows name} {
    set result {}
    foreach entry $rows {
        if {[dict get $entry row] eq $name} { lappend result $entry }
    }
    if {![llength $result]} { fail "the run has no row $name" }
    return $result
}

proc corner_of {entry} {
    if {![regexp {^([a-z_]+)} [dict get $entry where] -> corner]} {
        fail "cannot read a corner from '[dict get $entry where]'"
    }
    return $corner
}

proc corners_of {rows name} {
    set result {}
    foreach entry [row_entries $rows $name] {
        set corner [corner_of $entry]
        if {$corner ni $result} { lappend result $corner }
    }
    return $result
}

proc bench_folder {bench corner} {
    set folder [file join $::spec $bench $corner]
    if {![file isdirectory $folder]} { fail "missing $folder" }
    return $folder
}

proc gnuplot {name script} {
    set path [file join $::work $name.gp]
    write_file $path "set terminal pngcairo size 640,400 font \"DejaVu Sans,10\"\nset output \"[file join $::out $name.png]\"\n$script"
    if {[catch {exec gnuplot $path 2>@1} message]} { fail "gnuplot on $name: $message" }
    puts "wrote [file join $::out $name.png]"
}

# ARGUMENTS
if {[llength $argv] < 2 || [llength $argv] > 3} {
    puts stderr "usage: tclsh scripts/datasheet_plots.tcl RUN_FOLDER RUN_NAME \[OUT_FOLDER\]"
    exit 2
}
lassign $argv run run_name out
if {$out eq ""} { set out doc }
if {[string trim $run_name] eq ""} { fail "the run needs a name" }
if {[auto_execok gnuplot] eq ""} { fail "gnuplot is not installed" }
set spec [file join $run spec]
set rows [read_rows [file join $spec values.csv]]
set out [file normalize $out]
set work [file join [file dirname [file normalize [info script]]] .. build plots]
file mkdir $out $work
# gnuplot's enhanced text would read _ ^ @ & ~ and braces in the run's name as markup
set caption [string map {\" ' \{ ( \} ) _ {\\_} ^ {\\^} @ {\\@} & {\\&} ~ {\\~}} $run_name]
set colours {typical "#1f4e9c" slow "#c0392b" fast "#2e8b57"}

proc colour {corner} {
    if {[dict exists $::colours $corner]} { return [dict get $::colours $corner] }
    return "#555555"
}

# PHASE ERROR AGAINST DELAY
set plots {}
foreach corner [corners_of $rows phase_error] {
    set folder [bench_folder phase $corner]
    set bench [molar::read_values [file join $folder values.txt]]
    set printed [figures $folder]
    set mean [figure $printed mean_offset_deg $folder]
    set data ""
    for {set frame 1} {$frame <= int([molar::value $bench frames])} {incr frame} {
        # bench phase 90 + 360 f (tau - t_0), wrapped into 0 to 360 degrees
        set frequency [molar::value $bench frequency]
        set delay [molar::value $bench frame${frame}_delay]
        set edge [molar::value $bench frame${frame}_t0]
        set phase [expr {fmod(fmod(90.0 + 360.0 * $frequency * ($delay - $edge), 360.0) + 360.0, 360.0)}]
        set error [expr {[figure $printed offset_frame${frame}_deg $folder] - $mean}]
        append data [format "%.4f %.6f\n" $phase $error]
    }
    if {$data eq ""} { fail "$folder has no frames" }
    write_file [file join $work phase_$corner.dat] $data
    lappend plots "\"[file join $work phase_$corner.dat]\" using 1:2 with linespoints lw 2 pt 7 lc rgb \"[colour $corner]\" title \"$corner, mean offset [format %.2f $mean] deg\""
}
gnuplot phase_error "
set title \"Phase error against bench phase\\n{/*0.8 $caption}\"
set xlabel \"bench phase (deg)\"
set xrange \[0:360\]
set xtics 45
set ylabel \"offset from the corner's mean (deg)\"
set grid
set key bottom left font \",9\"
set offsets 0, 0, graph 0.35, graph 0.1
plot [join $plots {, }]
"

# PEDESTAL HISTOGRAM
set values_i {}
set values_q {}
set sigmas [dict create]
foreach axis {i q} {
    foreach entry [row_entries $rows pedestal_mismatch_$axis] {
        set corner [corner_of $entry]
        dict lappend sigmas $corner [format "%s %.3f" [string toupper $axis] [dict get $entry value]]
        if {![regexp {of (\d+) samples} [dict get $entry where] -> count]} {
            fail "pedestal_mismatch_$axis at $corner is not a statistic over samples"
        }
        for {set sample 1} {$sample <= $count} {incr sample} {
            set folder [bench_folder pedestal ${corner}_sample_$sample]
            lappend values_$axis [figure [figures $folder] mismatch_${axis}_mv $folder]
        }
    }
}
foreach axis {i q} {
    write_file [file join $work pedestal_$axis.dat] "[join [set values_$axis] \n]\n"
}
set all [concat $values_i $values_q]
set low [tcl::mathfunc::min {*}$all]
set high [tcl::mathfunc::max {*}$all]
set width [expr {max(($high - $low) / 12.0, 0.005)}]
set notes {}
dict for {corner values} $sigmas {
    lappend notes "$corner [join $values { }]"
}
gnuplot pedestal_histogram "
set title \"Pedestal mismatch over [llength $values_i] samples of each axis\\n{/*0.8 $caption}\"
set label 1 \"sigma (mV): [join $notes {, }]\" at graph 0.02, graph 0.94 font \",8\"
set key top left at graph 0.02, graph 0.88 font \",9\"
set ytics [expr {[llength $values_i] > 20 ? 2 : 1}]
set xlabel \"mismatch (mV)\"
set ylabel \"samples\"
set style fill transparent solid 0.45 border
set boxwidth $width absolute
set grid ytics
set yrange \[0:*\]
set offsets graph 0.05, graph 0.05, graph 0.15, 0
bin(x) = $width * floor(x / $width) + $width / 2.0
plot \"[file join $work pedestal_i.dat]\" using (bin(\$1)):(1.0) smooth frequency with boxes lc rgb \"#1f4e9c\" title \"I, (x0 - x2)/sqrt 2\", \\
     \"[file join $work pedestal_q.dat]\" using (bin(\$1)):(1.0) smooth frequency with boxes lc rgb \"#c0392b\" title \"Q, (x1 - x3)/sqrt 2\"
"

# LOOP GAIN AND PHASE
set gain_plots {}
set phase_plots {}
set corners [corners_of $rows phase_margin]
foreach corner [corners_of $rows reset_phase_margin] {
    if {$corner ni $corners} { lappend corners $corner }
}
foreach corner $corners {
    set folder [bench_folder loop $corner]
    foreach configuration {flip reset} label {flip-around reset} dash {1 2} {
        set path [file join $folder loop_$configuration.txt]
        if {![file readable $path]} { fail "missing $path" }
        set style "with lines lw 2 dt $dash lc rgb \"[colour $corner]\""
        lappend gain_plots "\"$path\" using 1:2 $style title \"$label, $corner\""
        lappend phase_plots "\"$path\" using 1:3 $style notitle"
    }
}
gnuplot loop_gain "
set multiplot layout 2,1 title \"Amplifier loop gain, flip-around and reset\\n{/*0.8 $caption}\"
set logscale x
set format x \"10^{%L}\"
set grid
set xrange \[10:2e9\]
set lmargin 10
set ylabel \"gain (dB)\"
set key at graph 0.02, graph 0.8 left top Left reverse samplen 2 font \",7\"
unset xlabel
plot [join $gain_plots {, }]
set ylabel \"phase (deg)\"
set ytics 90
set xlabel \"frequency (Hz)\"
plot [join $phase_plots {, }]
unset multiplot
"

# POWER SPLIT
set entry [lindex [row_entries $rows power] 0]
set corner [corner_of $entry]
set folder [bench_folder power $corner]
set printed [figures $folder]
set analog [figure $printed vdd_share_mw $folder]
set digital [figure $printed vdd_d_share_mw $folder]
set total [expr {$analog + $digital}]
if {abs($total - [dict get $entry value]) > 0.001 * $total} {
    fail "the power shares add to $total mW against the row's [dict get $entry value] mW"
}
write_file [file join $work power.dat] [format "0 \"vdd (analog)\" %.6f\n1 \"vdd_d (phase_gen, sequencer)\" %.6f\n" \
    [expr {$analog * 1e3}] [expr {$digital * 1e3}]]
gnuplot power_split "
set title \"Power at $corner, [format %.3f $total] mW\\n{/*0.8 $caption}\"
set ylabel \"power (uW)\"
set style fill solid 0.6 border
set boxwidth 0.5
set grid ytics
set yrange \[0:*\]
set offsets 0.5, 0.5, graph 0.15, 0
set xtics nomirror noenhanced
plot \"[file join $work power.dat]\" using 1:3:xtic(2) with boxes lc rgb \"#1f4e9c\" notitle, \\
     \"\" using 1:3:(sprintf(\"%.0f uW, %.0f %%\", \$3, 100 * \$3 / [expr {$total * 1e3}])) with labels offset 0,1 notitle
"
