set top ota
source layout/draw.tcl

# SIZES
# As in the schematic, widths in total over the fingers of one device.
set size [dict create \
    pair_w 40 pair_l 0.25 pair_fingers 8 \
    mirror_w 12 mirror_l 1 mirror_fingers 2 \
    unit_w 8 unit_l 4 tail_units 8 sink_units 17 \
    m6_w 50 m6_l 0.5 m6_fingers 5 \
    rz_w 0.5 rz_l 90 \
    cc_side 26.9 cc_units 2]
dict with size {}

# gate tracks of a row, the bulk's outermost
proc lower_tracks {gates bulk} {
    set nets [lsearch -all -inline -not -exact [lsort -unique $gates] $bulk]
    return [concat $nets $bulk]
}

# INPUT PAIR
# Common centroid, M1 as A and M2 as B. With a multiple of four fingers each
# the units are finger pairs (AABB BBAA ...), which puts the tail at both
# ends and lets the dummies sit on it. Otherwise single fingers alternate
# ABBA and the dummies sit on M1's drain.
set sequence {}
if {$pair_fingers % 4 == 0} {
    for {set i 0} {$i < $pair_fingers / 2} {incr i} {
        lappend sequence {*}[lindex {{A A B B} {B B A A}} [expr {$i % 2}]]
    }
} else {
    for {set i 0} {$i < 2 * $pair_fingers} {incr i} {
        lappend sequence [lindex {A B B A} [expr {$i % 4}]]
    }
}
lassign [finger_nets [list dummy {*}$sequence dummy] {A {first inp tail} B {mirror inn tail}}] \
    stripes gates
set pair [draw_row ota_pair [list Mpair sg13_lv_nmos [expr {double($pair_w) / $pair_fingers}] \
    $pair_l [expr {2 * $pair_fingers + 2}] $stripes $gates - vss] \
    {tail first mirror} [lower_tracks $gates vss] {tail first mirror inp inn vss} {}]

# MIRROR AND SECOND STAGE
# The mirror's fingers alternate ABBA, M3 as A, with no dummies, whose gates
# would load the mirror pole.
set sequence {}
for {set i 0} {$i < 2 * $mirror_fingers} {incr i} {
    lappend sequence [lindex {A B B A} [expr {$i % 4}]]
}
lassign [finger_nets $sequence {A {mirror mirror vdd} B {first mirror vdd}}] stripes gates
set upper [draw_row ota_upper [list \
    Mmirror sg13_lv_pmos [expr {double($mirror_w) / $mirror_fingers}] $mirror_l \
        [expr {2 * $mirror_fingers}] $stripes $gates - vdd \
    M6 sg13_lv_pmos [expr {double($m6_w) / $m6_fingers}] $m6_l $m6_fingers vdd first out vdd] \
    {vdd mirror first out} {mirror first vdd} {vdd mirror first out} {first}]

# TAIL AND SINK
# Units of the bias's reference device, the tail's in the middle. Sink runs
# of an even length put vss at both ends for the dummies.
set left [expr {$sink_units / 2}]
if {$left % 2} {incr left -1}
set sequence [concat dummy [lrepeat $left M7] [lrepeat $tail_units M5] \
    [lrepeat [expr {$sink_units - $left}] M7] dummy]
lassign [finger_nets $sequence {M5 {tail nbias vss} M7 {out nbias vss}}] stripes gates
set units [draw_row ota_units [list Munits sg13_lv_nmos $unit_w $unit_l [llength $sequence] \
    $stripes $gates - vss] {tail out vss} [lower_tracks $gates vss] {tail out vss nbias} {}]

# OTA
load ota
box values 0 0 0 0

# rows from the bottom, left ends aligned
set gap 2.0
set y 0.0
foreach row {units pair upper} {
    set info [set $row]
    lassign [dict get $info bbox] xl yl xh yh
    set inst($row) [place ota_$row $info X$row 0 0.0 $y]
    set y [expr {$y + $yh - $yl + $gap}]
    set top_of($row) [expr {$y - $gap}]
}
set rows_top $top_of(upper)

# BUS
# A Metal4 column per net left of the rows, each row's track joined to it on Metal3
set landed [dict create units {tail out vss nbias} pair {tail first mirror inp inn vss} \
    upper {vdd mirror first out}]
set bus_nets {first mirror tail out inp inn vdd nbias vss}
set land_x [lindex [land $inst(units) vss] 0]
set x [expr {$land_x - 0.4}]
foreach net $bus_nets {
    set x [expr {$x - ($net in {vdd vss} ? 1.0 : 0.8)}]
    set column($net) $x
    set ys($net) {}
}
set block_bottom -3.0
dict for {row nets} $landed {
    foreach net $nets {
        lassign [land $inst($row) $net] x y
        hwire metal3 $column($net) $x $y 0.3
        cut via3 $column($net) $y
        lappend ys($net) $y
    }
}
foreach net {out nbias inp inn vdd vss} {
    lappend ys($net) [expr {$block_bottom + 0.5}]
}
foreach net $bus_nets {
    set width [expr {$net in {vdd vss} ? 0.6 : 0.3}]
    vwire metal4 $column($net) [tcl::mathfunc::min {*}$ys($net)] [tcl::mathfunc::max {*}$ys($net)] $width
}

# NULLING RESISTOR AND MILLER CAPACITOR
# Beside the second stage, right of the pair and M6, both standing on the
# sink's row: Rz in straight rsil segments in series, then Cc. Magic extracts
# no bent rsil. Each joint adds two end resistances of the kit's model
# (18 ohm at w 0.5), which cannot be taken off the length, because LVS holds
# the segments' total to the schematic's within 1 %.
set rows_right 0.0
foreach row {pair upper} {
    lassign [dict get $inst($row) bbox] xl yl xh yh
    set rows_right [expr {max($rows_right, $xh - $xl)}]
}
set stack_y [expr {$top_of(units) + 2.5}]
set cc_y [expr {$top_of(units) + 2.0}]
set high_y [expr {max($rows_top, $cc_y + $cc_side + 1.2)}]
set room [expr {$high_y - $stack_y - 3.5}]
set segments [expr {int(ceil(double($rz_l) / $room))}]
set segment_l [snap [expr {double($rz_l) / $segments}]]
puts "ota: Rz in $segments segments of $segment_l um"
set rz_x [expr {$rows_right + 2.0}]
set rz [device rsil Rz $rz_x [expr {$stack_y + 2.0}] [list w $rz_w l $segment_l nx $segments bar 0 guard 0]]
lassign [dict get $rz box] rz_x1 rz_y1 rz_x2 rz_y2
set ends [lsort -real -index 0 [dict get $rz gates]]
for {set k 0} {$k < $segments} {incr k} {
    lassign [lsort -real -index 1 [lrange $ends [expr {2 * $k}] [expr {2 * $k + 1}]]] low($k) high($k)
    extblock [lindex $low($k) 0] [expr {([lindex $low($k) 1] + [lindex $high($k) 1]) / 2.0}] \
        $rz_w $segment_l
}

# joints on Metal2, alternately at the bottom and the top
for {set k 0} {$k < $segments - 1} {incr k} {
    set end [expr {$k % 2 ? "high" : "low"}]
    lassign [set ${end}($k)] x1 y1
    lassign [set ${end}([expr {$k + 1}])] x2
    hwire metal2 $x1 $x2 $y1 0.3
}

# first enters at the top of the first segment
lassign [end_of $inst(upper) first] first_x first_y
lassign $high(0) x y
hwire metal3 $first_x $x $first_y 0.3
vwire metal2 $x $y $first_y 0.2
cut metal2 $x $first_y 0.5
cut via2 $x $first_y

# Cc in units side by side (the kit's MIM is at most 30 um square), bottom
# plates joined on Metal5 along their lower rims
set cc_x [expr {$rz_x2 + 4.0}]
for {set k 0} {$k < $cc_units} {incr k} {
    set cc [device cap_cmim Cc$k $cc_x $cc_y [list w $cc_side l $cc_side]]
    lassign [dict get $cc box] cc_x1 cc_y1 cc_x2 cc_y2
    lappend plates [list [expr {$cc_x1 + 4.0}] [expr {$cc_y1 + 4.0}]]
    set cc_x [expr {$cc_x2 + 2.0}]
}
lassign [lindex $plates 0] first_plate_x
rect metal5 [expr {$first_plate_x - 4.0}] $cc_y1 $cc_x2 [expr {$cc_y1 + 0.6}]

# zero: the far end of Rz down beside the resistor, up to TopMetal2 and onto the plate
set last [expr {$segments - 1}]
lassign [set [expr {$last % 2 ? "high" : "low"}]($last)] x y
set zero_x [expr {$x + 0.9}]
hwire metal2 $x $zero_x $y 0.3
vwire metal2 $zero_x $y $stack_y 0.3
cut via2 $zero_x $stack_y
cut metal3 $zero_x $stack_y 0.5
stack $zero_x $stack_y metal6
cut via6 $zero_x $stack_y 2.0
lassign [lindex $plates end] plate_x
hwire metal7 [expr {$zero_x - 1.0}] $plate_x $stack_y 2.0
foreach plate $plates {
    lassign $plate plate_x plate_y
    vwire metal7 $plate_x [expr {$stack_y - 1.0}] $plate_y 2.0
    cut via6 $plate_x $plate_y 2.0
}

# out: from the sink's track up to the bottom plate's lower rim
set units_out [at $inst(units) 0 [dict get $inst(units) tracks out]]
set rim_x [expr {$first_plate_x + 6.0}]
set rim_y [expr {$cc_y1 + 0.3}]
cut via3 $rim_x [lindex $units_out 1]
vwire metal4 $rim_x [lindex $units_out 1] $rim_y 0.5
cut via4 $rim_x $rim_y

# PORTS
foreach net {out nbias inp inn vdd vss} {
    top_port $net metal4 $column($net) [expr {$block_bottom + 0.5}]
}

cellname filepath ota $out
writeall force ota
select top cell
puts "ota: [box values]"
gds write $out/ota.gds
quit -noprompt
