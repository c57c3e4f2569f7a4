v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -900 -600 0 0 {name=p1 lab=vdd_d}
C {iopin.sym} -900 -570 0 0 {name=p2 lab=vss}
C {ipin.sym} -900 -540 0 0 {name=p3 lab=clk}
C {ipin.sym} -900 -510 0 0 {name=p4 lab=phb_lo0}
C {ipin.sym} -900 -480 0 0 {name=p5 lab=phb_lo1}
C {ipin.sym} -900 -450 0 0 {name=p6 lab=phb_lo2}
C {ipin.sym} -900 -420 0 0 {name=p7 lab=phb_lo3}
C {ipin.sym} -900 -390 0 0 {name=p8 lab=phb_hi0}
C {ipin.sym} -900 -360 0 0 {name=p9 lab=phb_hi1}
C {ipin.sym} -900 -330 0 0 {name=p10 lab=phb_hi2}
C {ipin.sym} -900 -300 0 0 {name=p11 lab=phb_hi3}
C {ipin.sym} -900 -270 0 0 {name=p12 lab=phi_lo0}
C {ipin.sym} -900 -240 0 0 {name=p13 lab=phi_lo1}
C {ipin.sym} -900 -210 0 0 {name=p14 lab=phi_lo2}
C {ipin.sym} -900 -180 0 0 {name=p15 lab=phi_lo3}
C {ipin.sym} -900 -150 0 0 {name=p16 lab=phi_hi0}
C {ipin.sym} -900 -120 0 0 {name=p17 lab=phi_hi1}
C {ipin.sym} -900 -90 0 0 {name=p18 lab=phi_hi2}
C {ipin.sym} -900 -60 0 0 {name=p19 lab=phi_hi3}
C {ipin.sym} -900 -30 0 0 {name=p20 lab=rd_lo0}
C {ipin.sym} -900 0 0 0 {name=p21 lab=rd_lo1}
C {ipin.sym} -900 30 0 0 {name=p22 lab=rd_lo2}
C {ipin.sym} -900 60 0 0 {name=p23 lab=rd_lo3}
C {ipin.sym} -900 90 0 0 {name=p24 lab=rd_hi0}
C {ipin.sym} -900 120 0 0 {name=p25 lab=rd_hi1}
C {ipin.sym} -900 150 0 0 {name=p26 lab=rd_hi2}
C {ipin.sym} -900 180 0 0 {name=p27 lab=rd_hi3}
C {ipin.sym} -900 210 0 0 {name=p28 lab=rst_lo}
C {ipin.sym} -900 240 0 0 {name=p29 lab=rst_hi}
C {opin.sym} -900 270 0 0 {name=p30 lab=clk_buf}
C {opin.sym} -900 300 0 0 {name=p31 lab=phb0}
C {opin.sym} -900 330 0 0 {name=p32 lab=phb1}
C {opin.sym} -900 360 0 0 {name=p33 lab=phb2}
C {opin.sym} -900 390 0 0 {name=p34 lab=phb3}
C {opin.sym} -900 420 0 0 {name=p35 lab=phi0}
C {opin.sym} -900 450 0 0 {name=p36 lab=phi1}
C {opin.sym} -900 480 0 0 {name=p37 lab=phi2}
C {opin.sym} -900 510 0 0 {name=p38 lab=phi3}
C {opin.sym} -900 540 0 0 {name=p39 lab=rd0}
C {opin.sym} -900 570 0 0 {name=p40 lab=rd1}
C {opin.sym} -900 600 0 0 {name=p41 lab=rd2}
C {opin.sym} -900 630 0 0 {name=p42 lab=rd3}
C {opin.sym} -900 660 0 0 {name=p43 lab=rst}
T {CLOCK BUFFERS} -500 -680 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -500 -600 0 0 {name=M1
l=0.13u
w=12u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} -480 -570 0 1 {name=l44 sig_type=std_logic lab=clkb}
C {lab_pin.sym} -520 -600 0 0 {name=l45 sig_type=std_logic lab=clk}
C {lab_pin.sym} -480 -630 0 1 {name=l46 sig_type=std_logic lab=vdd_d}
C {lab_pin.sym} -480 -600 0 1 {name=l47 sig_type=std_logic lab=vdd_d}
T {clkb for all 13 gates and 125 fF of drawn wire} -410 -610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -500 -500 0 0 {name=M2
l=0.13u
w=6u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} -480 -530 0 1 {name=l48 sig_type=std_logic lab=clkb}
C {lab_pin.sym} -520 -500 0 0 {name=l49 sig_type=std_logic lab=clk}
C {lab_pin.sym} -480 -470 0 1 {name=l50 sig_type=std_logic lab=vss}
C {lab_pin.sym} -480 -500 0 1 {name=l51 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -500 -350 0 0 {name=M3
l=0.13u
w=12u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} -480 -320 0 1 {name=l52 sig_type=std_logic lab=clk_int}
C {lab_pin.sym} -520 -350 0 0 {name=l53 sig_type=std_logic lab=clkb}
C {lab_pin.sym} -480 -380 0 1 {name=l54 sig_type=std_logic lab=vdd_d}
C {lab_pin.sym} -480 -350 0 1 {name=l55 sig_type=std_logic lab=vdd_d}
T {clk_int for the nine edge gates and 86 fF of drawn wire} -410 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -500 -250 0 0 {name=M4
l=0.13u
w=6u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} -480 -280 0 1 {name=l56 sig_type=std_logic lab=clk_int}
C {lab_pin.sym} -520 -250 0 0 {name=l57 sig_type=std_logic lab=clkb}
C {lab_pin.sym} -480 -220 0 1 {name=l58 sig_type=std_logic lab=vss}
C {lab_pin.sym} -480 -250 0 1 {name=l59 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -500 -100 0 0 {name=M5
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} -480 -70 0 1 {name=l60 sig_type=std_logic lab=clk_buf}
C {lab_pin.sym} -520 -100 0 0 {name=l61 sig_type=std_logic lab=clkb}
C {lab_pin.sym} -480 -130 0 1 {name=l62 sig_type=std_logic lab=vdd_d}
C {lab_pin.sym} -480 -100 0 1 {name=l63 sig_type=std_logic lab=vdd_d}
T {50 fF sequencer tree, switches with clk_int} -410 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -500 0 0 0 {name=M6
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} -480 -30 0 1 {name=l64 sig_type=std_logic lab=clk_buf}
C {lab_pin.sym} -520 0 0 0 {name=l65 sig_type=std_logic lab=clkb}
C {lab_pin.sym} -480 30 0 1 {name=l66 sig_type=std_logic lab=vss}
C {lab_pin.sym} -480 0 0 1 {name=l67 sig_type=std_logic lab=vss}
T {BOTTOM-PLATE LINES} 0 -680 0 0 0.3 0.3 {}
T {These gates take the pin clock directly to keep the sampling edge to one gate.} 0 -660 0 0 0.2 0.2 {}
C {sample_gate.sym} 0 -550 0 0 {name=xphb0}
C {lab_pin.sym} -80 -600 0 0 {name=l74 sig_type=std_logic lab=vdd_d}
C {lab_pin.sym} -80 -580 0 0 {name=l75 sig_type=std_logic lab=vss}
C {lab_pin.sym} -80 -560 0 0 {name=l76 sig_type=std_logic lab=phb_lo0}
C {lab_pin.sym} -80 -540 0 0 {name=l77 sig_type=std_logic lab=phb_hi0}
C {lab_pin.sym} -80 -520 0 0 {name=l78 sig_type=std_logic lab=clk}
C {lab_pin.sym} -80 -500 0 0 {name=l79 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 80 -600 0 1 {name=l80 sig_type=std_logic lab=phb0}
C {sample_gate.sym} 0 -420 0 0 {name=xphb1}
C {lab_pin.sym} -80 -470 0 0 {name=l81 sig_type=std_logic lab=vdd_d}
C {lab_pin.sym} -80 -450 0 0 {name=l82 sig_type=std_logic lab=vss}
C {lab_pin.sym} -80 -430 0 0 {name=l83 sig_type=std_logic lab=phb_lo1}
C {lab_pin.sym} -80 -410 0 0 {name=l84 sig_type=std_logic lab=phb_hi1}
C {lab_pin.sym} -80 -390 0 0 {name=l85 sig_type=std_logic lab=clk}
C {lab_pin.sym} -80 -370 0 0 {name=l86 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 80 -470 0 1 {name=l87 sig_type=std_logic lab=phb1}
C {sample_gate.sym} 0 -290 0 0 {name=xphb2}
C {lab_pin.sym} -80 -340 0 0 {name=l88 sig_type=std_logic lab=vdd_d}
C {lab_pin.sym} -80 -320 0 0 {name=l89 sig_type=std_logic lab=vss}
C {lab_pin.sym} -80 -300 0 0 {name=l90 sig_type=std_logic lab=phb_lo2}
C {lab_pin.sym} -80 -280 0 0 {name=l91 sig_type=std_logic lab=phb_hi2}
C {lab_pin.sym} -80 -260 0 0 {name=l92 sig_type=std_logic lab=clk}
C {lab_pin.sym} -80 -240 0 0 {name=l93 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 80 -340 0 1 {name=l94 sig_type=std_logic lab=phb2}
C {sample_gate.sym} 0 -160 0 0 {name=xphb3}
C {lab_pin.sym} -80 -210 0 0 {name=l95 sig_type=std_logic lab=vdd_d}
C {lab_pin.sym} -80 -190 0 0 {name=l96 sig_type=std_logic lab=vss}
C {lab_pin.sym} -80 -170 0 0 {name=l97 sig_type=std_logic lab=phb_lo3}
C {lab_pin.sym} -80 -150 0 0 {name=l98 sig_type=std_logic lab=phb_hi3}
C {lab_pin.sym} -80 -130 0 0 {name=l99 sig_type=std_logic lab=clk}
C {lab_pin.sym} -80 -110 0 0 {name=l100 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 80 -210 0 1 {name=l101 sig_type=std_logic lab=phb3}
T {TRACKING, READOUT AND RESET LINES} 500 -680 0 0 0.3 0.3 {}
C {edge_gate.sym} 500 -550 0 0 {name=xphi0}
C {lab_pin.sym} 420 -600 0 0 {name=l102 sig_type=std_logic lab=vdd_d}
C {lab_pin.sym} 420 -580 0 0 {name=l103 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 -560 0 0 {name=l104 sig_type=std_logic lab=phi_lo0}
C {lab_pin.sym} 420 -540 0 0 {name=l105 sig_type=std_logic lab=phi_hi0}
C {lab_pin.sym} 420 -520 0 0 {name=l106 sig_type=std_logic lab=clk_int}
C {lab_pin.sym} 420 -500 0 0 {name=l107 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 580 -600 0 1 {name=l108 sig_type=std_logic lab=phi0}
C {edge_gate.sym} 500 -420 0 0 {name=xphi1}
C {lab_pin.sym} 420 -470 0 0 {name=l109 sig_type=std_logic lab=vdd_d}
C {lab_pin.sym} 420 -450 0 0 {name=l110 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 -430 0 0 {name=l111 sig_type=std_logic lab=phi_lo1}
C {lab_pin.sym} 420 -410 0 0 {name=l112 sig_type=std_logic lab=phi_hi1}
C {lab_pin.sym} 420 -390 0 0 {name=l113 sig_type=std_logic lab=clk_int}
C {lab_pin.sym} 420 -370 0 0 {name=l114 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 580 -470 0 1 {name=l115 sig_type=std_logic lab=phi1}
C {edge_gate.sym} 500 -290 0 0 {name=xphi2}
C {lab_pin.sym} 420 -340 0 0 {name=l116 sig_type=std_logic lab=vdd_d}
C {lab_pin.sym} 420 -320 0 0 {name=l117 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 -300 0 0 {name=l118 sig_type=std_logic lab=phi_lo2}
C {lab_pin.sym} 420 -280 0 0 {name=l119 sig_type=std_logic lab=phi_hi2}
C {lab_pin.sym} 420 -260 0 0 {name=l120 sig_type=std_logic lab=clk_int}
C {lab_pin.sym} 420 -240 0 0 {name=l121 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 580 -340 0 1 {name=l122 sig_type=std_logic lab=phi2}
C {edge_gate.sym} 500 -160 0 0 {name=xphi3}
C {lab_pin.sym} 420 -210 0 0 {name=l123 sig_type=std_logic lab=vdd_d}
C {lab_pin.sym} 420 -190 0 0 {name=l124 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 -170 0 0 {name=l125 sig_type=std_logic lab=phi_lo3}
C {lab_pin.sym} 420 -150 0 0 {name=l126 sig_type=std_logic lab=phi_hi3}
C {lab_pin.sym} 420 -130 0 0 {name=l127 sig_type=std_logic lab=clk_int}
C {lab_pin.sym} 420 -110 0 0 {name=l128 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 580 -210 0 1 {name=l129 sig_type=std_logic lab=phi3}
C {edge_gate.sym} 500 -30 0 0 {name=xrd0}
C {lab_pin.sym} 420 -80 0 0 {name=l130 sig_type=std_logic lab=vdd_d}
C {lab_pin.sym} 420 -60 0 0 {name=l131 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 -40 0 0 {name=l132 sig_type=std_logic lab=rd_lo0}
C {lab_pin.sym} 420 -20 0 0 {name=l133 sig_type=std_logic lab=rd_hi0}
C {lab_pin.sym} 420 0 0 0 {name=l134 sig_type=std_logic lab=clk_int}
C {lab_pin.sym} 420 20 0 0 {name=l135 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 580 -80 0 1 {name=l136 sig_type=std_logic lab=rd0}
C {edge_gate.sym} 850 -550 0 0 {name=xrd1}
C {lab_pin.sym} 770 -600 0 0 {name=l137 sig_type=std_logic lab=vdd_d}
C {lab_pin.sym} 770 -580 0 0 {name=l138 sig_type=std_logic lab=vss}
C {lab_pin.sym} 770 -560 0 0 {name=l139 sig_type=std_logic lab=rd_lo1}
C {lab_pin.sym} 770 -540 0 0 {name=l140 sig_type=std_logic lab=rd_hi1}
C {lab_pin.sym} 770 -520 0 0 {name=l141 sig_type=std_logic lab=clk_int}
C {lab_pin.sym} 770 -500 0 0 {name=l142 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 930 -600 0 1 {name=l143 sig_type=std_logic lab=rd1}
C {edge_gate.sym} 850 -420 0 0 {name=xrd2}
C {lab_pin.sym} 770 -470 0 0 {name=l144 sig_type=std_logic lab=vdd_d}
C {lab_pin.sym} 770 -450 0 0 {name=l145 sig_type=std_logic lab=vss}
C {lab_pin.sym} 770 -430 0 0 {name=l146 sig_type=std_logic lab=rd_lo2}
C {lab_pin.sym} 770 -410 0 0 {name=l147 sig_type=std_logic lab=rd_hi2}
C {lab_pin.sym} 770 -390 0 0 {name=l148 sig_type=std_logic lab=clk_int}
C {lab_pin.sym} 770 -370 0 0 {name=l149 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 930 -470 0 1 {name=l150 sig_type=std_logic lab=rd2}
C {edge_gate.sym} 850 -290 0 0 {name=xrd3}
C {lab_pin.sym} 770 -340 0 0 {name=l151 sig_type=std_logic lab=vdd_d}
C {lab_pin.sym} 770 -320 0 0 {name=l152 sig_type=std_logic lab=vss}
C {lab_pin.sym} 770 -300 0 0 {name=l153 sig_type=std_logic lab=rd_lo3}
C {lab_pin.sym} 770 -280 0 0 {name=l154 sig_type=std_logic lab=rd_hi3}
C {lab_pin.sym} 770 -260 0 0 {name=l155 sig_type=std_logic lab=clk_int}
C {lab_pin.sym} 770 -240 0 0 {name=l156 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 930 -340 0 1 {name=l157 sig_type=std_logic lab=rd3}
C {edge_gate.sym} 850 -160 0 0 {name=xrst}
C {lab_pin.sym} 770 -210 0 0 {name=l158 sig_type=std_logic lab=vdd_d}
C {lab_pin.sym} 770 -190 0 0 {name=l159 sig_type=std_logic lab=vss}
C {lab_pin.sym} 770 -170 0 0 {name=l160 sig_type=std_logic lab=rst_lo}
C {lab_pin.sym} 770 -150 0 0 {name=l161 sig_type=std_logic lab=rst_hi}
C {lab_pin.sym} 770 -130 0 0 {name=l162 sig_type=std_logic lab=clk_int}
C {lab_pin.sym} 770 -110 0 0 {name=l163 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 930 -210 0 1 {name=l164 sig_type=std_logic lab=rst}
