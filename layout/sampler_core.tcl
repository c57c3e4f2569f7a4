# Run from the project root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/sampler_core.tcl

set out build/layout
file mkdir $out $out/dev
set grid 0.005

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
    if {![file exists $::out/dev/$cell.mag]} {
        cellname filepath $cell $::out/dev
        writeall force $cell
    }
    set section ""
    set stripes {}
    set gates {}
    set fh [open $::out/dev/$cell.mag]
    foreach line [split [read $fh] "\n"] {
        if {[regexp {^<< (\S+) >>} $line -> section]} continue
        if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> x1 y1 x2 y2]} {
            switch $section {
                ndiffc - pdiffc {lappend stripes [list [expr {($x1 + $x2) / 2.0}] $y1 $y2]}
                polycont {lappend gates [list [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]]}
            }
        }
        if {[regexp {string FIXED_BBOX (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> bx1 by1 bx2 by2]} {}
    }
    close $fh
    set toum [list apply {{x0 u0 u} {expr {$x0 + ($u - $u0) * $::grid}}}]
    set result [dict create]
    set s {}
    foreach st [lsort -real -index 0 $stripes] {
        lassign $st u v1 v2
        lappend s [list [{*}$toum $x $bx1 $u] [{*}$toum $y $by1 $v1] [{*}$toum $y $by1 $v2]]
    }
    set g {}
    foreach gt [lsort -real -index 0 $gates] {
        lappend g [list [{*}$toum $x $bx1 [lindex $gt 0]] [{*}$toum $y $by1 [lindex $gt 1]]]
    }
    dict set result stripes $s
    dict set result gates $g
    dict set result box [list $x $y [{*}$toum $x $bx1 $bx2] [{*}$toum $y $by1 $by2]]
    return $result
}

# BOOTSTRAP SWITCH
# One row of devices, each in its own guard ring. Sources and drains rise on
# Metal2 to the upper channel, gates and guard rings drop to the lower one;
# Metal3 tracks run along both channels and Metal4 links join them at the left.
set track_pitch 0.7
set track_w 0.3
set upper_nets {vss out vss in cb ct p g onb on vdd}
set lower_nets {g p onb on ct vdd vss}

# name type w(finger) l nf drain gate source bulk
set bs_devices {
    M1  sg13_lv_nmos 2   0.13 6 in  g   out vss
    M2  sg13_lv_nmos 2   0.13 1 cb  g   in  vss
    M3  sg13_lv_nmos 2   0.13 2 cb  onb vss vss
    M12 sg13_lv_nmos 5   2    2 cb  ct  cb  vss
    M6  sg13_lv_nmos 0.5 0.13 1 p   on  cb  vss
    M7  sg13_lv_nmos 0.5 0.13 1 p   g   cb  vss
    M9  sg13_lv_nmos 4   0.13 2 g   vdd on  vss
    M10 sg13_lv_nmos 0.5 0.13 1 onb on  vss vss
    M4  sg13_lv_pmos 2   0.13 1 ct  g   vdd ct
    M5  sg13_lv_pmos 2   0.13 2 g   p   ct  ct
    M8  sg13_lv_pmos 1   0.13 1 p   g   ct  ct
    M11 sg13_lv_pmos 3   0.13 1 onb on  vdd vdd
}

proc draw_bootstrap {} {
    global track_pitch track_w upper_nets lower_nets bs_devices
    load bootstrap_switch
    box values 0 0 0 0

    # devices
    set x 0.0
    set previous ""
    set placed {}
    foreach {name type w l nf d g s b} $bs_devices {
        set gap 1.2
        if {$previous eq "pmos" || [string match *pmos $type]} {set gap 2.0}
        if {$name eq "M11"} {set gap 3.0}
        set x [expr {$x + $gap}]
        set params [list w $w l $l nf $nf m 1 guard 1 topc 0 botc 1 conn_gates 1 \
            gate_to_polycont 0.35 set_y_to_guard 0.55]
        set dev [device $type $name $x 0 $params]
        lassign [dict get $dev box] x1 y1 x2 y2
        lappend placed [list $name $dev $d $g $s $b]
        set x $x2
        set previous [expr {[string match *pmos $type] ? "pmos" : "nmos"}]
    }
    set right [expr {$x + 1.5}]

    # channels
    set top 0.0
    foreach p $placed {
        set top [expr {max($top, [lindex [dict get [lindex $p 1] box] 3])}]
    }
    set upper_y0 [expr {$top + 1.0}]
    set lower_y0 -1.6
    set left [expr {-0.8 - 8 * 0.6}]
    set i 0
    foreach net $upper_nets {
        set y [expr {$upper_y0 + $i * $track_pitch}]
        hwire metal3 $left $right $y $track_w
        lappend upper($net) $y
        incr i
    }
    set i 0
    foreach net $lower_nets {
        set y [expr {$lower_y0 - $i * $track_pitch}]
        hwire metal3 $left $right $y $track_w
        set lower($net) $y
        incr i
    }

    # links between channels, on Metal4
    set i 0
    foreach net $lower_nets {
        set xl [expr {-0.8 - $i * 0.6}]
        set yu [lindex $upper($net) end]
        vwire metal4 $xl $lower($net) $yu 0.3
        cut via3 $xl $lower($net)
        foreach y $upper($net) {
            cut via3 $xl $y
        }
        incr i
    }

    # straps
    foreach p $placed {
        lassign $p name dev d g s b
        set k 0
        foreach st [dict get $dev stripes] {
            lassign $st sx sy1 sy2
            set net [expr {$k % 2 == 0 ? $d : $s}]
            set yt [lindex $upper($net) 0]
            vwire metal2 $sx [expr {($sy1 + $sy2) / 2.0}] $yt 0.2
            cut via2 $sx $yt
            incr k
        }
        lassign [lindex [dict get $dev gates] 0] gx gy
        lassign [dict get $dev box] bx1 by1 bx2 by2
        vwire metal2 $gx $gy $lower($g) 0.2
        cut via2 $gx $lower($g)
        cut via1 $bx1 $by1 0.3
        vwire metal2 $bx1 $by1 $lower($b) 0.3
        cut via2 $bx1 $lower($b)
    }

    # ports
    foreach net {vdd vss in out on} {
        if {[info exists upper($net)]} {
            set y [lindex $upper($net) 0]
        } else {
            set y $lower($net)
        }
        port_label $net metal3 [expr {$right - 0.3}] $y
    }
    cellname filepath bootstrap_switch $::out
    writeall force bootstrap_switch
}

draw_bootstrap
gds write $out/bootstrap_switch.gds
quit -noprompt
