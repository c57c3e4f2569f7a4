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
C {ipin.sym} -700 -520 0 0 {name=p3 lab=iref}
N -700 -520 -660 -520 {lab=iref}
C {opin.sym} -700 -480 0 0 {name=p4 lab=nbias}
N -700 -480 -660 -480 {lab=nbias}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M0
l=4u
w=8u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 20 -30 20 -60 {lab=iref}
C {lab_pin.sym} 20 -60 0 1 {name=lM0d sig_type=std_logic lab=iref}
N -20 0 -60 0 {lab=iref}
C {lab_pin.sym} -60 0 0 0 {name=lM0g sig_type=std_logic lab=iref}
N 20 30 20 60 {lab=vss}
C {lab_pin.sym} 20 60 0 1 {name=lM0s sig_type=std_logic lab=vss}
N 20 0 60 0 {lab=vss}
C {lab_pin.sym} 60 0 0 1 {name=lM0b sig_type=std_logic lab=vss}
T {mirror unit, 10 uA at Vgs 0.31 to 0.41 V} 70 45 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/rppd.sym} 300 -100 0 0 {name=R0
w=0.5e-6
l=7.6e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
N 300 -130 300 -160 {lab=iref}
C {lab_pin.sym} 300 -160 0 1 {name=lR0p sig_type=std_logic lab=iref}
N 300 -70 300 -40 {lab=nbias}
C {lab_pin.sym} 300 -40 0 1 {name=lR0m sig_type=std_logic lab=nbias}
T {4 kohm, 22 ns with C0 and the mirror gates, so the bias is up within 150 ns} 370 -55 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/cap_cmim.sym} 300 200 0 0 {name=C0
model=cap_cmim
w=26e-6
l=26e-6
m=1
spiceprefix=X
}
N 300 170 300 140 {lab=nbias}
C {lab_pin.sym} 300 140 0 1 {name=lC0top sig_type=std_logic lab=nbias}
N 300 230 300 260 {lab=vss}
C {lab_pin.sym} 300 260 0 1 {name=lC0bot sig_type=std_logic lab=vss}
T {1 pF holds nbias against output kicks} 370 245 0 0 0.2 0.2 {layer=8}
