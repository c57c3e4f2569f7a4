v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -70 60 -70 {}
L 4 60 -70 60 70 {}
L 4 60 70 -60 70 {}
L 4 -60 70 -60 -70 {}
B 5 -82.5 -52.5 -77.5 -47.5 {name=vdd dir=inout}
L 4 -80 -50 -60 -50 {}
T {vdd} -56 -56 0 0 0.15 0.15 {}
B 5 -82.5 -32.5 -77.5 -27.5 {name=vss dir=inout}
L 4 -80 -30 -60 -30 {}
T {vss} -56 -36 0 0 0.15 0.15 {}
B 5 -82.5 -12.5 -77.5 -7.5 {name=lo dir=in}
L 4 -80 -10 -60 -10 {}
T {lo} -56 -16 0 0 0.15 0.15 {}
B 5 -82.5 7.5 -77.5 12.5 {name=hi dir=in}
L 4 -80 10 -60 10 {}
T {hi} -56 4 0 0 0.15 0.15 {}
B 5 -82.5 27.5 -77.5 32.5 {name=clk dir=in}
L 4 -80 30 -60 30 {}
T {clk} -56 24 0 0 0.15 0.15 {}
B 5 -82.5 47.5 -77.5 52.5 {name=clkb dir=in}
L 4 -80 50 -60 50 {}
T {clkb} -56 44 0 0 0.15 0.15 {}
B 5 77.5 -52.5 82.5 -47.5 {name=line dir=out}
L 4 60 -50 80 -50 {}
T {line} 56 -56 0 1 0.15 0.15 {}
T {@symname} 0 -100 0 0 0.25 0.25 {hcenter=true}
T {@name} 0 75 0 0 0.2 0.2 {hcenter=true}
