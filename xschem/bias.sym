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
B 5 -82.5 -2.5 -77.5 2.5 {name=iref dir=in}
L 4 -80 0 -60 0 {}
T {iref} -56 -6 0 0 0.2 0.2 {}
B 5 77.5 -2.5 82.5 2.5 {name=nbias dir=out}
L 4 80 0 60 0 {}
T {nbias} 56 -6 0 1 0.2 0.2 {}
T {@symname} 0 -5 0 0 0.25 0.25 {hcenter=true}
T {@name} 0 -85 0 0 0.2 0.2 {}
