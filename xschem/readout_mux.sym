v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -110 100 -110 {}
L 4 100 -110 100 110 {}
L 4 100 110 -100 110 {}
L 4 -100 110 -100 -110 {}
B 5 -122.5 -92.5 -117.5 -87.5 {name=vdd dir=inout}
L 4 -120 -90 -100 -90 {}
T {vdd} -96 -96 0 0 0.15 0.15 {}
B 5 -122.5 -72.5 -117.5 -67.5 {name=vss dir=inout}
L 4 -120 -70 -100 -70 {}
T {vss} -96 -76 0 0 0.15 0.15 {}
B 5 -122.5 -52.5 -117.5 -47.5 {name=top0 dir=inout}
L 4 -120 -50 -100 -50 {}
T {top0} -96 -56 0 0 0.15 0.15 {}
B 5 -122.5 -32.5 -117.5 -27.5 {name=top1 dir=inout}
L 4 -120 -30 -100 -30 {}
T {top1} -96 -36 0 0 0.15 0.15 {}
B 5 -122.5 -12.5 -117.5 -7.5 {name=top2 dir=inout}
L 4 -120 -10 -100 -10 {}
T {top2} -96 -16 0 0 0.15 0.15 {}
B 5 -122.5 7.5 -117.5 12.5 {name=top3 dir=inout}
L 4 -120 10 -100 10 {}
T {top3} -96 4 0 0 0.15 0.15 {}
B 5 -122.5 27.5 -117.5 32.5 {name=isl0 dir=inout}
L 4 -120 30 -100 30 {}
T {isl0} -96 24 0 0 0.15 0.15 {}
B 5 -122.5 47.5 -117.5 52.5 {name=isl1 dir=inout}
L 4 -120 50 -100 50 {}
T {isl1} -96 44 0 0 0.15 0.15 {}
B 5 -122.5 67.5 -117.5 72.5 {name=isl2 dir=inout}
L 4 -120 70 -100 70 {}
T {isl2} -96 64 0 0 0.15 0.15 {}
B 5 -122.5 87.5 -117.5 92.5 {name=isl3 dir=inout}
L 4 -120 90 -100 90 {}
T {isl3} -96 84 0 0 0.15 0.15 {}
B 5 117.5 -92.5 122.5 -87.5 {name=sum dir=inout}
L 4 100 -90 120 -90 {}
T {sum} 96 -96 0 1 0.15 0.15 {}
B 5 117.5 -72.5 122.5 -67.5 {name=vout dir=inout}
L 4 100 -70 120 -70 {}
T {vout} 96 -76 0 1 0.15 0.15 {}
B 5 117.5 -52.5 122.5 -47.5 {name=vcm dir=inout}
L 4 100 -50 120 -50 {}
T {vcm} 96 -56 0 1 0.15 0.15 {}
B 5 117.5 -32.5 122.5 -27.5 {name=rd0 dir=in}
L 4 100 -30 120 -30 {}
T {rd0} 96 -36 0 1 0.15 0.15 {}
B 5 117.5 -12.5 122.5 -7.5 {name=rd1 dir=in}
L 4 100 -10 120 -10 {}
T {rd1} 96 -16 0 1 0.15 0.15 {}
B 5 117.5 7.5 122.5 12.5 {name=rd2 dir=in}
L 4 100 10 120 10 {}
T {rd2} 96 4 0 1 0.15 0.15 {}
B 5 117.5 27.5 122.5 32.5 {name=rd3 dir=in}
L 4 100 30 120 30 {}
T {rd3} 96 24 0 1 0.15 0.15 {}
B 5 117.5 47.5 122.5 52.5 {name=rst dir=in}
L 4 100 50 120 50 {}
T {rst} 96 44 0 1 0.15 0.15 {}
T {@symname} 0 -140 0 0 0.25 0.25 {hcenter=true}
T {@name} 0 115 0 0 0.2 0.2 {hcenter=true}
