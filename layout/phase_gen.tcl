set top phase_gen
source layout/draw.tcl

# Metal4 from a track to a pin at height y
proc rise {inst net where y} {
    lassign [$where $inst $net] x yt
    cut via3 $x $yt
    vwire metal4 $x $yt $y 0.3
    return $x
}

# GATE CELLS
# name type w(finger) l nf drain gate source bulk, sizes as in the schematics
# Clock devices sit near the landing end, which keeps the clock tracks short,
# except the sample gate's sampling edge, which sits at the output end.
set sample_devices {
    M1  sg13_lv_pmos 0.3  0.13 1 lon  lo   vdd vdd
    M2  sg13_lv_nmos 0.15 0.13 1 lon  lo   vss vss
    M3  sg13_lv_pmos 0.3  0.13 1 hin  hi   vdd vdd
    M4  sg13_lv_nmos 0.15 0.13 1 hin  hi   vss vss
    M9  sg13_lv_pmos 0.3  0.13 1 a3   hin  vdd vdd
    M10 sg13_lv_pmos 0.3  0.13 1 line clkb a3  vdd
    M13 sg13_lv_nmos 0.3  0.13 1 line clkb b2  vss
    M14 sg13_lv_nmos 0.3  0.13 1 b2   lon  vss vss
    M5  sg13_lv_pmos 0.3  0.13 1 a1   lon  vdd vdd
    M6  sg13_lv_pmos 0.3  0.13 1 line hin  a1  vdd
    M11 sg13_lv_nmos 0.3  0.13 1 line lon  b1  vss
    M12 sg13_lv_nmos 0.3  0.13 1 b1   hin  vss vss
    M7  sg13_lv_pmos 3    0.13 1 a2   lon  vdd vdd
    M8  sg13_lv_pmos 3    0.13 1 line clk  a2  vdd
    M15 sg13_lv_nmos 4    0.13 2 line clk  b3  vss
    M16 sg13_lv_nmos 4    0.13 2 b3   hin  vss vss
}

set edge_devices {
    M3  sg13_lv_pmos 2   0.13 1 a2   lo   vdd vdd
    M4  sg13_lv_pmos 2   0.13 1 y    clk  a2  vdd
    M5  sg13_lv_pmos 2   0.13 1 a3   hi   vdd vdd
    M6  sg13_lv_pmos 2   0.13 1 y    clkb a3  vdd
    M7  sg13_lv_nmos 1   0.13 1 y    clkb b1  vss
    M8  sg13_lv_nmos 1   0.13 1 b1   lo   vss vss
    M9  sg13_lv_nmos 1   0.13 1 y    clk  b2  vss
    M10 sg13_lv_nmos 1   0.13 1 b2   hi   vss vss
    M1  sg13_lv_pmos 0.3 0.13 1 a1   lo   vdd vdd
    M2  sg13_lv_pmos 0.3 0.13 1 y    hi   a1  vdd
    M11 sg13_lv_nmos 0.3 0.13 1 y    lo   b3  vss
    M12 sg13_lv_nmos 0.3 0.13 1 b3   hi   vss vss
    M13 sg13_lv_pmos 6   0.13 1 line y    vdd vdd
    M14 sg13_lv_nmos 3   0.13 1 line y    vss vss
}

set buffer_devices {
    M1 sg13_lv_pmos 3   0.13 4 clkb    clk  vdd vdd
    M2 sg13_lv_nmos 3   0.13 2 clkb    clk  vss vss
    M3 sg13_lv_pmos 3   0.13 4 clk_int clkb vdd vdd
    M4 sg13_lv_nmos 3   0.13 2 clk_int clkb vss vss
    M5 sg13_lv_pmos 2   0.13 1 clk_buf clkb vdd vdd
    M6 sg13_lv_nmos 1   0.13 1 clk_buf clkb vss vss
}

# The output and the sampling edge's inner node take the tracks nearest the
# devices. Supply tracks run between the clock tracks, because clk and clkb
# switch against each other and their coupling would count twice.
set sample [draw_row sample_gate $sample_devices \
    {line b3 a2 vss vdd a1 a3 b1 b2 lon hin} {clk vss clkb vdd hin lon lo hi} \
    {vdd vss lo hi clk clkb} {line}]
set edge [draw_row edge_gate $edge_devices \
    {y line a2 a3 b1 b2 a1 b3 vss vdd} {clk vss clkb vdd y lo hi} \
    {vdd vss lo hi clk clkb} {line}]
set buffer [draw_row clock_buffer $buffer_devices \
    {clkb vss clk_int vdd clk_buf} {clk vss clkb vdd} \
    {vdd vss clk clkb clk_int} {clk_buf}]

# PHASE GENERATOR
load phase_gen
box values 0 0 0 0

# One row, outputs up. The sample gates sit at the pitch of the core's phb
# ports and in their order, between the tracking lines on the left and the
# readout and reset lines on the right, each with the same gap on either side.
set phb_pitch 28.78 ;# the core's phb ports, one switch slot apart
set gap 3.0
set sample_w [lindex [size_of $sample] 0]
set sample_gap [expr {$phb_pitch - $sample_w}]

set row [list Xbuf clock_buffer $buffer $gap]
foreach name {Xphi0 Xphi1 Xphi2 Xphi3} {
    lappend row $name edge_gate $edge $gap
}
lset row end $sample_gap
foreach bin {0 1 3 2} {
    lappend row Xphb$bin sample_gate $sample $sample_gap
}
foreach name {Xrd0 Xrd1 Xrd2 Xrd3 Xrst} {
    lappend row $name edge_gate $edge $gap
}

set x 0.0
foreach {name cell info after} $row {
    set width [lindex [size_of $info] 0]
    set inst($name) [place $cell $info $name 270 $x 0.0]
    set x [expr {$x + $width + $after}]
}
set row_right [expr {$x - $gap}]
set row_top [tcl::mathfunc::max {*}[lmap {name cell info after} $row {
    expr {[dict get $inst($name) y0] + [lindex [size_of $info] 1]}}]]
set gates [lmap {name cell info after} $row {
    if {$cell eq "clock_buffer"} continue
    set name
}]

set x_min -3.0
set x_max [expr {$row_right + 3.0}]
set vss_x [expr {$x_min + 0.3}]
set vdd_x [expr {$x_max - 0.3}]

# BUSES
# Clock buses lie apart, with a supply bus between any two of them. The long
# clkb and clk_int buses, which switch at every edge, take a wider pitch to
# cut their load.
set bus [dict create pair -1.2 trunk -2.0 feed -2.8 vss -3.6 clkb -5.0 vdd -6.4 clk_int -7.8]
set block_bottom -8.8
set block_top [expr {$row_top + 2.0}]

foreach net {vdd vss} {
    hwire metal3 $x_min $x_max [dict get $bus $net] 0.3
    foreach {name cell info after} $row {
        drop $inst($name) $net land [dict get $bus $net]
    }
}
cut via3 $vss_x [dict get $bus vss]
cut via3 $vdd_x [dict get $bus vdd]

set clkb_x [list [drop $inst(Xbuf) clkb land [dict get $bus clkb]]]
set clk_int_x [list [drop $inst(Xbuf) clk_int land [dict get $bus clk_int]]]
foreach name $gates {
    lappend clkb_x [drop $inst($name) clkb land [dict get $bus clkb]]
    if {[string match Xphb* $name]} continue
    lappend clk_int_x [drop $inst($name) clk land [dict get $bus clk_int]]
}
foreach net {clkb clk_int} {
    set xs [set ${net}_x]
    hwire metal3 [expr {[tcl::mathfunc::min {*}$xs] - 0.15}] [expr {[tcl::mathfunc::max {*}$xs] + 0.15}] \
        [dict get $bus $net] 0.3
}

# CLOCK TREE
# The pin feeds the middle of a trunk, the trunk feeds the middle of each
# pair's bus, and each bus feeds its two gates, so that every sample gate sees
# the same path from the pin. The clock buffer takes its input at the pin.
foreach pair {{0 1} {3 2}} {
    set xs [lmap bin $pair {drop $inst(Xphb$bin) clk land [dict get $bus pair]}]
    hwire metal3 [expr {[lindex $xs 0] - 0.15}] [expr {[lindex $xs 1] + 0.15}] [dict get $bus pair] 0.3
    set middle [expr {([lindex $xs 0] + [lindex $xs 1]) / 2.0}]
    lappend pair_x $middle
    cut via3 $middle [dict get $bus pair]
    vwire metal4 $middle [dict get $bus pair] [dict get $bus trunk] 0.3
    cut via3 $middle [dict get $bus trunk]
}
hwire metal3 [expr {[lindex $pair_x 0] - 0.15}] [expr {[lindex $pair_x 1] + 0.15}] [dict get $bus trunk] 0.3
set root_x [expr {([lindex $pair_x 0] + [lindex $pair_x 1]) / 2.0}]
cut via3 $root_x [dict get $bus trunk]
vwire metal4 $root_x [dict get $bus trunk] $block_bottom 0.3
cut via3 $root_x [dict get $bus feed]
set feed_x [drop $inst(Xbuf) clk land [dict get $bus feed]]
hwire metal3 [expr {$feed_x - 0.15}] [expr {$root_x + 0.15}] [dict get $bus feed] 0.3

# rails at the sides, vss left and vdd right
vwire metal4 $vss_x $block_bottom $block_top 0.6
vwire metal4 $vdd_x $block_bottom $block_top 0.6

# PORTS
# enables straight down to the bottom edge, lines straight up to the top
top_port vdd_d metal4 $vdd_x [expr {$block_top - 1.0}]
top_port vss metal4 $vss_x [expr {$block_top - 1.0}]
top_port clk metal4 $root_x [expr {$block_bottom + 0.3}]
foreach name $gates {
    set line [string range $name 1 end]
    regexp {^([a-z]+)(\d*)$} $line -> kind bin
    foreach end {lo hi} {
        set xe [rise $inst($name) $end land $block_bottom]
        top_port ${kind}_$end$bin metal4 $xe [expr {$block_bottom + 0.3}]
    }
    set xo [rise $inst($name) line end_of $block_top]
    top_port $line metal4 $xo [expr {$block_top - 0.3}]
}
set xo [rise $inst(Xbuf) clk_buf end_of $block_top]
top_port clk_buf metal4 $xo [expr {$block_top - 0.3}]

cellname filepath phase_gen $out
writeall force phase_gen
select top cell
puts "phase_gen: [box values]"
foreach bin {0 1 2 3} {
    puts "phb$bin pin at x [format %.3f [lindex [end_of $inst(Xphb$bin) line] 0]]"
}
gds write $out/phase_gen.gds
quit -noprompt
