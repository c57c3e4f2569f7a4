set top bias
source layout/draw.tcl

# The reference is one unit of the amplifier's tail and sink (w 8 l 4), drawn
# as they are, gates vertical and between dummies, so that the cell is placed
# in the same orientation as the amplifier.
lassign [finger_nets {dummy M0 dummy} {M0 {iref iref vss}}] stripes gates
set reference [draw_row bias_ref [list M0 sg13_lv_nmos 8 4 3 $stripes $gates - vss] \
    {vss iref} {iref vss} {vss iref} {iref}]

# BIAS
load bias
box values 0 0 0 0
set row [place bias_ref $reference Xref 0 0.0 0.0]
lassign [dict get $reference bbox] row_x1 row_y1 row_x2 row_y2

# R0 stands beside the row, iref at its upper end
set r0_x [expr {$row_x2 + 2.0}]
set r0 [device rppd R0 $r0_x 0.0 {w 0.5 l 7.6 bar 0 guard 1}]
lassign [lsort -real -index 1 [dict get $r0 gates]] r0_low r0_high
lassign [dict get $r0 box] r0_x1 r0_y1 r0_x2 r0_y2
extblock [expr {($r0_x1 + $r0_x2) / 2.0}] [expr {($r0_y1 + $r0_y2) / 2.0}] 0.5 7.6

# iref from the row's right end to the resistor
lassign [end_of $row iref] x y
lassign $r0_high rx ry
hwire metal3 $x $rx $y 0.3
vwire metal2 $rx $ry $y 0.2
cut via2 $rx $y

# NBIAS
# One Metal3 line between vss lines from the resistor to the right edge.
# C0 sits above it, bottom plate on the upper vss line.
set line_y [expr {$row_y1 - 1.6}]
set x_min [expr {[dict get $reference land] - 1.5}]
lassign $r0_low rx ry
vwire metal2 $rx $ry $line_y 0.2
cut via2 $rx $line_y

set c0_side 26.0
set c0_x [expr {$r0_x2 + 3.0}]
set c0_y [expr {$line_y + 0.7 + 0.3}]
set c0 [device cap_cmim C0 $c0_x $c0_y [list w $c0_side l $c0_side]]
lassign [dict get $c0 box] c0_x1 c0_y1 c0_x2 c0_y2
set x_max [expr {$c0_x2 + 1.5}]

hwire metal3 $rx $x_max $line_y 0.3
foreach dy {-0.7 0.7} {
    hwire metal3 $x_min [expr {$x_max - 0.6}] [expr {$line_y + $dy}] 0.3
}

# resistor's guard ring to the lower vss line
cut via1 $r0_x1 $r0_y1 0.3
vwire metal2 $r0_x1 $r0_y1 [expr {$line_y - 0.7}] 0.3
cut via2 $r0_x1 [expr {$line_y - 0.7}]

# top plate from the line up to TopMetal2 left of the capacitor, clear of the MIM
set stack_x [expr {$c0_x1 - 2.6}]
set plate_x [expr {$c0_x1 + 4.0}]
set plate_y [expr {$c0_y1 + 4.0}]
stack $stack_x $line_y metal6
cut via6 $stack_x $line_y 2.0
hwire metal7 [expr {$stack_x - 1.0}] $plate_x $line_y 2.0
vwire metal7 $plate_x [expr {$line_y - 1.0}] [expr {$plate_y + 1.0}] 2.0
cut via6 $plate_x $plate_y 2.0

# bottom plate down to the upper vss line in its rim
foreach x [list [expr {$c0_x1 + 8.0}] [expr {$c0_x2 - 2.0}]] {
    cut via3 $x [expr {$line_y + 0.7}]
    cut metal4 $x [expr {$line_y + 0.7}] 0.5
    vwire metal4 $x [expr {$line_y + 0.7}] [expr {$c0_y1 + 0.3}] 0.5
    cut via4 $x [expr {$c0_y1 + 0.3}]
}

# SUPPLIES
set block_bottom [expr {$line_y - 2.0}]
set block_top [expr {max($c0_y2, $row_y2) + 1.0}]
set vss_x [expr {$x_min + 0.3}]
vwire metal4 $vss_x $block_bottom $block_top 0.6
foreach dy {-0.7 0.7} {
    cut via3 $vss_x [expr {$line_y + $dy}]
}
lassign [land $row vss] x y
hwire metal3 $vss_x $x $y 0.3
cut via3 $vss_x $y
set vdd_x [expr {$x_max - 0.3}]
vwire metal4 $vdd_x [expr {$line_y + 1.5}] $block_top 0.6

# PORTS
lassign [land $row iref] x y
hwire metal3 $x_min $x $y 0.3
top_port iref metal3 [expr {$x_min + 0.3}] $y
top_port nbias metal3 [expr {$x_max - 0.3}] $line_y
top_port vss metal4 $vss_x [expr {$block_top - 1.0}]
top_port vdd metal4 $vdd_x [expr {$block_top - 1.0}]

cellname filepath bias $out
writeall force bias
select top cell
puts "bias: [box values]"
gds write $out/bias.gds
quit -noprompt
