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
    set text [read $fh]
    close $fh
    set unit 0.01
    if {[regexp {magscale 1 2} $text]} {set unit 0.005}
    foreach line [split $text "\n"] {
        if {[regexp {^<< (\S+) >>} $line -> section]} continue
        if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> x1 y1 x2 y2]} {
            switch $section {
                ndiffc - pdiffc {lappend stripes [list [expr {($x1 + $x2) / 2.0}] $y1 $y2]}
                polycont {lappend gates [list [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]]}
            }
        }
        regexp {string FIXED_BBOX (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> bx1 by1 bx2 by2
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
# lands on the tracks of the ports at the left end, and on "out" at the right.
set track_pitch 0.7
set track_w 0.3

# name type w(finger) l nf drain gate source bulk, sizes as in the schematic
# The output switch sits at the right end, next to the array.
set bootstrap_devices {
    M10 sg13_lv_nmos 0.5 0.13 1 onb on  vss vss
    M3  sg13_lv_nmos 2   0.13 2 cb  onb vss vss
    M11 sg13_lv_pmos 3   0.13 1 onb on  vdd vdd
    M9  sg13_lv_nmos 4   0.13 2 g   vdd on  vss
    M6  sg13_lv_nmos 0.5 0.13 1 p   on  cb  vss
    M12 sg13_lv_nmos 5   2    2 cb  ct  cb  vss
    M7  sg13_lv_nmos 0.5 0.13 1 p   g   cb  vss
    M4  sg13_lv_pmos 2   0.13 1 ct  g   vdd ct
    M5  sg13_lv_pmos 2   0.13 2 g   p   ct  ct
    M8  sg13_lv_pmos 1   0.13 1 p   g   ct  ct
    M2  sg13_lv_nmos 2   0.13 1 cb  g   in  vss
    M1  sg13_lv_nmos 2   0.13 6 in  g   out vss
}

# two inverters skewed toward the falling edge of phb, sizes as in the core's netlist
set driver_devices {
    Mdn sg13_lv_nmos 1 0.13 1 phbb phb  vss vss
    Mdp sg13_lv_pmos 2 0.13 4 phbb phb  vdd vdd
    Mep sg13_lv_pmos 2 0.13 2 pbon phbb vdd vdd
    Men sg13_lv_nmos 2 0.13 6 pbon phbb vss vss
}

proc span_add {var net x} {
    upvar $var spans
    if {[dict exists $spans $net]} {
        lassign [dict get $spans $net] x1 x2
        dict set spans $net [list [expr {min($x1, $x)}] [expr {max($x2, $x)}]]
    } else {
        dict set spans $net [list $x $x]
    }
}

# upper and lower list the tracks from the devices outward; "-" leaves a slot
# empty, "vss:out" is a vss shield as long as out. landed nets reach the left
# end, right_nets the right end.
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
        set params [list w $w l $l nf $nf m 1 guard 1 topc 0 botc 1 conn_gates 1 \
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
            set net [expr {$k % 2 == 0 ? $d : $s}]
            vwire metal2 $sx [expr {($sy1 + $sy2) / 2.0}] $up($net) 0.2
            cut via2 $sx $up($net)
            span_add upper_span $net $sx
            incr k
        }
        lassign [lindex [dict get $dev gates] 0] gx gy
        lassign [dict get $dev box] bx1 by1 bx2 by2
        vwire metal2 $gx $gy $low($g) 0.2
        cut via2 $gx $low($g)
        span_add lower_span $g $gx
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

set bootstrap [draw_row bootstrap_switch $bootstrap_devices \
    {vss vss:out out vss:out in cb - ct - p - g - onb on vdd} {g - p onb on - ct vdd vss} \
    {vdd vss in on} {out}]
set driver [draw_row pb_driver $driver_devices \
    {vss phbb pbon vdd} {phb phbb vss vdd} {phb vss vdd} {pbon}]

# PLACEMENT OF ROTATED CELLS
# Orientation 270 turns the cell's right end up, 90 turns it down; Magic puts
# the rotated outline's lower left on the box.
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
    if {[dict get $inst orient] eq "270"} {
        return [list [expr {$x0 + $yh - $y}] [expr {$y0 + $x - $xl}]]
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

# SAMPLER CORE
load sampler_core
box values 0 0 0 0

set pitch 16.0
set half_plate 5.14
set order {0 1 3 2}
set pattern {{2 3 1 0} {2 3 1 0} {0 1 3 2} {0 1 3 2}}
proc col_x {c} {return [expr {($c - 1.5) * $::pitch}]}
proc row_y {r} {return [expr {(1.5 - $r) * $::pitch}]}
set array_edge [expr {2.5 * $pitch + $half_plate}]

# CAPACITOR ARRAY
# Inner 4 x 4 in two-unit groups, each bin's centroid on the array centre,
# and a ring of dummies with both plates on vss. Each column holds one bin
# in its upper pair and another in its lower pair.
for {set r -1} {$r <= 4} {incr r} {
    for {set c -1} {$c <= 4} {incr c} {
        set x [expr {[col_x $c] - $half_plate}]
        set y [expr {[row_y $r] - $half_plate}]
        box values [snap $x]um [snap $y]um [snap $x]um [snap $y]um
        if {$r >= 0 && $r <= 3 && $c >= 0 && $c <= 3} {
            set bin [lindex $pattern $r $c]
            magic::gencell sg13g2::cap_cmim Xc${bin}_${r}_${c} w 9.08 l 9.08 doports 0
        } else {
            magic::gencell sg13g2::cap_cmim Xdummy_${r}_${c} w 9.08 l 9.08 doports 0
        }
    }
}

# dummy plates joined into rings on Metal5 and TopMetal1
foreach side {-1 1} {
    set yc [expr {$side * ($array_edge - $half_plate)}]
    hwire metal5 -$array_edge $array_edge $yc 3.0
    vwire metal5 $yc -$array_edge $array_edge 3.0
    hwire metal6 -$array_edge $array_edge $yc 3.0
    vwire metal6 $yc -$array_edge $array_edge 3.0
}
set corner [expr {-($array_edge - $half_plate)}]
cut via5 [expr {$corner + $pitch / 2.0}] $corner 1.0

# ISLANDS
# TopMetal2 only, on a 4 um grid, with a vss line between any two islands
# that run side by side. In column c the upper pair's strap runs at the
# column's centre from its lower unit up, and the lower pair's strap runs in
# the gap to the right, tabbed to its units, from the top down to its
# bottom-plate switch. The bins join in nested loops above the array
# (2 outside 0 outside 3 outside 1) with a shield loop between neighbours.
# Stubs make every island's TopMetal2 equally long.
set left_bins {2 3 1 0}
set right_bins {0 1 3 2}
proc tm2_v {x y1 y2} {vwire metal7 $x $y1 $y2 2.0}
proc tm2_h {x1 x2 y} {hwire metal7 [expr {min($x1, $x2) - 1.0}] [expr {max($x1, $x2) + 1.0}] $y 2.0}

set inner_top [expr {1.5 * $pitch + $half_plate}]
set level0 [expr {$inner_top + 3.0}]
proc level {i} {return [expr {$::level0 + 4.0 * $i}]}
set loop_y [dict create 1 [level 0] 3 [level 2] 0 [level 4] 2 [level 6]]
set strap_bottom [expr {-$array_edge - 1.0}]
set upper_row_y [row_y 1]
for {set c 0} {$c < 4} {incr c} {
    set xc [col_x $c]
    set bl [lindex $left_bins $c]
    set br [lindex $right_bins $c]
    dict set island_x $bl left $xc
    dict set island_x $br right [expr {$xc + 8.0}]
    foreach r {0 1} {
        cut via6 $xc [row_y $r] 2.0
    }
    foreach r {2 3} {
        cut via6 $xc [row_y $r] 2.0
        tm2_h $xc [expr {$xc + 8.0}] [row_y $r]
    }
    tm2_v $xc [expr {$upper_row_y - 1.0}] [dict get $loop_y $bl]
    tm2_v [expr {$xc + 8.0}] [dict get $loop_y $br] $strap_bottom
}
foreach bin {0 1 2 3} {
    tm2_h [dict get $island_x $bin left] [dict get $island_x $bin right] [dict get $loop_y $bin]
}

# vss below: a TopMetal1 line along the middle row gap, and two plates under
# the loops (two, to stay under the width that needs slits), joined to the
# dummy ring
hwire metal6 -$array_edge $array_edge 0.0 2.6
set dummy_row_y [expr {$array_edge - $half_plate}]
rect metal6 -$array_edge [expr {$inner_top - 0.8 + 1.66}] $array_edge [expr {[level 3] + 1.2}]
rect metal6 -$array_edge [expr {[level 3] + 2.9}] $array_edge [expr {[level 7] + 2.0}]
foreach side {-1 1} {
    vwire metal6 [expr {$side * ($array_edge - $half_plate)}] 0.0 [expr {[level 7] + 1.5}] 3.0
}

# shield loops: left leg, level, right leg; partial legs stop at the middle
# row gap, where the lower pairs' tabs cross
set x0 [col_x 0]
set below_array [expr {$strap_bottom - 3.0}]
set shields [list \
    [list [expr {[col_x 1] + 4.0}] [expr {[col_x 2] + 4.0}] 1 0.0 0.0] \
    [list [expr {[col_x 0] + 12.0}] [expr {[col_x 2] + 12.0}] 3 full full] \
    [list [expr {[col_x 0] + 4.0}] [expr {[col_x 3] + 4.0}] 5 0.0 0.0] \
    [list [expr {[col_x 0] - 4.0}] [expr {[col_x 3] + 12.0}] 7 full full]]
set shield_bottom [dict create]
foreach sh $shields {
    lassign $sh xa xb i ya yb
    set y [level $i]
    tm2_h $xa $xb $y
    cut via6 [expr {($xa + $xb) / 2.0}] $y 2.0
    foreach x [list $xa $xb] end [list $ya $yb] {
        if {$end eq "full"} {
            dict set shield_bottom $x 1
            tm2_v $x $y $below_array
        } else {
            tm2_v $x $y [expr {$end - 1.0}]
        }
        cut via6 $x 0.0 2.0
    }
}


# bottom-plate switches and drivers, slots in the order 0 1 3 2
lassign [size_of $bootstrap] pb_w pb_h
lassign [size_of $driver] drv_w drv_h
set slot [expr {$pb_w + 3.0}]

# the rows of switches sit right of centre, so that each exit jogs clear of the others
set row_shift 12.0

# lengths so far, from the switches' columns; the difference goes into a stub
# beside each exit below the array
for {set s 0} {$s < 4} {incr s} {
    set bin [lindex $order $s]
    set pb_x0($bin) [expr {($s - 2) * $slot + $row_shift}]
    set trial [dict merge $bootstrap [dict create orient 270 x0 $pb_x0($bin) y0 0.0]]
    set out_x($bin) [lindex [end_of $trial out] 0]
}
foreach bin {0 1 2 3} {
    set xl [dict get $island_x $bin left]
    set xr [dict get $island_x $bin right]
    set yl [dict get $loop_y $bin]
    set length($bin) [expr {($yl - $upper_row_y) + ($yl - $strap_bottom) + abs($xr - $xl) \
        + abs($out_x($bin) - $xr)}]
}
set longest [tcl::mathfunc::max {*}[lmap bin {0 1 2 3} {set length($bin)}]]
foreach bin {0 1 2 3} {
    set stub($bin) [expr {$longest - $length($bin)}]
}

# a shield inside the innermost loop too, so that bin 1 sees vss on both sides
set inner_shield_x [expr {[col_x 1] + 12.0}]
tm2_v $inner_shield_x [expr {[dict get $loop_y 1] - 4.0}] -1.0
cut via6 $inner_shield_x 0.0 2.0
set room 0.0
foreach bin {0 1 2 3} {
    set room [expr {max($room, $stub($bin))}]
}
set stub_top [expr {$strap_bottom - 2.0}]
set jog_y [snap [expr {$stub_top - $room - 5.0}]]
set pb_top [expr {$jog_y - 4.0}]
set pb_y0 [expr {$pb_top - $pb_h}]
foreach bin {0 1 2 3} {
    set pb($bin) [place bootstrap_switch $bootstrap Xpb$bin 270 $pb_x0($bin) $pb_y0]
}

# exits: shields between the lanes down to the jog, stubs on the lane's free side
dict for {x full} $shield_bottom {
    tm2_v $x $below_array [expr {$jog_y + 3.0}]
}
set lane_shield [expr {[col_x 1] + 16.0}]
tm2_v $lane_shield -$dummy_row_y [expr {$jog_y + 3.0}]
cut via6 $lane_shield -$dummy_row_y 2.0
foreach bin {0 1 2 3} {
    set xr [dict get $island_x $bin right]
    lassign [end_of $pb($bin) out] xo yo
    tm2_v $xr $strap_bottom $jog_y
    tm2_h $xr $xo $jog_y
    tm2_v $xo $jog_y $yo
    if {$stub($bin) > 0.01} {
        set xs [expr {$xr - 4.0}]
        tm2_h $xr $xs $stub_top
        tm2_v $xs $stub_top [expr {$stub_top - $stub($bin) + 4.0}]
    }

    # stack down to the switch's Metal3 track
    cut via6 $xo $yo 2.0
    cut metal6 $xo $yo 2.6
    cut via5 $xo $yo 1.0
    cut metal5 $xo $yo 1.6
    cut via4 $xo $yo 0.3
    cut metal4 $xo $yo 0.5
    cut via3 $xo $yo 0.3
    puts "island $bin: TopMetal2 [format %.1f $longest] um, stub below the array [format %.1f $stub($bin)] um"
}

# SIGNAL PLATES
# Metal4 straps under the plate rims, left rim for the upper pair of a column
# and right rim for the lower pair, up to one Metal3 bus per bin.
set rim [expr {$half_plate - 0.3}]
set bus_y [dict create]
set i 0
foreach bin $order {
    dict set bus_y $bin [expr {$array_edge + 1.5 + $i * 0.8}]
    incr i
}
set top_x [dict create]
for {set c 0} {$c < 4} {incr c} {
    foreach bin [list [lindex $left_bins $c] [lindex $right_bins $c]] \
        rows {{0 1} {2 3}} sign {-1 1} {
        set x [expr {[col_x $c] + $sign * $rim}]
        foreach r $rows {
            cut via4 $x [row_y $r] 0.3
        }
        set yb [dict get $bus_y $bin]
        vwire metal4 $x [expr {[row_y [lindex $rows end]] - 0.3}] $yb 0.4
        cut via3 $x $yb
        dict lappend top_x $bin $x
    }
}

# sampling switches above, turned so that their outputs face the array
set bs_y0 [expr {[level 7] + 6.0}]
# their outputs drop on Metal4 between the signal plates' straps
set plate_straps [concat {*}[dict values $top_x]]
foreach bs_shift {12.0 11.0 13.0 10.0 14.0 9.0 15.0} {
    set clear 1
    for {set s 0} {$s < 4} {incr s} {
        set trial [dict merge $bootstrap [dict create orient 90 x0 [expr {($s - 2) * $slot + $bs_shift}] y0 0.0]]
        set xd [lindex [end_of $trial out] 0]
        foreach xp $plate_straps {
            if {abs($xd - $xp) < 1.0} {set clear 0}
        }
    }
    if {$clear} break
}
for {set s 0} {$s < 4} {incr s} {
    set bin [lindex $order $s]
    set x0 [expr {($s - 2) * $slot + $bs_shift}]
    set bs($bin) [place bootstrap_switch $bootstrap Xbs$bin 90 $x0 $bs_y0]
    dict lappend top_x $bin [drop $bs($bin) out end_of [dict get $bus_y $bin]]
}
foreach bin {0 1 2 3} {
    set xs [dict get $top_x $bin]
    set yb [dict get $bus_y $bin]
    hwire metal3 [expr {[tcl::mathfunc::min {*}$xs] - 0.15}] [expr {[tcl::mathfunc::max {*}$xs] + 0.15}] $yb 0.3
}

# drivers below their switches
set drv_y0 [expr {$pb_y0 - 6.0 - $drv_h}]
for {set s 0} {$s < 4} {incr s} {
    set bin [lindex $order $s]
    set x0 [expr {($s - 2) * $slot + $row_shift + ($pb_w - $drv_w) / 2.0}]
    set drv($bin) [place pb_driver $driver Xdrv$bin 270 $x0 $drv_y0]
}

# BUSES
set x_min [expr {min(-2 * $slot + min($row_shift, $bs_shift), -$array_edge) - 3.5}]
set x_max [expr {max(2 * $slot + max($row_shift, $bs_shift) - 3.0, $array_edge) + 3.0}]
set bs_top [expr {$bs_y0 + $pb_h}]
set top_bus [dict create vin [expr {$bs_top + 1.5}] vdd [expr {$bs_top + 2.3}] vss [expr {$bs_top + 3.1}]]
set mid_bus [dict create vcm [expr {$pb_y0 - 1.5}] vdd [expr {$pb_y0 - 2.3}] vss [expr {$pb_y0 - 3.1}]]
set bottom_bus [dict create vdd [expr {$drv_y0 - 1.5}] vss [expr {$drv_y0 - 2.3}]]
set block_top [expr {$bs_top + 5.0}]
set block_bottom [expr {$drv_y0 - 4.0}]
foreach buses [list $top_bus $mid_bus $bottom_bus] {
    dict for {net y} $buses {
        hwire metal3 $x_min $x_max $y 0.3
    }
}
foreach bin {0 1 2 3} {
    drop $bs($bin) in land [dict get $top_bus vin]
    drop $bs($bin) vdd land [dict get $top_bus vdd]
    drop $bs($bin) vss land [dict get $top_bus vss]
    drop $pb($bin) in land [dict get $mid_bus vcm]
    drop $pb($bin) vdd land [dict get $mid_bus vdd]
    drop $pb($bin) vss land [dict get $mid_bus vss]
    drop $drv($bin) vdd land [dict get $bottom_bus vdd]
    drop $drv($bin) vss land [dict get $bottom_bus vss]

    # phase inputs to the block's edges
    lassign [land $bs($bin) on] x y
    cut via3 $x $y
    vwire metal4 $x $y $block_top 0.3
    set phi_port($bin) [list $x [expr {$block_top - 0.3}]]
    lassign [land $drv($bin) phb] x y
    cut via3 $x $y
    vwire metal4 $x $y $block_bottom 0.3
    set phb_port($bin) [list $x [expr {$block_bottom + 0.3}]]

    # driver output up to the switch, jogging on Metal3 below the buses
    set jog [expr {$pb_y0 - 4.2 - [lsearch $order $bin] * 0.0}]
    lassign [end_of $drv($bin) pbon] xd yd
    lassign [land $pb($bin) on] xp yp
    cut via3 $xd $yd
    vwire metal4 $xd $yd $jog 0.3
    cut via3 $xd $jog
    hwire metal3 $xd $xp $jog 0.3
    cut via3 $xp $jog
    vwire metal4 $xp $jog $yp 0.3
    cut via3 $xp $yp
}

# supply rails on Metal4 at the sides, vss left and vdd right
vwire metal4 [expr {$x_min + 0.3}] $block_bottom $block_top 0.6
vwire metal4 [expr {$x_max - 0.3}] $block_bottom $block_top 0.6
foreach buses [list $top_bus $mid_bus $bottom_bus] {
    cut via3 [expr {$x_min + 0.3}] [dict get $buses vss]
    cut via3 [expr {$x_max - 0.3}] [dict get $buses vdd]
}

# SHIELDS
# Metal5 on vss between the islands and everything below them outside the
# array, with clearance around the island stacks.
set shield_left [expr {$x_min}]
set shield_right [expr {$x_max}]
# strips under 30 um, where the kit would ask for slits
set strip_top [expr {-$array_edge + 1.0}]
set strip_bottom [expr {$pb_top + 2.0}]
set strips [expr {int(ceil(($strip_top - $strip_bottom) / 20.0))}]
set strip_h [expr {($strip_top - $strip_bottom) / $strips}]
for {set i 0} {$i < $strips} {incr i} {
    set y1 [expr {$strip_bottom + $i * $strip_h}]
    rect metal5 $shield_left $y1 $shield_right [expr {$y1 + $strip_h - 1.0}]
    cut via4 [expr {$x_min + 0.3}] [expr {$y1 + 1.0}] 0.3
}
rect metal5 $shield_left [expr {$array_edge - 1.0}] $shield_right [expr {$bs_y0 - 1.5}]
cut via4 [expr {$x_min + 0.3}] [expr {$bs_y0 - 2.5}] 0.3

# PORTS
proc top_port {name layer x y} {
    box values [snap [expr {$x - 0.15}]]um [snap [expr {$y - 0.15}]]um [snap [expr {$x + 0.15}]]um [snap [expr {$y + 0.15}]]um
    label $name FreeSans 0.3um 0 0 0 c $layer
    port make
}
top_port vdd metal4 [expr {$x_max - 0.3}] [expr {$block_top - 1.0}]
top_port vss metal4 [expr {$x_min + 0.3}] [expr {$block_top - 1.0}]
top_port vin metal3 [expr {$x_min + 1.5}] [dict get $top_bus vin]
top_port vcm metal3 [expr {$x_min + 1.5}] [dict get $mid_bus vcm]
foreach bin {0 1 2 3} {
    top_port phi$bin metal4 {*}$phi_port($bin)
}
foreach bin {0 1 2 3} {
    top_port phb$bin metal4 {*}$phb_port($bin)
}
foreach bin {0 1 2 3} {
    top_port top$bin metal3 [expr {[tcl::mathfunc::min {*}[dict get $top_x $bin]] + 0.3}] [dict get $bus_y $bin]
}
foreach bin {0 1 2 3} {
    top_port isl$bin metal7 [dict get $island_x $bin right] [expr {$jog_y + 3.0}]
}

cellname filepath sampler_core $out
writeall force sampler_core
select top cell
puts "sampler_core: [box values]"
gds write $out/sampler_core.gds
load bootstrap_switch
gds write $out/bootstrap_switch.gds
quit -noprompt
