v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -700 -500 0 0 {name=p1 lab=vdd}
C {iopin.sym} -700 -470 0 0 {name=p2 lab=vss}
C {iopin.sym} -700 -440 0 0 {name=p3 lab=top0}
C {iopin.sym} -700 -410 0 0 {name=p4 lab=top1}
C {iopin.sym} -700 -380 0 0 {name=p5 lab=top2}
C {iopin.sym} -700 -350 0 0 {name=p6 lab=top3}
C {iopin.sym} -700 -320 0 0 {name=p7 lab=isl0}
C {iopin.sym} -700 -290 0 0 {name=p8 lab=isl1}
C {iopin.sym} -700 -260 0 0 {name=p9 lab=isl2}
C {iopin.sym} -700 -230 0 0 {name=p10 lab=isl3}
C {iopin.sym} -700 -200 0 0 {name=p11 lab=sum}
C {iopin.sym} -700 -170 0 0 {name=p12 lab=vout}
C {iopin.sym} -700 -140 0 0 {name=p13 lab=vcm}
C {ipin.sym} -700 -110 0 0 {name=p14 lab=rd0}
C {ipin.sym} -700 -80 0 0 {name=p15 lab=rd1}
C {ipin.sym} -700 -50 0 0 {name=p16 lab=rd2}
C {ipin.sym} -700 -20 0 0 {name=p17 lab=rd3}
C {ipin.sym} -700 10 0 0 {name=p18 lab=rst}
T {vcm is the boost reference of the island switches.} -700 -560 0 0 0.2 0.2 {}
T {OUTPUT SWITCHES} -300 -600 0 0 0.3 0.3 {}
T {Input on the top-plate side keeps the boosted gate within VDD of both ends.} -300 -575 0 0 0.2 0.2 {}
C {bootstrap_switch.sym} -200 -450 0 0 {name=xout0}
C {lab_pin.sym} -200 -530 0 1 {name=l19 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -200 -370 0 1 {name=l20 sig_type=std_logic lab=vss}
C {lab_pin.sym} -280 -470 0 0 {name=l21 sig_type=std_logic lab=top0}
C {lab_pin.sym} -120 -470 0 1 {name=l22 sig_type=std_logic lab=vout}
C {lab_pin.sym} -280 -430 0 0 {name=l23 sig_type=std_logic lab=rd0}
C {bootstrap_switch.sym} -200 -230 0 0 {name=xout1}
C {lab_pin.sym} -200 -310 0 1 {name=l24 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -200 -150 0 1 {name=l25 sig_type=std_logic lab=vss}
C {lab_pin.sym} -280 -250 0 0 {name=l26 sig_type=std_logic lab=top1}
C {lab_pin.sym} -120 -250 0 1 {name=l27 sig_type=std_logic lab=vout}
C {lab_pin.sym} -280 -210 0 0 {name=l28 sig_type=std_logic lab=rd1}
C {bootstrap_switch.sym} -200 -10 0 0 {name=xout2}
C {lab_pin.sym} -200 -90 0 1 {name=l29 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -200 70 0 1 {name=l30 sig_type=std_logic lab=vss}
C {lab_pin.sym} -280 -30 0 0 {name=l31 sig_type=std_logic lab=top2}
C {lab_pin.sym} -120 -30 0 1 {name=l32 sig_type=std_logic lab=vout}
C {lab_pin.sym} -280 10 0 0 {name=l33 sig_type=std_logic lab=rd2}
C {bootstrap_switch.sym} -200 210 0 0 {name=xout3}
C {lab_pin.sym} -200 130 0 1 {name=l34 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -200 290 0 1 {name=l35 sig_type=std_logic lab=vss}
C {lab_pin.sym} -280 190 0 0 {name=l36 sig_type=std_logic lab=top3}
C {lab_pin.sym} -120 190 0 1 {name=l37 sig_type=std_logic lab=vout}
C {lab_pin.sym} -280 230 0 0 {name=l38 sig_type=std_logic lab=rd3}
T {ISLAND SWITCHES} 250 -600 0 0 0.3 0.3 {}
T {Small switches boosted from vcm: a boost taken from sum would charge its capacitor from the summing node.} 250 -575 0 0 0.2 0.2 {}
C {readout_switch.sym} 350 -450 0 0 {name=xisl0}
C {lab_pin.sym} 350 -530 0 1 {name=l39 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 350 -370 0 1 {name=l40 sig_type=std_logic lab=vss}
C {lab_pin.sym} 270 -450 0 0 {name=l41 sig_type=std_logic lab=sum}
C {lab_pin.sym} 430 -470 0 1 {name=l42 sig_type=std_logic lab=isl0}
C {lab_pin.sym} 270 -410 0 0 {name=l43 sig_type=std_logic lab=rd0}
C {lab_pin.sym} 270 -490 0 0 {name=l901 sig_type=std_logic lab=vcm}
C {readout_switch.sym} 350 -230 0 0 {name=xisl1}
C {lab_pin.sym} 350 -310 0 1 {name=l44 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 350 -150 0 1 {name=l45 sig_type=std_logic lab=vss}
C {lab_pin.sym} 270 -230 0 0 {name=l46 sig_type=std_logic lab=sum}
C {lab_pin.sym} 430 -250 0 1 {name=l47 sig_type=std_logic lab=isl1}
C {lab_pin.sym} 270 -190 0 0 {name=l48 sig_type=std_logic lab=rd1}
C {lab_pin.sym} 270 -270 0 0 {name=l902 sig_type=std_logic lab=vcm}
C {readout_switch.sym} 350 -10 0 0 {name=xisl2}
C {lab_pin.sym} 350 -90 0 1 {name=l49 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 350 70 0 1 {name=l50 sig_type=std_logic lab=vss}
C {lab_pin.sym} 270 -10 0 0 {name=l51 sig_type=std_logic lab=sum}
C {lab_pin.sym} 430 -30 0 1 {name=l52 sig_type=std_logic lab=isl2}
C {lab_pin.sym} 270 30 0 0 {name=l53 sig_type=std_logic lab=rd2}
C {lab_pin.sym} 270 -50 0 0 {name=l903 sig_type=std_logic lab=vcm}
C {readout_switch.sym} 350 210 0 0 {name=xisl3}
C {lab_pin.sym} 350 130 0 1 {name=l54 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 350 290 0 1 {name=l55 sig_type=std_logic lab=vss}
C {lab_pin.sym} 270 210 0 0 {name=l56 sig_type=std_logic lab=sum}
C {lab_pin.sym} 430 190 0 1 {name=l57 sig_type=std_logic lab=isl3}
C {lab_pin.sym} 270 250 0 0 {name=l58 sig_type=std_logic lab=rd3}
C {lab_pin.sym} 270 170 0 0 {name=l904 sig_type=std_logic lab=vcm}
T {RESET SWITCH} 800 -600 0 0 0.3 0.3 {}
T {Boosted from vout, not vcm, because vout can sit at 0.4 V when rst closes. Full size: its charge lands on sum alike for every bin, and a low resistance keeps the reset loop settling within four cycles.} 800 -575 0 0 0.2 0.2 {}
C {bootstrap_switch.sym} 900 -450 0 0 {name=xrst}
C {lab_pin.sym} 900 -530 0 1 {name=l59 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 900 -370 0 1 {name=l60 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 -470 0 0 {name=l61 sig_type=std_logic lab=vout}
C {lab_pin.sym} 980 -470 0 1 {name=l62 sig_type=std_logic lab=sum}
C {lab_pin.sym} 820 -430 0 0 {name=l63 sig_type=std_logic lab=rst}
