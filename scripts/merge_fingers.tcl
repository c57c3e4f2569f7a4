#!/usr/bin/env tclsh
# usage: merge_fingers.tcl EXTRACTED.spice OUT.spice

lassign $argv in_file out_file
if {$out_file eq ""} {
    puts stderr "usage: merge_fingers.tcl EXTRACTED.spice OUT.spice"
    exit 2
}

proc fail {message} {
    puts stderr "merge_fingers: $message"
    exit 1
}

set scale {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 meg 1e6 g 1e9}
proc number {text} {
    if {![regexp -nocase {^([-+0-9.eE]+?)(meg|[fpnumkg])?$} $text -> mantissa suffix]} {
        fail "cannot read the number $text"
    }
    set factor 1.0
    if {$suffix ne ""} {
        set factor [dict get $::scale [string tolower $suffix]]
    }
    return [expr {double($mantissa) * $factor}]
}

# READ
set f [open $in_file]
set text [read $f]
close $f
regsub -all {\n\+} $text { } text

set head {}
set tail {}
set others {}
set groups [dict create]
set fingers 0
foreach line [split $text \n] {
    if {[regexp -nocase {^\.subckt\s} $line]} {
        lappend head $line
        continue
    }
    if {[regexp -nocase {^\.ends} $line]} {
        lappend tail $line
        continue
    }
    if {$line eq "" || [string index $line 0] eq "*"} {
        continue
    }
    set words [regexp -all -inline {\S+} $line]
    set model [lindex $words 5]
    if {![regexp -nocase {^x} [lindex $words 0]] || ![regexp {^sg13_(lv|hv)_[np]mos$} $model]} {
        if {$head eq ""} {
            lappend cards $line
        } else {
            lappend others $line
        }
        continue
    }

    lassign [lrange $words 1 4] drain gate source bulk
    set values [dict create]
    foreach word [lrange $words 6 end] {
        if {![regexp {^(\w+)=(\S+)$} $word -> key value]} {
            fail "cannot read '$word' in: $line"
        }
        dict set values [string tolower $key] $value
    }
    foreach key {w l ad as pd ps} {
        if {![dict exists $values $key]} {
            fail "no $key in: $line"
        }
    }
    if {[dict exists $values m] && [number [dict get $values m]] != 1} {
        fail "a finger with m: $line"
    }

    # parallel fingers, in either diffusion order
    set rest [dict remove $values w ad as pd ps ng m]
    set pair [lsort [list $drain $source]]
    set key [list $model $gate $bulk $pair [number [dict get $values l]] [lsort -stride 2 $rest]]
    if {![dict exists $groups $key]} {
        dict set groups $key [dict create drain $drain source $source gate $gate bulk $bulk model $model \
            rest $rest w 0.0 ng 0 ad 0.0 as 0.0 pd 0.0 ps 0.0]
    }
    set group [dict get $groups $key]

    # each finger's diffusion goes to the terminal on its own net
    if {$drain eq [dict get $group drain]} {
        set onto {ad ad as as pd pd ps ps}
    } else {
        set onto {ad as as ad pd ps ps pd}
    }
    foreach {from to} $onto {
        dict set group $to [expr {[dict get $group $to] + [number [dict get $values $from]]}]
    }
    set count 1
    if {[dict exists $values ng]} {
        set count [expr {int([number [dict get $values ng]])}]
    }
    dict set group w [expr {[dict get $group w] + [number [dict get $values w]]}]
    dict incr group ng $count
    dict set groups $key $group
    incr fingers
}
if {[llength $head] != 1 || [llength $tail] != 1} {
    fail "$in_file must hold exactly one .subckt"
}

# WRITE
set cell [lindex [regexp -all -inline {\S+} [lindex $head 0]] 1]
set lines [list "* $cell, extracted by Magic, parallel fingers merged"]
if {[info exists cards]} {
    lappend lines {*}$cards
}
lappend lines [lindex $head 0]

# One instance with the total width and ng, as the schematic writes it. Copies
# made with m would share one threshold draw sized for a single finger. Note that
# the kit draws l once per instance, so a merged device keeps the length mismatch
# of one finger, as the schematic's device does.
set n 0
dict for {key group} [dict get $groups] {
    dict with group {
        set line [format "XM%d %s %s %s %s %s w=%.6gu l=%.6gu ng=%d ad=%.6gp as=%.6gp pd=%.6gu ps=%.6gu" \
            $n $drain $gate $source $bulk $model [expr {$w * 1e6}] [expr {[number [dict get $rest l]] * 1e6}] $ng \
            [expr {$ad * 1e12}] [expr {$as * 1e12}] [expr {$pd * 1e6}] [expr {$ps * 1e6}]]
        dict for {name value} [dict remove $rest l] {
            append line " $name=$value"
        }
    }
    lappend lines $line
    incr n
}
lappend lines {*}$others {*}$tail

file mkdir [file dirname $out_file]
set f [open $out_file w]
puts $f [join $lines \n]
close $f
set capacitors [llength [lsearch -all -regexp $others {^[Cc]}]]
puts "merge_fingers: $cell, $fingers fingers into $n transistors, [llength $others] other elements ($capacitors wiring capacitors)"
