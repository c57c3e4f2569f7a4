.subckt sampler_core vdd vss vin vcm phi0 phi1 phi2 phi3 phb0 phb1 phb2 phb3
+ top0 top1 top2 top3 isl0 isl1 isl2
* isl3 left out of the ports
C10 isl1 isl0 0.3f
.ends
