v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -300 100 -300 {}
L 4 100 -300 100 300 {}
L 4 100 300 -100 300 {}
L 4 -100 300 -100 -300 {}
B 5 -122.5 -282.5 -117.5 -277.5 {name=vdd_d dir=inout}
L 4 -120 -280 -100 -280 {}
T {vdd_d} -96 -286 0 0 0.15 0.15 {}
B 5 -122.5 -262.5 -117.5 -257.5 {name=vss dir=inout}
L 4 -120 -260 -100 -260 {}
T {vss} -96 -266 0 0 0.15 0.15 {}
B 5 -122.5 -242.5 -117.5 -237.5 {name=clk dir=in}
L 4 -120 -240 -100 -240 {}
T {clk} -96 -246 0 0 0.15 0.15 {}
B 5 -122.5 -222.5 -117.5 -217.5 {name=phb_lo0 dir=in}
L 4 -120 -220 -100 -220 {}
T {phb_lo0} -96 -226 0 0 0.15 0.15 {}
B 5 -122.5 -202.5 -117.5 -197.5 {name=phb_lo1 dir=in}
L 4 -120 -200 -100 -200 {}
T {phb_lo1} -96 -206 0 0 0.15 0.15 {}
B 5 -122.5 -182.5 -117.5 -177.5 {name=phb_lo2 dir=in}
L 4 -120 -180 -100 -180 {}
T {phb_lo2} -96 -186 0 0 0.15 0.15 {}
B 5 -122.5 -162.5 -117.5 -157.5 {name=phb_lo3 dir=in}
L 4 -120 -160 -100 -160 {}
T {phb_lo3} -96 -166 0 0 0.15 0.15 {}
B 5 -122.5 -142.5 -117.5 -137.5 {name=phb_hi0 dir=in}
L 4 -120 -140 -100 -140 {}
T {phb_hi0} -96 -146 0 0 0.15 0.15 {}
B 5 -122.5 -122.5 -117.5 -117.5 {name=phb_hi1 dir=in}
L 4 -120 -120 -100 -120 {}
T {phb_hi1} -96 -126 0 0 0.15 0.15 {}
B 5 -122.5 -102.5 -117.5 -97.5 {name=phb_hi2 dir=in}
L 4 -120 -100 -100 -100 {}
T {phb_hi2} -96 -106 0 0 0.15 0.15 {}
B 5 -122.5 -82.5 -117.5 -77.5 {name=phb_hi3 dir=in}
L 4 -120 -80 -100 -80 {}
T {phb_hi3} -96 -86 0 0 0.15 0.15 {}
B 5 -122.5 -62.5 -117.5 -57.5 {name=phi_lo0 dir=in}
L 4 -120 -60 -100 -60 {}
T {phi_lo0} -96 -66 0 0 0.15 0.15 {}
B 5 -122.5 -42.5 -117.5 -37.5 {name=phi_lo1 dir=in}
L 4 -120 -40 -100 -40 {}
T {phi_lo1} -96 -46 0 0 0.15 0.15 {}
B 5 -122.5 -22.5 -117.5 -17.5 {name=phi_lo2 dir=in}
L 4 -120 -20 -100 -20 {}
T {phi_lo2} -96 -26 0 0 0.15 0.15 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=phi_lo3 dir=in}
L 4 -120 0 -100 0 {}
T {phi_lo3} -96 -6 0 0 0.15 0.15 {}
B 5 -122.5 17.5 -117.5 22.5 {name=phi_hi0 dir=in}
L 4 -120 20 -100 20 {}
T {phi_hi0} -96 14 0 0 0.15 0.15 {}
B 5 -122.5 37.5 -117.5 42.5 {name=phi_hi1 dir=in}
L 4 -120 40 -100 40 {}
T {phi_hi1} -96 34 0 0 0.15 0.15 {}
B 5 -122.5 57.5 -117.5 62.5 {name=phi_hi2 dir=in}
L 4 -120 60 -100 60 {}
T {phi_hi2} -96 54 0 0 0.15 0.15 {}
B 5 -122.5 77.5 -117.5 82.5 {name=phi_hi3 dir=in}
L 4 -120 80 -100 80 {}
T {phi_hi3} -96 74 0 0 0.15 0.15 {}
B 5 -122.5 97.5 -117.5 102.5 {name=rd_lo0 dir=in}
L 4 -120 100 -100 100 {}
T {rd_lo0} -96 94 0 0 0.15 0.15 {}
B 5 -122.5 117.5 -117.5 122.5 {name=rd_lo1 dir=in}
L 4 -120 120 -100 120 {}
T {rd_lo1} -96 114 0 0 0.15 0.15 {}
B 5 -122.5 137.5 -117.5 142.5 {name=rd_lo2 dir=in}
L 4 -120 140 -100 140 {}
T {rd_lo2} -96 134 0 0 0.15 0.15 {}
B 5 -122.5 157.5 -117.5 162.5 {name=rd_lo3 dir=in}
L 4 -120 160 -100 160 {}
T {rd_lo3} -96 154 0 0 0.15 0.15 {}
B 5 -122.5 177.5 -117.5 182.5 {name=rd_hi0 dir=in}
L 4 -120 180 -100 180 {}
T {rd_hi0} -96 174 0 0 0.15 0.15 {}
B 5 -122.5 197.5 -117.5 202.5 {name=rd_hi1 dir=in}
L 4 -120 200 -100 200 {}
T {rd_hi1} -96 194 0 0 0.15 0.15 {}
B 5 -122.5 217.5 -117.5 222.5 {name=rd_hi2 dir=in}
L 4 -120 220 -100 220 {}
T {rd_hi2} -96 214 0 0 0.15 0.15 {}
B 5 -122.5 237.5 -117.5 242.5 {name=rd_hi3 dir=in}
L 4 -120 240 -100 240 {}
T {rd_hi3} -96 234 0 0 0.15 0.15 {}
B 5 -122.5 257.5 -117.5 262.5 {name=rst_lo dir=in}
L 4 -120 260 -100 260 {}
T {rst_lo} -96 254 0 0 0.15 0.15 {}
B 5 -122.5 277.5 -117.5 282.5 {name=rst_hi dir=in}
L 4 -120 280 -100 280 {}
T {rst_hi} -96 274 0 0 0.15 0.15 {}
B 5 117.5 -282.5 122.5 -277.5 {name=clk_buf dir=out}
L 4 100 -280 120 -280 {}
T {clk_buf} 96 -286 0 1 0.15 0.15 {}
B 5 117.5 -262.5 122.5 -257.5 {name=phb0 dir=out}
L 4 100 -260 120 -260 {}
T {phb0} 96 -266 0 1 0.15 0.15 {}
B 5 117.5 -242.5 122.5 -237.5 {name=phb1 dir=out}
L 4 100 -240 120 -240 {}
T {phb1} 96 -246 0 1 0.15 0.15 {}
B 5 117.5 -222.5 122.5 -217.5 {name=phb2 dir=out}
L 4 100 -220 120 -220 {}
T {phb2} 96 -226 0 1 0.15 0.15 {}
B 5 117.5 -202.5 122.5 -197.5 {name=phb3 dir=out}
L 4 100 -200 120 -200 {}
T {phb3} 96 -206 0 1 0.15 0.15 {}
B 5 117.5 -182.5 122.5 -177.5 {name=phi0 dir=out}
L 4 100 -180 120 -180 {}
T {phi0} 96 -186 0 1 0.15 0.15 {}
B 5 117.5 -162.5 122.5 -157.5 {name=phi1 dir=out}
L 4 100 -160 120 -160 {}
T {phi1} 96 -166 0 1 0.15 0.15 {}
B 5 117.5 -142.5 122.5 -137.5 {name=phi2 dir=out}
L 4 100 -140 120 -140 {}
T {phi2} 96 -146 0 1 0.15 0.15 {}
B 5 117.5 -122.5 122.5 -117.5 {name=phi3 dir=out}
L 4 100 -120 120 -120 {}
T {phi3} 96 -126 0 1 0.15 0.15 {}
B 5 117.5 -102.5 122.5 -97.5 {name=rd0 dir=out}
L 4 100 -100 120 -100 {}
T {rd0} 96 -106 0 1 0.15 0.15 {}
B 5 117.5 -82.5 122.5 -77.5 {name=rd1 dir=out}
L 4 100 -80 120 -80 {}
T {rd1} 96 -86 0 1 0.15 0.15 {}
B 5 117.5 -62.5 122.5 -57.5 {name=rd2 dir=out}
L 4 100 -60 120 -60 {}
T {rd2} 96 -66 0 1 0.15 0.15 {}
B 5 117.5 -42.5 122.5 -37.5 {name=rd3 dir=out}
L 4 100 -40 120 -40 {}
T {rd3} 96 -46 0 1 0.15 0.15 {}
B 5 117.5 -22.5 122.5 -17.5 {name=rst dir=out}
L 4 100 -20 120 -20 {}
T {rst} 96 -26 0 1 0.15 0.15 {}
T {@symname} 0 -330 0 0 0.25 0.25 {hcenter=true}
T {@name} 0 305 0 0 0.2 0.2 {hcenter=true}
