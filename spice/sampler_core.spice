.subckt sampler_core vdd vss vin vcm phi0 phi1 phi2 phi3 phb0 phb1 phb2 phb3
+ top0 top1 top2 top3 isl0 isl1 isl2 isl3

* SAMPLING SWITCHES
Xbs0 vdd vss vin top0 phi0 bootstrap_switch
Xbs1 vdd vss vin top1 phi1 bootstrap_switch
Xbs2 vdd vss vin top2 phi2 bootstrap_switch
Xbs3 vdd vss vin top3 phi3 bootstrap_switch

* BOTTOM-PLATE DRIVERS
* Both stages are skewed toward the falling edge of phb, which is the sampling instant.
* first stage, strong PMOS, 9 um of gate on phb
XMdn0 phbb0 phb0 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMdp0 phbb0 phb0 vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4 m=1
XMdn1 phbb1 phb1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMdp1 phbb1 phb1 vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4 m=1
XMdn2 phbb2 phb2 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMdp2 phbb2 phb2 vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4 m=1
XMdn3 phbb3 phb3 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMdp3 phbb3 phb3 vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4 m=1

* second stage, strong NMOS, sinks the boosted gate charge through the cell's cascode
XMen0 pbon0 phbb0 vss vss sg13_lv_nmos w=12u l=0.13u ng=6 m=1
XMep0 pbon0 phbb0 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 m=1
XMen1 pbon1 phbb1 vss vss sg13_lv_nmos w=12u l=0.13u ng=6 m=1
XMep1 pbon1 phbb1 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 m=1
XMen2 pbon2 phbb2 vss vss sg13_lv_nmos w=12u l=0.13u ng=6 m=1
XMep2 pbon2 phbb2 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 m=1
XMen3 pbon3 phbb3 vss vss sg13_lv_nmos w=12u l=0.13u ng=6 m=1
XMep3 pbon3 phbb3 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 m=1

* BOTTOM-PLATE SWITCHES
Xpb0 vdd vss vcm isl0 pbon0 bootstrap_switch
Xpb1 vdd vss vcm isl1 pbon1 bootstrap_switch
Xpb2 vdd vss vcm isl2 pbon2 bootstrap_switch
Xpb3 vdd vss vcm isl3 pbon3 bootstrap_switch

* HOLD CAPACITORS
* unit cells 9.08 um square, 125 fF with fringe, MIM top plate on the island
Xc0a isl0 top0 cap_cmim w=9.08u l=9.08u
Xc0b isl0 top0 cap_cmim w=9.08u l=9.08u
Xc0c isl0 top0 cap_cmim w=9.08u l=9.08u
Xc0d isl0 top0 cap_cmim w=9.08u l=9.08u
Xc1a isl1 top1 cap_cmim w=9.08u l=9.08u
Xc1b isl1 top1 cap_cmim w=9.08u l=9.08u
Xc1c isl1 top1 cap_cmim w=9.08u l=9.08u
Xc1d isl1 top1 cap_cmim w=9.08u l=9.08u
Xc2a isl2 top2 cap_cmim w=9.08u l=9.08u
Xc2b isl2 top2 cap_cmim w=9.08u l=9.08u
Xc2c isl2 top2 cap_cmim w=9.08u l=9.08u
Xc2d isl2 top2 cap_cmim w=9.08u l=9.08u
Xc3a isl3 top3 cap_cmim w=9.08u l=9.08u
Xc3b isl3 top3 cap_cmim w=9.08u l=9.08u
Xc3c isl3 top3 cap_cmim w=9.08u l=9.08u
Xc3d isl3 top3 cap_cmim w=9.08u l=9.08u

.ends sampler_core
