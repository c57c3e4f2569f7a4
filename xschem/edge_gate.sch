v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -600 -360 0 0 {name=p2 lab=vss}
C {ipin.sym} -600 -320 0 0 {name=p3 lab=lo}
C {ipin.sym} -600 -280 0 0 {name=p4 lab=hi}
C {ipin.sym} -600 -240 0 0 {name=p5 lab=clk}
C {ipin.sym} -600 -200 0 0 {name=p6 lab=clkb}
C {opin.sym} -600 -160 0 0 {name=p7 lab=line}
T {AOI222 PULL-UP} 0 -480 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -400 0 0 {name=M1
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 -370 0 1 {name=l8 sig_type=std_logic lab=a1}
C {lab_pin.sym} -20 -400 0 0 {name=l9 sig_type=std_logic lab=lo}
C {lab_pin.sym} 20 -430 0 1 {name=l10 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 -400 0 1 {name=l11 sig_type=std_logic lab=vdd}
T {hold term lo.hi, minimum size} 90 -410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -300 0 0 {name=M2
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 -270 0 1 {name=l12 sig_type=std_logic lab=y}
C {lab_pin.sym} -20 -300 0 0 {name=l13 sig_type=std_logic lab=hi}
C {lab_pin.sym} 20 -330 0 1 {name=l14 sig_type=std_logic lab=a1}
C {lab_pin.sym} 20 -300 0 1 {name=l15 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -150 0 0 {name=M3
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 -120 0 1 {name=l16 sig_type=std_logic lab=a2}
C {lab_pin.sym} -20 -150 0 0 {name=l17 sig_type=std_logic lab=lo}
C {lab_pin.sym} 20 -180 0 1 {name=l18 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 -150 0 1 {name=l19 sig_type=std_logic lab=vdd}
T {line falls on clk falling} 90 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -50 0 0 {name=M4
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 -20 0 1 {name=l20 sig_type=std_logic lab=y}
C {lab_pin.sym} -20 -50 0 0 {name=l21 sig_type=std_logic lab=clk}
C {lab_pin.sym} 20 -80 0 1 {name=l22 sig_type=std_logic lab=a2}
C {lab_pin.sym} 20 -50 0 1 {name=l23 sig_type=std_logic lab=vdd}
T {lines settle within 1.2 ns at ss with the drawn wire} 90 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 100 0 0 {name=M5
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 130 0 1 {name=l24 sig_type=std_logic lab=a3}
C {lab_pin.sym} -20 100 0 0 {name=l25 sig_type=std_logic lab=hi}
C {lab_pin.sym} 20 70 0 1 {name=l26 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 100 0 1 {name=l27 sig_type=std_logic lab=vdd}
T {line falls on clk rising} 90 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 200 0 0 {name=M6
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 230 0 1 {name=l28 sig_type=std_logic lab=y}
C {lab_pin.sym} -20 200 0 0 {name=l29 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 20 170 0 1 {name=l30 sig_type=std_logic lab=a3}
C {lab_pin.sym} 20 200 0 1 {name=l31 sig_type=std_logic lab=vdd}
T {AOI222 PULL-DOWN} 500 -480 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -400 0 0 {name=M7
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 520 -430 0 1 {name=l32 sig_type=std_logic lab=y}
C {lab_pin.sym} 480 -400 0 0 {name=l33 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 520 -370 0 1 {name=l34 sig_type=std_logic lab=b1}
C {lab_pin.sym} 520 -400 0 1 {name=l35 sig_type=std_logic lab=vss}
T {line rises on clk falling} 590 -410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -300 0 0 {name=M8
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 520 -330 0 1 {name=l36 sig_type=std_logic lab=b1}
C {lab_pin.sym} 480 -300 0 0 {name=l37 sig_type=std_logic lab=lo}
C {lab_pin.sym} 520 -270 0 1 {name=l38 sig_type=std_logic lab=vss}
C {lab_pin.sym} 520 -300 0 1 {name=l39 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -150 0 0 {name=M9
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 520 -180 0 1 {name=l40 sig_type=std_logic lab=y}
C {lab_pin.sym} 480 -150 0 0 {name=l41 sig_type=std_logic lab=clk}
C {lab_pin.sym} 520 -120 0 1 {name=l42 sig_type=std_logic lab=b2}
C {lab_pin.sym} 520 -150 0 1 {name=l43 sig_type=std_logic lab=vss}
T {line rises on clk rising} 590 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -50 0 0 {name=M10
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 520 -80 0 1 {name=l44 sig_type=std_logic lab=b2}
C {lab_pin.sym} 480 -50 0 0 {name=l45 sig_type=std_logic lab=hi}
C {lab_pin.sym} 520 -20 0 1 {name=l46 sig_type=std_logic lab=vss}
C {lab_pin.sym} 520 -50 0 1 {name=l47 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 100 0 0 {name=M11
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 520 70 0 1 {name=l48 sig_type=std_logic lab=y}
C {lab_pin.sym} 480 100 0 0 {name=l49 sig_type=std_logic lab=lo}
C {lab_pin.sym} 520 130 0 1 {name=l50 sig_type=std_logic lab=b3}
C {lab_pin.sym} 520 100 0 1 {name=l51 sig_type=std_logic lab=vss}
T {consensus term lo.hi, minimum size} 590 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 200 0 0 {name=M12
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 520 170 0 1 {name=l52 sig_type=std_logic lab=b3}
C {lab_pin.sym} 480 200 0 0 {name=l53 sig_type=std_logic lab=hi}
C {lab_pin.sym} 520 230 0 1 {name=l54 sig_type=std_logic lab=vss}
C {lab_pin.sym} 520 200 0 1 {name=l55 sig_type=std_logic lab=vss}
T {DRIVER} 1000 -480 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -300 0 0 {name=M13
l=0.13u
w=6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1020 -270 0 1 {name=l56 sig_type=std_logic lab=line}
C {lab_pin.sym} 980 -300 0 0 {name=l57 sig_type=std_logic lab=y}
C {lab_pin.sym} 1020 -330 0 1 {name=l58 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1020 -300 0 1 {name=l59 sig_type=std_logic lab=vdd}
T {rd line with two switch inputs, 220 fF} 1090 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -200 0 0 {name=M14
l=0.13u
w=3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1020 -230 0 1 {name=l60 sig_type=std_logic lab=line}
C {lab_pin.sym} 980 -200 0 0 {name=l61 sig_type=std_logic lab=y}
C {lab_pin.sym} 1020 -170 0 1 {name=l62 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1020 -200 0 1 {name=l63 sig_type=std_logic lab=vss}
