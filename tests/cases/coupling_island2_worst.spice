.subckt sampler_core vdd vss vin vcm phi0 phi1 phi2 phi3 phb0 phb1 phb2 phb3
+ top0 top1 top2 top3 isl0 isl1 isl2 isl3
* island 2 the worst: 0.1, 0.7 and 0.2 fF
C10 isl1 top0 0.1f
C20 isl2 isl0 0.25f
C21 isl2 isl1 0.3f
C21t isl2 top1 0.15f
C30 isl3 top0 0.2f
* counted for no island
Cown0 isl0 top0 500f
Cown1 isl1 top1 500f
Cown2 isl2 top2 500f
Cown3 isl3 top3 500f
Clater0 isl0 top1 0.9f
Clater1 isl1 top2 0.9f
Clater2 isl2 top3 0.9f
Cplates top0 top3 4f
Cground0 isl0 vss 60f
Cground1 isl1 vss 60f
Cground2 isl2 vss 60f
Cground3 isl3 vss 60f
Cinput top1 vin 9f
Cswitch isl2 vcm 9f
.ends
