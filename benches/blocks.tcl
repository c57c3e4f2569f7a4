lappend auto_path [file join [file dirname [file normalize [info script]]] .. tcl]
package require molar

namespace eval blocks {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable vcm 0.6
    variable cpu_s 0.0
    variable dir
    variable header
    variable netlist
    variable separator
}

# SETTING UP
proc blocks::start {} {
    variable dir
    variable header
    variable netlist
    variable separator
    global env

    foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDD SIGNOFF_CORNER} {
        if {![info exists env($name)]} {
            error "$name is not set"
        }
    }
    set dir $env(SIGNOFF_DIR)
    set header $env(SIGNOFF_HEADER)
    set netlist $env(SIGNOFF_NETLIST)
    foreach path [list $header $netlist] {
        if {![file readable $path]} {
            error "cannot read $path"
        }
    }

    # An extracted block is flat, and its inner nets are named instance_net
    set text [read_file $netlist]
    if {[regexp {\mxbs0_ct\M} $text]} {
        set separator _
    } elseif {[regexp -line -nocase {^\s*\.subckt\s+bootstrap_switch\s} $text]} {
        set separator .
    } else {
        error "the netlist has neither an extracted core nor the bootstrap switch cell"
    }
}

proc blocks::read_file {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc blocks::write_file {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# Probes into a block, as x.inner.net in a schematic and x.inner_net in an extraction
proc blocks::inner_names {text} {
    variable separator
    return [regsub -all {\m(xcore|xmux)\.(x[a-z0-9]+)\.([a-z0-9_]+)\M} $text "\\1.\\2${separator}\\3"]
}

# A deck's circuit from a project bench: everything after its title, less the schematic core and
# the control section
proc blocks::bench_circuit {bench} {
    variable root
    set lines [split [read_file [file join $root benches $bench]] \n]
    set kept {}
    foreach line [lrange $lines 1 end] {
        if {[regexp -nocase {^\s*\.control} $line]} {
            return [join $kept \n]
        }
        if {[regexp -nocase {^\s*\.include\s+spice/sampler_core\.spice} $line]} continue
        lappend kept $line
    }
    error "benches/$bench has no control section"
}

# The control section of a project bench, up to its .endc
proc blocks::bench_control {bench} {
    variable root
    set text [read_file [file join $root benches $bench]]
    if {![regexp {(?w)^\.control$.*^\.endc$} $text control]} {
        error "benches/$bench has no control section"
    }
    return $control
}

# Replaces text that must be there
proc blocks::replace {text from to} {
    if {[string first $from $text] < 0} {
        error "deck text '$from' not found"
    }
    return [string map [list $from $to] $text]
}

# RUNNING A DECK
# Writes NAME.sp into the run folder with the corner's header and the cells' netlist, so that the
# sample's mismatch and the drawn blocks are in every run, runs it and returns its log. A non-zero
# exit, an error line or a failed meas fails the run, because a failed meas keeps an old value.
proc blocks::simulate {name title body} {
    variable dir
    variable header
    variable netlist

    set deck [file join $dir $name.sp]
    set log [file join $dir $name.log]
    set timing [file join $dir $name.cpu]
    write_file $deck "$title\n.include \"$header\"\n.include \"$netlist\"\n$body\n.end\n"
    set here [pwd]
    cd $dir
    set status [catch {
        exec /usr/bin/time -f %U -o $timing ngspice -b $deck >$log 2>@1
    } message]
    cd $here
    set text [read_file $log]
    if {$status} {
        error "$name: ngspice failed ($message), see $log"
    }
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*(error|fatal)\M|simulation\(s\) aborted|interrupted due to error|timestep too small|no such command|unable to open input file|^undefined parameter|no such vector|^\s*\.?meas(ure)?\s.*failed|measure .* failed} $line]} {
            error "$name: '[string trim $line]' in $log"
        }
    }
    add_cpu $timing
    return $text
}

# User CPU time that /usr/bin/time wrote on its last line
proc blocks::add_cpu {timing} {
    variable cpu_s
    set cpu [lindex [split [string trim [read_file $timing]] \n] end]
    if {![string is double -strict $cpu]} {
        error "no CPU time in $timing"
    }
    set cpu_s [expr {$cpu_s + $cpu}]
}

# Values printed by a deck into NAME.values
proc blocks::values {name} {
    variable dir
    return [molar::read_values [file join $dir $name.values]]
}

# Runs a command and adds its CPU time; returns its standard output
proc blocks::run_timed {name args} {
    variable dir
    set timing [file join $dir $name.cpu]
    set log [file join $dir $name.log]
    if {[catch {exec /usr/bin/time -f %U -o $timing {*}$args 2>$log} output]} {
        error "$name failed: $output (see $log)"
    }
    add_cpu $timing
    return $output
}

# SAMPLING
# The instants bench's circuit (phase_gen, the core and the mux as its load, with a ramp through
# the level in both acquisition periods) gives each bin's effective instant from the two periods'
# difference of frozen island charge, and its pedestal from their mean, since the input crosses
# the level at the instant in both.
proc blocks::sampling {} {
    set body "[bench_circuit instants.sp]\n.csparam level={level}\n[bench_control instants.sp]"
    set body [replace $body {  print systematic_skew_ps random_skew_ps} {  print systematic_skew_ps random_skew_ps
  foreach k 0 1 2 3
    let pedestal{$k}_v = (level - held{$k})/followed{$k} - level
  end
  print instant0_ps instant1_ps instant2_ps instant3_ps > sampling.values
  print pedestal0_v pedestal1_v pedestal2_v pedestal3_v >> sampling.values
  print followed0 followed1 followed2 followed3 >> sampling.values}]
    simulate sampling "molar-bins model block run, sampling instants and pedestals" $body
    return [values sampling]
}

# NOISE
# The noise bench's estimate
proc blocks::noise {} {
    set body "[bench_circuit noise.sp]\n[bench_control noise.sp]"
    set body [replace $body "print ktc_uv ktcsum_uv track_uv reset_uv read_uv sampled_noise_uv" \
        "print ktc_uv ktcsum_uv track_uv reset_uv read_uv sampled_noise_uv\n  print sampled_noise_uv > noise.values"]
    simulate noise "molar-bins model block run, sampled noise estimate from .noise" [inner_names $body]
    return [values noise]
}

# READOUT
# The amplifier, bias and mux read the core's hold capacitors, charged by .ic to known values in
# the product's slot timing. A bin holds x = vin - vcm at its instant, and its island then follows
# the top plate by g until BS opens half a cycle later, so the plates start at vcm + x + e and
# vcm + g e, with e the input's move over that half cycle. Ideally the read gives x whatever e is.
# rst and rd come from sources through 100 ohm with 100 ps edges. The run starts with rst open, because the
# boost capacitor of the reset switch has no charge at the operating point, and closes it at the
# frame start, so that slot 0 follows 20 cycles of reset as in back-to-back frames. With a pre-read,
# the previous frame's last slot reads bin 3 first, and the run ends after slot 2.
proc blocks::readout_deck {levels excursions followed preread} {
    variable vcm
    set lead [expr {$preread ? 16 : 0}]
    set slots [expr {$preread ? {0 1 2} : {0 1 2 3}}]
    set deck [format {
.options method=gear
.param period=6.25n edge=100p tstart=2n
.param tframe={tstart + %d*period}
.func tc(n) {tframe + n*period}
.csparam tframe={tframe} period={period}

* SUPPLIES AND REFERENCES
Vdd vdd 0 {vdd}
Iref 0 iref 10u
Vcm vcm_source 0 %s
Rcm vcm_source vcm 100
Xdec0 vcm 0 cap_cmim w=40.8u l=40.8u
Xdec1 vcm 0 cap_cmim w=40.8u l=40.8u
Xdec2 vcm 0 cap_cmim w=40.8u l=40.8u
Xdec3 vcm 0 cap_cmim w=40.8u l=40.8u
Vin vin_source 0 %s
Rin vin_source vin 100
} $lead $vcm $vcm]

    # rst closes at 2 ns and whenever no rd line is, rd_k is closed over cycles 20.5 + 16k to 31.5 + 16k
    set rst "0 0 {tstart} 0 {tstart + edge} {vdd}"
    if {$preread} {
        append rst " {tc(-12)} {vdd} {tc(-12) + edge} 0 {tc(0)} 0 {tc(0) + edge} {vdd}"
    }
    foreach k $slots {
        set open [expr {20 + 16*$k}]
        set close [expr {32 + 16*$k}]
        append rst " {tc($open)} {vdd} {tc($open) + edge} 0 {tc($close)} 0 {tc($close) + edge} {vdd}"
    }
    append deck "\n* READOUT LINES\nVrst rst_source 0 pwl($rst)\nRrst rst_source rst 100\n"
    foreach k {0 1 2 3} {
        set on [expr {20.5 + 16*$k}]
        set off [expr {31.5 + 16*$k}]
        set line "0 0"
        if {$preread && $k == 3} {
            append line " {tc(-11.5)} 0 {tc(-11.5) + edge} {vdd} {tc(-0.5)} {vdd} {tc(-0.5) + edge} 0"
        }
        if {$k in $slots} {
            append line " {tc($on)} 0 {tc($on) + edge} {vdd} {tc($off)} {vdd} {tc($off) + edge} 0"
        }
        append deck "Vrd$k rd${k}_source 0 pwl($line)\nRrd$k rd${k}_source rd$k 100\n"
    }

    append deck {
* BLOCKS
* The core's switches stay open, with their lines low.
Xbias vdd 0 iref nbias bias
Xota vdd 0 vcm sum vout nbias ota
Cload vout 0 2p
Xcore vdd 0 vin vcm 0 0 0 0 0 0 0 0 top0 top1 top2 top3 isl0 isl1 isl2 isl3 sampler_core
Xmux vdd 0 top0 top1 top2 top3 isl0 isl1 isl2 isl3 sum vout vcm rd0 rd1 rd2 rd3 rst readout_mux

* HELD VALUES
}
    set ic ".ic"
    foreach k {0 1 2 3} x $levels e $excursions g $followed {
        append ic [format " v(top%d)=%.6g v(isl%d)=%.6g" $k [expr {$vcm + $x + $e}] $k [expr {$vcm + $g*$e}]]
    }
    append deck "$ic\n.ic v(sum)=$vcm v(vout)=$vcm\n"

    append deck [format {
.control
set num_threads=1
set numdgt=10
save v(vout)
let tend = tframe + %s*period
tran 0.5n $&tend

* vout over two cycles before the end of each slot's valid window, as the function bench reads it
foreach k %s
  let from = tframe + (29 + 16*$k)*period
  let to = from + 2*period
  let y$k = -1
  meas tran y$k avg v(vout) from=$&from to=$&to
end
} [expr {$preread ? 63.5 : 79.5}] $slots]
    if {$preread} {
        append deck {let from = tframe - 3*period
let to = from + 2*period
let pre = -1
meas tran pre avg v(vout) from=$&from to=$&to
print pre > readout.values
print y0 y1 y2 >> readout.values
}
    } else {
        append deck "print y0 y1 y2 y3 > readout.values\n"
    }
    append deck ".endc"
    return $deck
}

# Least squares by the normal equations, solved with partial pivoting
proc blocks::least_squares {rows targets} {
    set size [llength [lindex $rows 0]]
    for {set i 0} {$i < $size} {incr i} {
        for {set j 0} {$j <= $size} {incr j} {
            set a($i,$j) 0.0
        }
    }
    foreach row $rows target $targets {
        for {set i 0} {$i < $size} {incr i} {
            set ri [lindex $row $i]
            for {set j 0} {$j < $size} {incr j} {
                set a($i,$j) [expr {$a($i,$j) + $ri*[lindex $row $j]}]
            }
            set a($i,$size) [expr {$a($i,$size) + $ri*$target}]
        }
    }
    for {set column 0} {$column < $size} {incr column} {
        set pivot $column
        for {set i $column} {$i < $size} {incr i} {
            if {abs($a($i,$column)) > abs($a($pivot,$column))} {
                set pivot $i
            }
        }
        if {abs($a($pivot,$column)) < 1e-14} {
            error "readout fit: the levels do not fix parameter $column"
        }
        for {set j 0} {$j <= $size} {incr j} {
            set swap $a($column,$j)
            set a($column,$j) $a($pivot,$j)
            set a($pivot,$j) $swap
        }
        for {set i 0} {$i < $size} {incr i} {
            if {$i == $column} continue
            set factor [expr {$a($i,$column)/$a($column,$column)}]
            for {set j $column} {$j <= $size} {incr j} {
                set a($i,$j) [expr {$a($i,$j) - $factor*$a($column,$j)}]
            }
        }
    }
    set solution {}
    for {set i 0} {$i < $size} {incr i} {
        lappend solution [expr {$a($i,$size)/$a($i,$i)}]
    }
    return $solution
}

# Five readouts. Each slot k gives
#   y_k - vcm = o_k + G_k x + a2 x^2 + a3 x^3 + c_k (y_(k-1) - vcm) + r e
# with o_k and G_k the bin's offset and gain through the mux, and slot 0 following the long reset
# (the pre-read's output, or none). The bins' gains differ by a few tenths of a percent, which
# the model's one gain cannot hold, so each bin gets its own in the fit. Otherwise the cubic and
# the offsets would take it up. Each bin sees +-0.1 and +-0.2, and no slot's level follows its
# predecessor's, so that the carry stays apart from the gain. The excursions keep every top plate
# inside the input range and take both signs at each level. The last run holds every bin at vcm
# and pre-reads bin 3 at 0.2.
namespace eval blocks {
    variable readout_runs {
        {0.2 -0.1 0.1 0.2} {-0.06 0.08 -0.08 -0.03} 0
        {-0.2 0.2 0.2 -0.2} {0.03 -0.06 -0.03 0.06} 0
        {0.1 0.1 -0.2 0.1} {0.08 -0.08 0.06 -0.08} 0
        {-0.1 -0.2 -0.1 -0.1} {-0.08 0.06 0.08 0.08} 0
        {0.0 0.0 0.0 0.2} {0.0 0.0 0.0 0.0} 1
    }
}

proc blocks::readout {followed} {
    variable readout_runs
    set measured {}
    set index 0
    foreach {levels excursions preread} $readout_runs {
        set name readout[incr index]
        simulate $name "molar-bins model block run, readout of known held values" \
            [string map [list readout.values $name.values] [readout_deck $levels $excursions $followed $preread]]
        lappend measured [values $name]
    }
    return [readout_fit $readout_runs $measured]
}

# The fit of the readout runs, from each run's values pre (with a pre-read) and y0 to y3. The
# model's gain is the bins' mean gain.
proc blocks::readout_fit {runs measured} {
    variable vcm
    set rows {}
    set targets {}
    foreach {levels excursions preread} $runs values $measured {
        set previous 0.0
        if {$preread} {
            set previous [expr {[molar::value $values pre] - $vcm}]
        }
        foreach k {0 1 2 3} x $levels e $excursions {
            # the pre-read run ends before bin 3's own slot
            if {$preread && $k == 3} break
            set deviation [expr {[molar::value $values y$k] - $vcm}]
            set row [lrepeat 15 0.0]
            lset row $k 1.0
            lset row [expr {4 + $k}] $x
            lset row 8 [expr {$x*$x}]
            lset row 9 [expr {$x*$x*$x}]
            lset row [expr {10 + $k}] $previous
            lset row 14 $e
            lappend rows $row
            lappend targets $deviation
            set previous $deviation
        }
    }
    set fit [least_squares $rows $targets]
    set gains [lrange $fit 4 7]
    set gain [expr {([lindex $gains 0] + [lindex $gains 1] + [lindex $gains 2] + [lindex $gains 3])/4.0}]

    set worst 0.0
    foreach row $rows target $targets {
        set model 0.0
        foreach r $row f $fit {
            set model [expr {$model + $r*$f}]
        }
        set worst [expr {max($worst, abs($model - $target))}]
    }
    return [dict create offsets [lrange $fit 0 3] gains $gains gain $gain \
        nl2 [expr {[lindex $fit 8]/$gain}] nl3 [expr {[lindex $fit 9]/$gain}] \
        carry [lrange $fit 10 13] excursion [lindex $fit 14] residual_v $worst]
}

# HOLD
# The core and the mux with every switch open for 1 us, sum and vout at vcm as in a hold. The held
# island charge isl - g*top gives each bin's droop at the output, g from the sampling run.
proc blocks::hold {followed} {
    variable vcm
    set deck [format {
.options method=gear reltol=1e-4
Vdd vdd 0 {vdd}
Vcm vcm_source 0 %s
Rcm vcm_source vcm 100
Xdec0 vcm 0 cap_cmim w=81.6u l=81.6u
Vin vin_source 0 %s
Rin vin_source vin 100
Xcore vdd 0 vin vcm 0 0 0 0 0 0 0 0 top0 top1 top2 top3 isl0 isl1 isl2 isl3 sampler_core
Xmux vdd 0 top0 top1 top2 top3 isl0 isl1 isl2 isl3 vcm vcm vcm 0 0 0 0 0 readout_mux
.ic v(top0)=%s v(top1)=%s v(top2)=%s v(top3)=%s
.ic v(isl0)=%s v(isl1)=%s v(isl2)=%s v(isl3)=%s
.csparam g0=%s g1=%s g2=%s g3=%s

.control
set num_threads=1
set numdgt=10
save v(top0) v(top1) v(top2) v(top3) v(isl0) v(isl1) v(isl2) v(isl3)
tran 1n 1.01u
foreach k 0 1 2 3
  let held = v(isl$k) - g$k*v(top$k)
  let start$k = 9
  let end$k = 9
  meas tran start$k find held at=10n
  meas tran end$k find held at=1.01u
  let droop{$k}_v = -(end$k - start$k)/g$k
end
print droop0_v droop1_v droop2_v droop3_v > hold.values
.endc} $vcm $vcm [expr {$vcm + 0.2}] [expr {$vcm - 0.2}] [expr {$vcm + 0.1}] [expr {$vcm - 0.1}] \
        $vcm $vcm $vcm $vcm {*}$followed]
    simulate hold "molar-bins model block run, droop of the held bins" $deck
    return [values hold]
}

# PARAMETERS
# Runs every block run and writes the model's parameter file; returns its path. A noiseless model,
# to set against a transient run, which is noiseless too, needs no noise run.
proc blocks::parameters {{noisy 1}} {
    variable dir
    variable vcm
    global env

    set sampling [sampling]
    set noise_uv 0.0
    if {$noisy} {
        set noise_uv [molar::value [noise] sampled_noise_uv]
    }
    set followed {}
    foreach k {0 1 2 3} {
        lappend followed [molar::value $sampling followed$k]
    }
    set readout [readout $followed]
    set hold [hold $followed]

    set gain [dict get $readout gain]
    set offsets [dict get $readout offsets]
    set offset 0.0
    foreach value $offsets {
        set offset [expr {$offset + $value/4.0}]
    }
    set droop 0.0
    foreach k {0 1 2 3} {
        set droop [expr {$droop + [molar::value $hold droop${k}_v]/4.0}]
    }
    set seed 1
    if {[info exists env(SIGNOFF_SEED)] && [string is integer -strict $env(SIGNOFF_SEED)]} {
        set seed $env(SIGNOFF_SEED)
    }

    set lines [list "# channel model parameters from the block runs at $env(SIGNOFF_CORNER)" \
        [format "vcm_v %.6g" $vcm]]
    foreach k {0 1 2 3} {
        lappend lines [format "instant%d_ps %.6f" $k [molar::value $sampling instant${k}_ps]]
    }
    foreach k {0 1 2 3} {
        set pedestal [expr {[lindex [dict get $readout gains] $k]*[molar::value $sampling pedestal${k}_v] \
            + [lindex $offsets $k] - $offset}]
        lappend lines [format "pedestal%d_mv %.6f" $k [expr {1e3*$pedestal}]]
    }
    lappend lines [format "gain %.8f" $gain] [format "offset_mv %.6f" [expr {1e3*$offset}]] \
        [format "nl2_per_v %.8f" [dict get $readout nl2]] [format "nl3_per_v2 %.8f" [dict get $readout nl3]]
    foreach k {0 1 2 3} {
        lappend lines [format "carry%d_ratio %.8f" $k [lindex [dict get $readout carry] $k]]
    }
    lappend lines [format "droop_mv_per_us %.6f" [expr {1e3*$droop}]] \
        [format "noise_uv %.4f" $noise_uv] \
        "seed $seed" \
        [format "excursion_ratio %.8f" [dict get $readout excursion]] \
        [format "# readout fit: worst residual %.4f mV" [expr {1e3*[dict get $readout residual_v]}]] \
        "# bin gains [lmap value [dict get $readout gains] {format %.6f $value}]"

    set path [file join $dir channel.params]
    write_file $path "[join $lines \n]\n"
    return $path
}
