v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -600 0 0 {name=p1 lab=vdd}
N -400 -600 -360 -600 {lab=vdd}
C {iopin.sym} -400 -560 0 0 {name=p2 lab=vss}
N -400 -560 -360 -560 {lab=vss}
C {iopin.sym} -400 -520 0 0 {name=p3 lab=in}
N -400 -520 -360 -520 {lab=in}
C {iopin.sym} -400 -480 0 0 {name=p4 lab=out}
N -400 -480 -360 -480 {lab=out}
C {ipin.sym} -400 -440 0 0 {name=p5 lab=on}
N -400 -440 -360 -440 {lab=on}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1
l=0.13u
w=12u
ng=6
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 20 -30 20 -60 {lab=in}
C {lab_pin.sym} 20 -60 0 1 {name=lM1d sig_type=std_logic lab=in}
N -20 0 -60 0 {lab=g}
C {lab_pin.sym} -60 0 0 0 {name=lM1g sig_type=std_logic lab=g}
N 20 30 20 60 {lab=out}
C {lab_pin.sym} 20 60 0 1 {name=lM1s sig_type=std_logic lab=out}
N 20 0 60 0 {lab=vss}
C {lab_pin.sym} 60 0 0 1 {name=lM1b sig_type=std_logic lab=vss}
T {main switch, Ron 126 ohm at ss, 1.08 V, -40 C, in 0.85 V} -60 75 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=M2
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 420 -30 420 -60 {lab=cb}
C {lab_pin.sym} 420 -60 0 1 {name=lM2d sig_type=std_logic lab=cb}
N 380 0 340 0 {lab=g}
C {lab_pin.sym} 340 0 0 0 {name=lM2g sig_type=std_logic lab=g}
N 420 30 420 60 {lab=in}
C {lab_pin.sym} 420 60 0 1 {name=lM2s sig_type=std_logic lab=in}
N 420 0 460 0 {lab=vss}
C {lab_pin.sym} 460 0 0 1 {name=lM2b sig_type=std_logic lab=vss}
T {Cb bottom follows in, small to keep the load on in low} 340 75 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=M3
l=0.13u
w=4u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 820 -30 820 -60 {lab=cb}
C {lab_pin.sym} 820 -60 0 1 {name=lM3d sig_type=std_logic lab=cb}
N 780 0 740 0 {lab=onb}
C {lab_pin.sym} 740 0 0 0 {name=lM3g sig_type=std_logic lab=onb}
N 820 30 820 60 {lab=vss}
C {lab_pin.sym} 820 60 0 1 {name=lM3s sig_type=std_logic lab=vss}
N 820 0 860 0 {lab=vss}
C {lab_pin.sym} 860 0 0 1 {name=lM3b sig_type=std_logic lab=vss}
T {drops Cb bottom at turn-off, which sets the sampling edge} 740 75 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=M4
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 1220 30 1220 60 {lab=ct}
C {lab_pin.sym} 1220 60 0 1 {name=lM4d sig_type=std_logic lab=ct}
N 1180 0 1140 0 {lab=g}
C {lab_pin.sym} 1140 0 0 0 {name=lM4g sig_type=std_logic lab=g}
N 1220 -30 1220 -60 {lab=vdd}
C {lab_pin.sym} 1220 -60 0 1 {name=lM4s sig_type=std_logic lab=vdd}
N 1220 0 1260 0 {lab=ct}
C {lab_pin.sym} 1260 0 0 1 {name=lM4b sig_type=std_logic lab=ct}
T {recharges Cb while open, well on ct because ct rises above vdd} 1140 75 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 300 0 0 {name=M5
l=0.13u
w=4u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 20 330 20 360 {lab=g}
C {lab_pin.sym} 20 360 0 1 {name=lM5d sig_type=std_logic lab=g}
N -20 300 -60 300 {lab=p}
C {lab_pin.sym} -60 300 0 0 {name=lM5g sig_type=std_logic lab=p}
N 20 270 20 240 {lab=ct}
C {lab_pin.sym} 20 240 0 1 {name=lM5s sig_type=std_logic lab=ct}
N 20 300 60 300 {lab=ct}
C {lab_pin.sym} 60 300 0 1 {name=lM5b sig_type=std_logic lab=ct}
T {Cb top to the gate, boost complete 0.2 ns after on at tt} -60 375 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 300 0 0 {name=M6
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 420 270 420 240 {lab=p}
C {lab_pin.sym} 420 240 0 1 {name=lM6d sig_type=std_logic lab=p}
N 380 300 340 300 {lab=on}
C {lab_pin.sym} 340 300 0 0 {name=lM6g sig_type=std_logic lab=on}
N 420 330 420 360 {lab=cb}
C {lab_pin.sym} 420 360 0 1 {name=lM6s sig_type=std_logic lab=cb}
N 420 300 460 300 {lab=vss}
C {lab_pin.sym} 460 300 0 1 {name=lM6b sig_type=std_logic lab=vss}
T {pulls p onto cb at turn-on} 340 375 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 300 0 0 {name=M7
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 820 270 820 240 {lab=p}
C {lab_pin.sym} 820 240 0 1 {name=lM7d sig_type=std_logic lab=p}
N 780 300 740 300 {lab=g}
C {lab_pin.sym} 740 300 0 0 {name=lM7g sig_type=std_logic lab=g}
N 820 330 820 360 {lab=cb}
C {lab_pin.sym} 820 360 0 1 {name=lM7s sig_type=std_logic lab=cb}
N 820 300 860 300 {lab=vss}
C {lab_pin.sym} 860 300 0 1 {name=lM7b sig_type=std_logic lab=vss}
T {keeps p on cb once g is up, so M5 sees vdd at most} 740 375 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 300 0 0 {name=M8
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 1220 330 1220 360 {lab=p}
C {lab_pin.sym} 1220 360 0 1 {name=lM8d sig_type=std_logic lab=p}
N 1180 300 1140 300 {lab=g}
C {lab_pin.sym} 1140 300 0 0 {name=lM8g sig_type=std_logic lab=g}
N 1220 270 1220 240 {lab=ct}
C {lab_pin.sym} 1220 240 0 1 {name=lM8s sig_type=std_logic lab=ct}
N 1220 300 1260 300 {lab=ct}
C {lab_pin.sym} 1260 300 0 1 {name=lM8b sig_type=std_logic lab=ct}
T {lifts p to ct to open M5, 1 um holds p against the kick from g} 1140 375 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=M9
l=0.13u
w=8u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 20 570 20 540 {lab=g}
C {lab_pin.sym} 20 540 0 1 {name=lM9d sig_type=std_logic lab=g}
N -20 600 -60 600 {lab=vdd}
C {lab_pin.sym} -60 600 0 0 {name=lM9g sig_type=std_logic lab=vdd}
N 20 630 20 660 {lab=on}
C {lab_pin.sym} 20 660 0 1 {name=lM9s sig_type=std_logic lab=on}
N 20 600 60 600 {lab=vss}
C {lab_pin.sym} 60 600 0 1 {name=lM9b sig_type=std_logic lab=vss}
T {empties g into the on driver, gate at vdd keeps Vgd below vdd} -60 675 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 600 0 0 {name=M10
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 420 570 420 540 {lab=onb}
C {lab_pin.sym} 420 540 0 1 {name=lM10d sig_type=std_logic lab=onb}
N 380 600 340 600 {lab=on}
C {lab_pin.sym} 340 600 0 0 {name=lM10g sig_type=std_logic lab=on}
N 420 630 420 660 {lab=vss}
C {lab_pin.sym} 420 660 0 1 {name=lM10s sig_type=std_logic lab=vss}
N 420 600 460 600 {lab=vss}
C {lab_pin.sym} 460 600 0 1 {name=lM10b sig_type=std_logic lab=vss}
T {skewed inverter, onb rises early} 340 675 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 600 0 0 {name=M11
l=0.13u
w=3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 820 630 820 660 {lab=onb}
C {lab_pin.sym} 820 660 0 1 {name=lM11d sig_type=std_logic lab=onb}
N 780 600 740 600 {lab=on}
C {lab_pin.sym} 740 600 0 0 {name=lM11g sig_type=std_logic lab=on}
N 820 570 820 540 {lab=vdd}
C {lab_pin.sym} 820 540 0 1 {name=lM11s sig_type=std_logic lab=vdd}
N 820 600 860 600 {lab=vdd}
C {lab_pin.sym} 860 600 0 1 {name=lM11b sig_type=std_logic lab=vdd}
T {skewed inverter, onb rises early} 740 675 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 600 0 0 {name=M12
l=2u
w=10u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1220 570 1220 540 {lab=cb}
C {lab_pin.sym} 1220 540 0 1 {name=lM12d sig_type=std_logic lab=cb}
N 1180 600 1140 600 {lab=ct}
C {lab_pin.sym} 1140 600 0 0 {name=lM12g sig_type=std_logic lab=ct}
N 1220 630 1220 660 {lab=cb}
C {lab_pin.sym} 1220 660 0 1 {name=lM12s sig_type=std_logic lab=cb}
N 1220 600 1260 600 {lab=vss}
C {lab_pin.sym} 1260 600 0 1 {name=lM12b sig_type=std_logic lab=vss}
T {Cb 243 fF as MOS cap, Vgs = vdd in both phases keeps it inverted} 1140 675 0 0 0.2 0.2 {}
