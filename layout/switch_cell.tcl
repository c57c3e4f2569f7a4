source layout/draw.tcl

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

# The readout switch is the same cell with a single 2 um finger between a and
# b, and a boost reference of its own.
set readout_devices {}
foreach {name type w l nf d g s b} $bootstrap_devices {
    switch $name {
        M1 {lassign {1 a b} nf d s}
        M2 {set s ref}
    }
    lappend readout_devices $name $type $w $l $nf $d $g $s $b
}

set switch_upper {vss vss:out out vss:out in cb - ct - p - g - onb on vdd}
set switch_lower {g - p onb on - ct vdd vss}
set bootstrap [draw_row bootstrap_switch $bootstrap_devices $switch_upper $switch_lower \
    {vdd vss in on} {out}]

