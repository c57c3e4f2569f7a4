package provide molar 1.0

namespace eval molar {
    namespace export wrap phase reference offset summary pedestal spread read_values bins
    variable pi [expr {acos(-1.0)}]
}

# A finite number: Tcl takes nan and inf as doubles too
proc molar::finite {value} {
    if {![string is double -strict $value]} {
        return 0
    }
    return [expr {![catch {expr {$value + 0.0}} sum] && $sum == $sum && abs($sum) < 1e300}]
}

# ANGLES
# Wrap an angle in degrees into (-180, 180].
proc molar::wrap {degrees} {
    set wrapped [expr {fmod($degrees, 360.0)}]
    if {$wrapped > 180.0} {
        set wrapped [expr {$wrapped - 360.0}]
    } elseif {$wrapped <= -180.0} {
        set wrapped [expr {$wrapped + 360.0}]
    }
    return $wrapped
}

# Phase of four bins by the 4-bin rule, in degrees
proc molar::phase {x0 x1 x2 x3} {
    variable pi
    foreach value [list $x0 $x1 $x2 $x3] {
        if {![finite $value]} {
            error "molar: bin value '$value' is not a number"
        }
    }
    if {$x0 == $x2 && $x1 == $x3} {
        error "molar: bins carry no signal (x0 = x2 and x1 = x3)"
    }
    return [wrap [expr {atan2($x1 - $x3, $x0 - $x2) * 180.0 / $pi}]]
}

# Phase an ideal sampler gives for the bench source 0.6 + 0.2 sin(2 pi f (t - delay)),
# when bin 0 is taken at t0
proc molar::reference {frequency delay t0} {
    return [wrap [expr {90.0 + 360.0 * $frequency * ($delay - $t0)}]]
}

proc molar::offset {bins frequency delay t0} {
    if {[llength $bins] != 4} {
        error "molar: four bins are needed, got [llength $bins]"
    }
    set measured [phase {*}$bins]
    return [wrap [expr {$measured - [reference $frequency $delay $t0]}]]
}

# Mean offset, its magnitude (the lag) and the worst error once the mean is removed.
# Offsets are wrapped before the mean is taken.
proc molar::summary {offsets} {
    if {[llength $offsets] == 0} {
        error "molar: no offsets to summarise"
    }
    set sum 0.0
    set wrapped {}
    foreach value $offsets {
        set value [wrap $value]
        lappend wrapped $value
        set sum [expr {$sum + $value}]
    }
    set mean [expr {$sum / [llength $wrapped]}]
    set worst 0.0
    foreach value $wrapped {
        set error [expr {abs([wrap [expr {$value - $mean}]])}]
        if {$error > $worst} {
            set worst $error
        }
    }
    return [dict create mean $mean lag [expr {abs($mean)}] max_error $worst]
}

# PEDESTAL
# One bin's share of each axis, in mV: (x0 - x2)/sqrt 2 and (x1 - x3)/sqrt 2
proc molar::pedestal {x0 x1 x2 x3} {
    set root2 [expr {sqrt(2.0)}]
    return [dict create \
        i [expr {1000.0 * ($x0 - $x2) / $root2}] \
        q [expr {1000.0 * ($x1 - $x3) / $root2}]]
}

# Largest minus smallest of the four bins, in mV
proc molar::spread {args} {
    if {[llength $args] != 4} {
        error "molar: four bins are needed, got [llength $args]"
    }
    foreach value $args {
        if {![finite $value]} {
            error "molar: bin value '$value' is not a number"
        }
    }
    set sorted [lsort -real $args]
    return [expr {1000.0 * ([lindex $sorted end] - [lindex $sorted 0])}]
}

# VALUES WRITTEN BY A DECK
# Reads lines "name = number" as ngspice prints them. A name given twice, a line that is not of
# that form and a value that is not a number are errors, so that a stale or garbled run never
# turns into a figure.
proc molar::read_values {path} {
    if {![file readable $path]} {
        error "molar: cannot read $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    set values [dict create]
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[string trim $line] eq ""} continue
        if {![regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$} $line -> name value]} {
            error "molar: $path:$number: cannot read '$line'"
        }
        set name [string tolower $name]
        if {![finite $value]} {
            error "molar: $path:$number: $name is not a number ('$value')"
        }
        if {[dict exists $values $name]} {
            error "molar: $path:$number: $name is given twice"
        }
        dict set values $name $value
    }
    return $values
}

# The four bins x0 to x3 under a prefix, for example frame3_x0
proc molar::bins {values prefix} {
    set result {}
    foreach k {0 1 2 3} {
        set name [string tolower ${prefix}x$k]
        if {![dict exists $values $name]} {
            error "molar: bin $name is missing"
        }
        lappend result [dict get $values $name]
    }
    return $result
}

proc molar::value {values name} {
    set name [string tolower $name]
    if {![dict exists $values $name]} {
        error "molar: $name is missing"
    }
    return [dict get $values $name]
}
