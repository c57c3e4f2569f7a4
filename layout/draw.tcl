set out build/layout
set dev_dir $out/dev/$top
file mkdir $out $dev_dir
set grid 0.005
set extblock_hints {}

# HELPERS
proc snap {x} {
    return [format %.3f [expr {round($x / $::grid) * $::grid}]]
}

proc rect {layer x1 y1 x2 y2} {
    box values [snap $x1]um [snap $y1]um [snap $x2]um [snap $y2]um
    paint $layer
}

# square contact of side a centred on (x, y)
proc cut {layer x y {a 0.3}} {
    set h [expr {$a / 2.0}]
    rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

proc hwire {layer x1 x2 y w} {
    set h [expr {$w / 2.0}]
    rect $layer [expr {min($x1, $x2)}] [expr {$y - $h}] [expr {max($x1, $x2)}] [expr {$y + $h}]
}

proc vwire {layer x y1 y2 w} {
    set h [expr {$w / 2.0}]
    rect $layer [expr {$x - $h}] [expr {min($y1, $y2)}] [expr {$x + $h}] [expr {max($y1, $y2)}]
}

proc port_label {name layer x y {a 0.3}} {
    cut $layer $x $y $a
    set h [expr {$a / 2.0}]
    box values [snap [expr {$x - $h}]]um [snap [expr {$y - $h}]]um [snap [expr {$x + $h}]]um [snap [expr {$y + $h}]]um
    label $name FreeSans 0.2um 0 0 0 c $layer
    port make
}

# Generate a kit device with its lower left (guard ring centre line) at (x, y)
# and return its stripes, gate contacts and outline in microns. Magic writes
# the device cell once, so its geometry is read back from the .mag file.
proc device {type name x y params} {
    box values [snap $x]um [snap $y]um [snap $x]um [snap $y]um
    magic::gencell sg13g2::$type $name {*}$params doports 0
    set cell [instance list celldef $name]
    if {![file exists $::dev_dir/$cell.mag]} {
        cellname filepath $cell $::dev_dir
        writeall force $cell
    }
    set section ""
    set stripes {}
    set gates {}
    set fh [open $::dev_dir/$cell.mag]
    set text [read $fh]
    close $fh
    set unit 0.01
    if {[regexp {magscale 1 2} $text]} {set unit 0.005}
    # a device drawn without a guard ring has no fixed outline, and Magic
    # then places its drawn extent
    set extent {}
    foreach line [split $text "\n"] {
        if {[regexp {^<< (\S+) >>} $line -> section]} continue
        if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> x1 y1 x2 y2]} {
            switch $section {
                ndiffc - pdiffc {lappend stripes [list [expr {($x1 + $x2) / 2.0}] $y1 $y2]}
                polycont {lappend gates [list [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]]}
            }
            if {$section ne "checkpaint"} {
                if {$extent eq ""} {set extent [list $x1 $y1 $x2 $y2]}
                lassign $extent ex1 ey1 ex2 ey2
                set extent [list [expr {min($ex1, $x1)}] [expr {min($ey1, $y1)}] \
                    [expr {max($ex2, $x2)}] [expr {max($ey2, $y2)}]]
            }
        }
        regexp {string FIXED_BBOX (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> bx1 by1 bx2 by2
    }
    if {![info exists bx1]} {
        lassign $extent bx1 by1 bx2 by2
    }
    set toum [list apply {{x0 u0 u unit} {expr {$x0 + ($u - $u0) * $unit}}}]
    set result [dict create]
    set s {}
    foreach st [lsort -real -index 0 $stripes] {
        lassign $st u v1 v2
        lappend s [list [{*}$toum $x $bx1 $u $unit] [{*}$toum $y $by1 $v1 $unit] [{*}$toum $y $by1 $v2 $unit]]
    }
    set g {}
    foreach gt [lsort -real -index 0 $gates] {
        lappend g [list [{*}$toum $x $bx1 [lindex $gt 0] $unit] [{*}$toum $y $by1 [lindex $gt 1] $unit]]
    }
    dict set result stripes $s
    dict set result gates $g
    dict set result box [list $x $y [{*}$toum $x $bx1 $bx2 $unit] [{*}$toum $y $by1 $by2 $unit]]
    return $result
}

# ROW CELLS
# One row of devices, each in its own guard ring. Sources and drains rise on
# Metal2 to the upper channel, gates and guard rings drop to the lower one.
# Metal3 tracks in both channels run only as far as their connections, and a
# Metal4 link within each net's span joins its two tracks. The level above
# lands on the tracks of the ports at the left end, and on the outputs at the right.
set track_pitch 0.7
set track_w 0.3

proc span_add {var net x} {
    upvar $var spans
    if {[dict exists $spans $net]} {
        lassign [dict get $spans $net] x1 x2
        dict set spans $net [list [expr {min($x1, $x)}] [expr {max($x2, $x)}]]
    } else {
        dict set spans $net [list $x $x]
    }
}

# Stripe and gate nets of one diffusion that holds several devices finger by
# finger. sequence names each finger's device, with "dummy" at the ends, and
# nets gives each device's drain, gate and source. Neighbouring devices share
# a source stripe. A dummy has every terminal on the stripe beside it, so that
# LVS drops it.
proc finger_nets {sequence nets} {
    set active [lsearch -all -not -exact $sequence dummy]
    set first [lindex $active 0]
    set last [lindex $active end]
    if {"dummy" in [lrange $sequence $first $last]} {
        error "finger_nets: dummies only at the ends of $sequence"
    }

    # runs of one device, each fixed at a source where it meets another
    set stripes [lrepeat [expr {[llength $sequence] + 1}] ""]
    set i $first
    while {$i <= $last} {
        set device [lindex $sequence $i]
        lassign [dict get $nets $device] drain gate source
        set j $i
        while {$j < $last && [lindex $sequence [expr {$j + 1}]] eq $device} {incr j}
        set fingers [expr {$j - $i + 1}]
        if {$i > $first && $j < $last && $fingers % 2} {
            error "finger_nets: $device has an odd run of $fingers fingers between other devices"
        }
        for {set k 0} {$k <= $fingers} {incr k} {
            set from_source [expr {$i == $first && $j < $last ? $fingers - $k : $k}]
            set net [expr {$from_source % 2 ? $drain : $source}]
            set old [lindex $stripes [expr {$i + $k}]]
            if {$old ne "" && $old ne $net} {
                error "finger_nets: stripe [expr {$i + $k}] is both $old and $net"
            }
            lset stripes [expr {$i + $k}] $net
        }
        set i [expr {$j + 1}]
    }
    for {set k 0} {$k < $first} {incr k} {
        lset stripes $k [lindex $stripes $first]
    }
    for {set k [expr {$last + 2}]} {$k < [llength $stripes]} {incr k} {
        lset stripes $k [lindex $stripes [expr {$last + 1}]]
    }
    set gates {}
    foreach device $sequence stripe [lrange $stripes 0 end-1] {
        if {$device eq "dummy"} {
            lappend gates $stripe
        } else {
            lappend gates [lindex [dict get $nets $device] 1]
        }
    }
    return [list $stripes $gates]
}

# upper and lower list the tracks from the devices outward; "-" leaves a slot
# empty, "vss:out" is a vss shield as long as out. landed nets reach the left
# end, right_nets the right end. A device whose drain is a list names every
# stripe, and one whose gate is a list names every finger's gate.
proc draw_row {cell devices upper lower landed right_nets} {
    global track_pitch track_w
    load $cell
    box values 0 0 0 0

    # devices
    set x 0.0
    set previous ""
    set placed {}
    foreach {name type w l nf d g s b} $devices {
        set gap 1.2
        if {$previous eq "pmos" || [string match *pmos $type]} {set gap 2.0}
        if {$previous eq "pmos" && [string match *pmos $type] && $b ne $previous_bulk} {set gap 3.0}
        set x [expr {$x + $gap}]
        set joined [expr {[llength $g] == 1}]
        set params [list w $w l $l nf $nf m 1 guard 1 topc 0 botc 1 conn_gates $joined \
            gate_to_polycont 0.35 set_y_to_guard 0.55]
        set dev [device $type $name $x 0 $params]
        lassign [dict get $dev box] x1 y1 x2 y2
        lappend placed [list $name $dev $d $g $s $b]
        set x $x2
        set previous [expr {[string match *pmos $type] ? "pmos" : "nmos"}]
        set previous_bulk $b
    }
    set right [expr {$x + 1.5}]
    set land -1.0
    set left [expr {$land - 0.5}]

    # track heights
    set top 0.0
    foreach p $placed {
        set top [expr {max($top, [lindex [dict get [lindex $p 1] box] 3])}]
    }
    set i 0
    foreach net $upper {
        set yu($i) [expr {$top + 1.0 + $i * $track_pitch}]
        if {$net ne "-" && ![string match *:* $net] && ![info exists up($net)]} {
            set up($net) $yu($i)
        }
        incr i
    }
    set i 0
    foreach net $lower {
        if {$net ne "-"} {
            set low($net) [expr {-1.6 - $i * $track_pitch}]
        }
        incr i
    }

    # straps, and the spans they need
    set upper_span [dict create]
    set lower_span [dict create]
    foreach p $placed {
        lassign $p name dev d g s b
        set k 0
        foreach st [dict get $dev stripes] {
            lassign $st sx sy1 sy2
            if {[llength $d] > 1} {
                set net [lindex $d $k]
            } else {
                set net [expr {$k % 2 == 0 ? $d : $s}]
            }
            # On a device under 0.5 um wide the generator's contact pad is
            # below the kit's Metal1 area (M1.d), so it is lengthened upward.
            if {$sy2 - $sy1 < 0.3} {
                rect metal1 [expr {$sx - 0.15}] [expr {$sy1 - 0.025}] [expr {$sx + 0.15}] [expr {$sy1 + 0.305}]
            }
            vwire metal2 $sx [expr {($sy1 + $sy2) / 2.0}] $up($net) 0.2
            cut via2 $sx $up($net)
            span_add upper_span $net $sx
            incr k
        }
        set contacts [dict get $dev gates]
        if {[llength $g] == 1} {
            set contacts [lrange $contacts 0 0]
        }
        foreach contact $contacts net $g {
            lassign $contact gx gy
            vwire metal2 $gx $gy $low($net) 0.2
            cut via2 $gx $low($net)
            span_add lower_span $net $gx
        }
        lassign [dict get $dev box] bx1 by1 bx2 by2
        cut via1 $bx1 $by1 0.3
        vwire metal2 $bx1 $by1 $low($b) 0.3
        cut via2 $bx1 $low($b)
        span_add lower_span $b $bx1
    }
    foreach net $landed {
        if {[info exists up($net)]} {
            span_add upper_span $net $land
        } else {
            span_add lower_span $net $land
        }
    }
    foreach net $right_nets {
        span_add upper_span $net [expr {$right - 0.5}]
    }

    # links, each inside the spans of both its tracks and clear of the others
    set taken {}
    foreach net [lsort [dict keys $lower_span]] {
        if {![info exists up($net)] || ![dict exists $upper_span $net]} continue
        lassign [dict get $upper_span $net] u1 u2
        lassign [dict get $lower_span $net] l1 l2
        set xl [expr {max($u1, $l1) + 0.4}]
        while {[lsearch -exact [lmap t $taken {expr {abs($t - $xl) < 0.7}}] 1] >= 0} {
            set xl [expr {$xl + 0.7}]
        }
        if {$xl > min($u2, $l2) + 0.3} {
            set xl [expr {max($u1, $l1) + 0.4}]
            span_add upper_span $net [expr {$xl + 0.7}]
            span_add lower_span $net [expr {$xl + 0.7}]
            while {[lsearch -exact [lmap t $taken {expr {abs($t - $xl) < 0.7}}] 1] >= 0} {
                set xl [expr {$xl + 0.7}]
                span_add upper_span $net $xl
                span_add lower_span $net $xl
            }
        }
        lappend taken $xl
        vwire metal4 $xl $low($net) $up($net) 0.3
        cut via3 $xl $low($net)
        cut via3 $xl $up($net)
    }

    # tracks
    set i 0
    foreach net $upper {
        if {[regexp {^(\w+):(\w+)$} $net -> shield beside]} {
            lassign [dict get $upper_span $beside] x1 x2
            set xl [expr {$x1 + 0.4}]
            vwire metal4 $xl $low($shield) $yu($i) 0.3
            cut via3 $xl $low($shield)
            cut via3 $xl $yu($i)
            span_add lower_span $shield $xl
            hwire metal3 [expr {$x1 - 0.15}] [expr {$x2 + 0.15}] $yu($i) $track_w
        } elseif {$net ne "-" && $yu($i) == $up($net)} {
            lassign [dict get $upper_span $net] x1 x2
            hwire metal3 [expr {$x1 - 0.15}] [expr {$x2 + 0.15}] $yu($i) $track_w
        }
        incr i
    }
    dict for {net xs} $lower_span {
        lassign $xs x1 x2
        hwire metal3 [expr {$x1 - 0.15}] [expr {$x2 + 0.15}] $low($net) $track_w
    }

    # ports of the cell itself, where the level above lands
    set tracks [dict create]
    foreach net [concat $landed $right_nets] {
        if {[info exists up($net)]} {
            dict set tracks $net $up($net)
        } else {
            dict set tracks $net $low($net)
        }
    }
    foreach net $landed {
        port_label $net metal3 $land [dict get $tracks $net]
    }
    foreach net $right_nets {
        port_label $net metal3 [expr {$right - 0.5}] [dict get $tracks $net]
    }
    cellname filepath $cell $::out
    writeall force $cell
    select top cell
    lassign [box values] bx1 by1 bx2 by2
    regsub -all {um} "$bx1 $by1 $bx2 $by2" "" bbox
    return [dict create tracks $tracks land $land right $right bbox $bbox]
}

# PLACEMENT OF ROW CELLS
# Orientation 270 turns the cell's right end up, 90 turns it down, and 0
# leaves it as drawn; Magic puts the outline's lower left on the box.
proc place {cell info name orient x0 y0} {
    box values [snap $x0]um [snap $y0]um [snap $x0]um [snap $y0]um
    getcell $cell $orient
    identify $name
    return [dict merge $info [dict create orient $orient x0 [snap $x0] y0 [snap $y0]]]
}

# cell coordinates to top-level coordinates
proc at {inst x y} {
    lassign [dict get $inst bbox] xl yl xh yh
    set x0 [dict get $inst x0]
    set y0 [dict get $inst y0]
    switch [dict get $inst orient] {
        0 {return [list [expr {$x0 + $x - $xl}] [expr {$y0 + $y - $yl}]]}
        270 {return [list [expr {$x0 + $yh - $y}] [expr {$y0 + $x - $xl}]]}
    }
    return [list [expr {$x0 + $y - $yl}] [expr {$y0 + $xh - $x}]]
}

# top-level position of a track at the landing end, or at the right end
proc land {inst net} {
    return [at $inst [dict get $inst land] [dict get $inst tracks $net]]
}

proc end_of {inst net} {
    return [at $inst [expr {[dict get $inst right] - 0.5}] [dict get $inst tracks $net]]
}

proc size_of {info} {
    lassign [dict get $info bbox] xl yl xh yh
    return [list [expr {$yh - $yl}] [expr {$xh - $xl}]]
}

# Metal4 from a track to a Metal3 bus at height y
proc drop {inst net where y} {
    lassign [$where $inst $net] x yt
    cut via3 $x $yt
    vwire metal4 $x $yt $y 0.3
    cut via3 $x $y
    return $x
}

# label on existing metal
proc top_port {name layer x y} {
    box values [snap [expr {$x - 0.15}]]um [snap [expr {$y - 0.15}]]um [snap [expr {$x + 0.15}]]um [snap [expr {$y + 0.15}]]um
    label $name FreeSans 0.3um 0 0 0 c $layer
    port make
}

# EXTBlock over a generated poly resistor centred on (x, y), which Magic's
# GDS output leaves out. It covers the body, the contact heads (0.43 um) and
# 0.18 um around them, and goes into the mask hints of the cell being drawn,
# which must be the script's top cell.
proc extblock {x y w l} {
    set hw [expr {$w / 2.0 + 0.18}]
    set hl [expr {$l / 2.0 + 0.61}]
    foreach v [list [expr {$x - $hw}] [expr {$y - $hl}] [expr {$x + $hw}] [expr {$y + $hl}]] {
        lappend ::extblock_hints [snap $v]
    }
    set previous [units]
    units microns
    property MASKHINTS_EXTBLOCK $::extblock_hints
    units {*}$previous
}

# vias from a Metal3 track up to Metal5 or TopMetal1, with their landing pads
proc stack {x y upto} {
    cut via3 $x $y 0.3
    cut metal4 $x $y 0.5
    cut via4 $x $y 0.3
    cut metal5 $x $y 1.6
    if {$upto eq "metal5"} return
    cut via5 $x $y 1.0
    cut metal6 $x $y 2.6
}
