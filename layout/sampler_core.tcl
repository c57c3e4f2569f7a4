set top sampler_core
source layout/switch_cell.tcl

# two inverters skewed toward the falling edge of phb, sizes as in the core's netlist
set driver_devices {
    Mdn sg13_lv_nmos 1 0.13 1 phbb phb  vss vss
    Mdp sg13_lv_pmos 2 0.13 4 phbb phb  vdd vdd
    Mep sg13_lv_pmos 2 0.13 2 pbon phbb vdd vdd
    Men sg13_lv_nmos 2 0.13 6 pbon phbb vss vss
}

set driver [draw_row pb_driver $driver_devices \
    {vss phbb pbon vdd} {phb phbb vss vdd} {phb vss vdd} {pbon}]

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
# Stubs below the array bring the islands to equal capacitance.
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

# TopMetal1 on vss in every column gap, under the lower pairs' straps, so
# that no strap sees another bin's units or plates. The gap beside the left
# dummies gets one too, which puts every unit between two such lines.
for {set c -1} {$c < 4} {incr c} {
    vwire metal6 [expr {[col_x $c] + 8.0}] -$dummy_row_y [expr {$inner_top - 0.8 + 1.66}] 4.0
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
# beside each exit below the array, corrected by a length in um taken from
# the extraction, because the loops and the lanes below differ in load
set stub_trim [dict create 0 -5.5 1 -8.5 2 0.0 3 -11.0]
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
    set stub($bin) [expr {$longest - $length($bin) + [dict get $stub_trim $bin]}]
}

# a shield inside the innermost loop too, down to the lanes below the array,
# so that bin 1's straps see vss on both sides as the others do
set inner_shield_x [expr {[col_x 1] + 12.0}]
tm2_v $inner_shield_x [expr {[dict get $loop_y 1] - 4.0}] -$dummy_row_y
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

# Exits and stubs run between vss lines down to the jog. A stub branches off
# two lanes to the left of its exit, past a vss line that starts below the
# branch, so that both see vss on either side.
dict for {x full} $shield_bottom {
    tm2_v $x $below_array [expr {$jog_y + 3.0}]
}
set lane_shields [dict create]
foreach bin {0 1 2 3} {
    set xr [dict get $island_x $bin right]
    dict set lane_shields [expr {$xr + 4.0}] -$dummy_row_y
    if {$stub($bin) > 0.01} {
        dict set lane_shields [expr {$xr - 4.0}] [expr {$stub_top - 3.0}]
        dict set lane_shields [expr {$xr - 12.0}] -$dummy_row_y
    }
}
dict for {x y} $lane_shields {
    if {[dict exists $shield_bottom $x]} continue
    tm2_v $x $y [expr {$jog_y + 3.0}]
    cut via6 $x [expr {$jog_y + 4.0}] 2.0
}
foreach bin {0 1 2 3} {
    set xr [dict get $island_x $bin right]
    lassign [end_of $pb($bin) out] xo yo
    tm2_v $xr $strap_bottom $jog_y
    tm2_h $xr $xo $jog_y
    tm2_v $xo $jog_y $yo
    if {$stub($bin) > 0.01} {
        set xs [expr {$xr - 8.0}]
        tm2_h $xr $xs $stub_top
        tm2_v $xs $stub_top [expr {$stub_top - max($stub($bin) - 8.0, 1.0)}]
    }

    # stack down to the switch's Metal3 track
    cut via6 $xo $yo 2.0
    stack $xo $yo metal6
    puts "island $bin: TopMetal2 [format %.1f [expr {$length($bin) + $stub($bin)}]] um, stub below the array [format %.1f $stub($bin)] um"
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

# TOP-PLATE TRIM
# A Metal4 plate on an output drop, between a Metal3 vss plate and the Metal5
# shield, brings each top plate up to the most loaded one. Areas in um2 are
# taken from the extraction.
set trim_area [dict create 0 30 1 66 2 0 3 23]
set trim_w 12.0
set trim_y [expr {[tcl::mathfunc::max {*}[dict values $bus_y]] + 2.0}]
foreach bin {0 1 2 3} {
    set area [dict get $trim_area $bin]
    if {$area <= 0} continue
    set xd [lindex [dict get $top_x $bin] end]
    set x1 [expr {$xd - $trim_w / 2.0}]
    set x2 [expr {$xd + $trim_w / 2.0}]
    set y2 [expr {$trim_y + $area / $trim_w}]
    rect metal4 $x1 $trim_y $x2 $y2
    rect metal3 [expr {$x1 - 2.0}] [expr {$trim_y - 0.5}] [expr {$x2 + 0.5}] [expr {$y2 + 0.5}]
    cut via3 [expr {$x1 - 1.0}] $trim_y
    cut metal4 [expr {$x1 - 1.0}] $trim_y 0.5
    cut via4 [expr {$x1 - 1.0}] $trim_y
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
# array, with clearance around the island stacks. Below the array TopMetal1
# strips on vss lie under the exits and stubs too, and tie the lane shields.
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
    rect metal6 $shield_left [expr {$y1 + 1.5}] $shield_right [expr {min($y1 + $strip_h, $strip_top - 2.0) - 1.0}]
    cut via5 [expr {$x_min + 2.0}] [expr {$y1 + 2.5}] 1.0
}
rect metal5 $shield_left [expr {$array_edge - 1.0}] $shield_right [expr {$bs_y0 - 1.5}]
cut via4 [expr {$x_min + 0.3}] [expr {$bs_y0 - 2.5}] 0.3

# PORTS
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
