v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -700 -600 0 0 {name=p1 lab=vdd}
N -700 -600 -660 -600 {lab=vdd}
C {iopin.sym} -700 -560 0 0 {name=p2 lab=vss}
N -700 -560 -660 -560 {lab=vss}
C {ipin.sym} -700 -520 0 0 {name=p3 lab=inp}
N -700 -520 -660 -520 {lab=inp}
C {ipin.sym} -700 -480 0 0 {name=p4 lab=inn}
N -700 -480 -660 -480 {lab=inn}
C {opin.sym} -700 -440 0 0 {name=p5 lab=out}
N -700 -440 -660 -440 {lab=out}
C {ipin.sym} -700 -400 0 0 {name=p6 lab=nbias}
N -700 -400 -660 -400 {lab=nbias}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=M1
l=0.25u
w=40u
ng=8
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 20 270 20 240 {lab=first}
C {lab_pin.sym} 20 240 0 1 {name=lM1d sig_type=std_logic lab=first}
N -20 300 -60 300 {lab=inp}
C {lab_pin.sym} -60 300 0 0 {name=lM1g sig_type=std_logic lab=inp}
N 20 330 20 360 {lab=tail}
C {lab_pin.sym} 20 360 0 1 {name=lM1s sig_type=std_logic lab=tail}
N 20 300 60 300 {lab=vss}
C {lab_pin.sym} 60 300 0 1 {name=lM1b sig_type=std_logic lab=vss}
T {short and narrow, so that sum carries about 90 fF instead of 215 fF; gds barely grows as L shrinks on this kit} 70 345 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 300 0 0 {name=M2
l=0.25u
w=40u
ng=8
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 420 270 420 240 {lab=mirror}
C {lab_pin.sym} 420 240 0 1 {name=lM2d sig_type=std_logic lab=mirror}
N 380 300 340 300 {lab=inn}
C {lab_pin.sym} 340 300 0 0 {name=lM2g sig_type=std_logic lab=inn}
N 420 330 420 360 {lab=tail}
C {lab_pin.sym} 420 360 0 1 {name=lM2s sig_type=std_logic lab=tail}
N 420 300 460 300 {lab=vss}
C {lab_pin.sym} 460 300 0 1 {name=lM2b sig_type=std_logic lab=vss}
T {matches M1} 470 345 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=M3
l=1u
w=12u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 420 30 420 60 {lab=mirror}
C {lab_pin.sym} 420 60 0 1 {name=lM3d sig_type=std_logic lab=mirror}
N 380 0 340 0 {lab=mirror}
C {lab_pin.sym} 340 0 0 0 {name=lM3g sig_type=std_logic lab=mirror}
N 420 -30 420 -60 {lab=vdd}
C {lab_pin.sym} 420 -60 0 1 {name=lM3s sig_type=std_logic lab=vdd}
N 420 0 460 0 {lab=vdd}
C {lab_pin.sym} 460 0 0 1 {name=lM3b sig_type=std_logic lab=vdd}
T {diode side of the load, long so that its gm and noise stay well below the pair's} 470 45 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M4
l=1u
w=12u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 20 30 20 60 {lab=first}
C {lab_pin.sym} 20 60 0 1 {name=lM4d sig_type=std_logic lab=first}
N -20 0 -60 0 {lab=mirror}
C {lab_pin.sym} -60 0 0 0 {name=lM4g sig_type=std_logic lab=mirror}
N 20 -30 20 -60 {lab=vdd}
C {lab_pin.sym} 20 -60 0 1 {name=lM4s sig_type=std_logic lab=vdd}
N 20 0 60 0 {lab=vdd}
C {lab_pin.sym} 60 0 0 1 {name=lM4b sig_type=std_logic lab=vdd}
T {matches M3} 70 45 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 600 0 0 {name=M5
l=4u
w=8u
ng=1
m=8
model=sg13_lv_nmos
spiceprefix=X
}
N 220 570 220 540 {lab=tail}
C {lab_pin.sym} 220 540 0 1 {name=lM5d sig_type=std_logic lab=tail}
N 180 600 140 600 {lab=nbias}
C {lab_pin.sym} 140 600 0 0 {name=lM5g sig_type=std_logic lab=nbias}
N 220 630 220 660 {lab=vss}
C {lab_pin.sym} 220 660 0 1 {name=lM5s sig_type=std_logic lab=vss}
N 220 600 260 600 {lab=vss}
C {lab_pin.sym} 260 600 0 1 {name=lM5b sig_type=std_logic lab=vss}
T {8 units, 80 uA tail, slews Cc at about 37 mV/ns} 270 645 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 0 0 0 {name=M6
l=0.5u
w=50u
ng=5
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 920 30 920 60 {lab=out}
C {lab_pin.sym} 920 60 0 1 {name=lM6d sig_type=std_logic lab=out}
N 880 0 840 0 {lab=first}
C {lab_pin.sym} 840 0 0 0 {name=lM6g sig_type=std_logic lab=first}
N 920 -30 920 -60 {lab=vdd}
C {lab_pin.sym} 920 -60 0 1 {name=lM6s sig_type=std_logic lab=vdd}
N 920 0 960 0 {lab=vdd}
C {lab_pin.sym} 960 0 0 1 {name=lM6b sig_type=std_logic lab=vdd}
T {a light gate keeps p2 high against the larger Cc} 970 45 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 600 0 0 {name=M7
l=4u
w=8u
ng=1
m=17
model=sg13_lv_nmos
spiceprefix=X
}
N 920 570 920 540 {lab=out}
C {lab_pin.sym} 920 540 0 1 {name=lM7d sig_type=std_logic lab=out}
N 880 600 840 600 {lab=nbias}
C {lab_pin.sym} 840 600 0 0 {name=lM7g sig_type=std_logic lab=nbias}
N 920 630 920 660 {lab=vss}
C {lab_pin.sym} 920 660 0 1 {name=lM7s sig_type=std_logic lab=vss}
N 920 600 960 600 {lab=vss}
C {lab_pin.sym} 960 600 0 1 {name=lM7b sig_type=std_logic lab=vss}
T {17 units, 170 uA sink, at least (1 + 2 pF/Cc) times the tail so that the output keeps up with the first stage's slew} 970 645 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/rsil.sym} 600 -150 0 0 {name=Rz
w=0.5e-6
l=90e-6
model=rsil
body=vss
spiceprefix=X
b=0
m=1
}
N 600 -180 600 -210 {lab=first}
C {lab_pin.sym} 600 -210 0 1 {name=lRzp sig_type=std_logic lab=first}
N 600 -120 600 -90 {lab=zero}
C {lab_pin.sym} 600 -90 0 1 {name=lRzm sig_type=std_logic lab=zero}
T {about 1.2 kohm of rsil, which rises with temperature as 1/gm of M6 does, so the zero tracks p2; tuned for the reset residual at fast} 670 -105 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/cap_cmim.sym} 600 150 0 0 {name=Cc
model=cap_cmim
w=26.9e-6
l=26.9e-6
m=2
spiceprefix=X
}
N 600 120 600 90 {lab=zero}
C {lab_pin.sym} 600 90 0 1 {name=lCctop sig_type=std_logic lab=zero}
N 600 180 600 210 {lab=out}
C {lab_pin.sym} 600 210 0 1 {name=lCcbot sig_type=std_logic lab=out}
T {two units, about 2.2 pF: the readout's noise goes as kT/(beta Cc); bottom plate on out} 670 195 0 0 0.2 0.2 {layer=8}
