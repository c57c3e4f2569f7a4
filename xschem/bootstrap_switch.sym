v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -60 60 -60 {}
L 4 60 -60 60 60 {}
L 4 60 60 -60 60 {}
L 4 -60 60 -60 -60 {}
B 5 -2.5 -82.5 2.5 -77.5 {name=vdd dir=inout}
L 4 0 -80 0 -60 {}
T {vdd} 4 -66 0 0 0.2 0.2 {}
B 5 -2.5 77.5 2.5 82.5 {name=vss dir=inout}
L 4 0 80 0 60 {}
T {vss} 4 54 0 0 0.2 0.2 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=in dir=inout}
L 4 -80 -20 -60 -20 {}
T {in} -56 -26 0 0 0.2 0.2 {}
B 5 77.5 -22.5 82.5 -17.5 {name=out dir=inout}
L 4 80 -20 60 -20 {}
T {out} 56 -26 0 1 0.2 0.2 {}
B 5 -82.5 17.5 -77.5 22.5 {name=on dir=in}
L 4 -80 20 -60 20 {}
T {on} -56 14 0 0 0.2 0.2 {}
T {@symname} 0 -5 0 0 0.25 0.25 {hcenter=true}
T {@name} 0 -85 0 0 0.2 0.2 {}
