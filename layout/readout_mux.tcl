set top readout_mux
source layout/switch_cell.tcl

# The island switch's a (sum) leaves at the right end between vss shields,
# and its island b lands at the left end beside the quiet reference.
set readout [draw_row readout_switch $readout_devices \
    {vss vss:a a vss:a b ref cb - ct - p - g - onb on vdd} $switch_lower {vdd vss ref b on} {a}]

# The reset switch brings both of its ends to the right end, where vout and
# sum run, so that neither crosses the read lines at the landing end.
set reset [draw_row reset_switch $bootstrap_devices $switch_upper $switch_lower \
    {vdd vss on} {out in}]

# READOUT MUX
load readout_mux
box values 0 0 0 0

# one row, right ends up: output switches, reset, island switches
set row {}
foreach bin {0 1 2 3} {
    lappend row Xout$bin bootstrap_switch $bootstrap
}
lappend row Xrst reset_switch $reset
foreach bin {0 1 2 3} {
    lappend row Xisl$bin readout_switch $readout
}

# right ends on one line, so that vout and sum run straight above them
set gap 3.0
set row_top 0.0
set x 0.0
foreach {name cell info} $row {
    lassign [size_of $info] width height
    set inst($name) [place $cell $info $name 270 $x [expr {$row_top - $height}]]
    set x [expr {$x + $width + $gap}]
}
set row_right [expr {$x - $gap}]
set row_bottom [tcl::mathfunc::min {*}[lmap {name cell info} $row {dict get $inst($name) y0}]]

set x_min -3.0
set x_max [expr {$row_right + 3.0}]
set vss_x [expr {$x_min + 0.3}]
set vdd_x [expr {$x_max - 0.3}]

# VOUT AND SUM
# One Metal3 line, vout to the left of the reset switch and sum to its right,
# between vss lines and under a Metal5 vss plate.
set line_y [expr {$row_top + 2.1}]
set vout_x {}
set sum_x {}
foreach bin {0 1 2 3} {
    lappend vout_x [drop $inst(Xout$bin) out end_of $line_y]
    lappend sum_x [drop $inst(Xisl$bin) a end_of $line_y]
}
lappend vout_x [drop $inst(Xrst) in end_of $line_y]
lappend sum_x [drop $inst(Xrst) out end_of $line_y]
foreach xs [list $vout_x $sum_x] {
    hwire metal3 [expr {[tcl::mathfunc::min {*}$xs] - 0.15}] [expr {[tcl::mathfunc::max {*}$xs] + 0.15}] $line_y 0.3
}
foreach dy {-1.4 1.4} {
    hwire metal3 [expr {$vss_x - 0.3}] [expr {$vdd_x - 0.8}] [expr {$line_y + $dy}] 0.3
    cut via3 $vss_x [expr {$line_y + $dy}]
}
set block_top [expr {$line_y + 3.0}]
rect metal5 $x_min [expr {$row_top - 3.0}] $x_max $block_top
cut via4 $vss_x [expr {$line_y + 1.4}]

# SUPPLIES, REFERENCE AND READ LINES
set bus [dict create vcm [expr {$row_bottom - 1.5}] vdd [expr {$row_bottom - 2.3}] \
    vss [expr {$row_bottom - 3.1}]]
foreach bin {0 1 2 3} {
    dict set bus rd$bin [expr {$row_bottom - 4.3 - 0.8 * $bin}]
}
set block_bottom [expr {[dict get $bus rd3] - 2.0}]
foreach net {vdd vss} {
    hwire metal3 $x_min $x_max [dict get $bus $net] 0.3
}
cut via3 $vss_x [dict get $bus vss]
cut via3 $vdd_x [dict get $bus vdd]
foreach {name cell info} $row {
    drop $inst($name) vdd land [dict get $bus vdd]
    drop $inst($name) vss land [dict get $bus vss]
}
set vcm_x {}
set rd_x [dict create]
foreach bin {0 1 2 3} {
    lappend vcm_x [drop $inst(Xisl$bin) ref land [dict get $bus vcm]]
    foreach name [list Xout$bin Xisl$bin] {
        dict lappend rd_x $bin [drop $inst($name) on land [dict get $bus rd$bin]]
    }
}
set vcm_end [expr {[tcl::mathfunc::max {*}$vcm_x] + 1.0}]
hwire metal3 [expr {[tcl::mathfunc::min {*}$vcm_x] - 0.15}] $vcm_end [dict get $bus vcm] 0.3
foreach bin {0 1 2 3} {
    lassign [dict get $rd_x $bin] x1 x2
    hwire metal3 [expr {$x1 - 0.15}] [expr {$x2 + 0.15}] [dict get $bus rd$bin] 0.3
}
lassign [land $inst(Xrst) on] rst_x y
cut via3 $rst_x $y
vwire metal4 $rst_x $y $block_bottom 0.3

# rails at the sides, vss left and vdd right
vwire metal4 $vss_x $block_bottom $block_top 0.6
vwire metal4 $vdd_x $block_bottom $block_top 0.6

# top plates up to Metal5 and islands up to TopMetal2 where they land, so
# that neither crosses a read line
foreach bin {0 1 2 3} {
    set top_pad($bin) [land $inst(Xout$bin) in]
    stack {*}$top_pad($bin) metal5
    set island_pad($bin) [land $inst(Xisl$bin) b]
    stack {*}$island_pad($bin) metal6
    cut via6 {*}$island_pad($bin) 2.0
    cut metal7 {*}$island_pad($bin) 3.0
}

# PORTS
top_port vdd metal4 $vdd_x [expr {$block_top - 1.0}]
top_port vss metal4 $vss_x [expr {$block_top - 1.0}]
top_port vout metal3 [expr {[tcl::mathfunc::min {*}$vout_x] + 0.3}] $line_y
top_port sum metal3 [expr {[tcl::mathfunc::max {*}$sum_x] - 0.3}] $line_y
top_port vcm metal3 [expr {$vcm_end - 0.3}] [dict get $bus vcm]
foreach bin {0 1 2 3} {
    top_port top$bin metal5 {*}$top_pad($bin)
    top_port isl$bin metal7 {*}$island_pad($bin)
    top_port rd$bin metal3 [expr {[lindex [dict get $rd_x $bin] 0] - 0.1}] [dict get $bus rd$bin]
}
top_port rst metal4 $rst_x [expr {$block_bottom + 0.3}]

cellname filepath readout_mux $out
writeall force readout_mux
select top cell
puts "readout_mux: [box values]"
gds write $out/readout_mux.gds
quit -noprompt
