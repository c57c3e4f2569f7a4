molar-bins extracted core, mux, amplifier and bias, pedestals of the four bins with a DC input
.include spice/sampler_core.spice

* ngspice's truncation-error control ignores charge below chgtol (1e-14 C by default), more than
* the whole charge that rst's turn-off leaves on sum (about 6 fC). The step through that edge then
* followed the step ceiling alone, and the bins at fast moved by up to 0.3 mV with it.
.options method=gear chgtol=1e-16

* TIMING
* Cycle n of frame 1 starts at tc(n). The run starts from an operating point with every switch
* open, because a closed bootstrapped switch has no boost charge at DC. rst closes at tstart, and
* two idle input periods follow before the frame.
.param period=6.25n edge=100p tstart=2n vcm_bench=0.6
.param tframe={tstart + 16*period}
.func tc(n) {tframe + n*period}
.csparam frame_start={tframe} cycle={period} tstop={tframe + 79*period + 1n}

* SUPPLIES AND REFERENCES
Vdd vdd 0 {vdd}
Iref 0 iref 10u
Vcm vcm_source 0 {vcm_bench}
Rcm vcm_source vcm 100
Vsource vin_source 0 0.6
Rsource vin_source vin 100

* SAMPLING LINES
* phb_k is closed over cycles 8p + 2k + 0.5 to 8p + 2k + 2, phi_k half a cycle later, p = 0, 1
Vphb0 phb0_source 0 pwl(0 0 {tc(0.5)} 0 {tc(0.5) + edge} {vdd} {tc(2)} {vdd} {tc(2) + edge} 0
+ {tc(8.5)} 0 {tc(8.5) + edge} {vdd} {tc(10)} {vdd} {tc(10) + edge} 0)
Vphb1 phb1_source 0 pwl(0 0 {tc(2.5)} 0 {tc(2.5) + edge} {vdd} {tc(4)} {vdd} {tc(4) + edge} 0
+ {tc(10.5)} 0 {tc(10.5) + edge} {vdd} {tc(12)} {vdd} {tc(12) + edge} 0)
Vphb2 phb2_source 0 pwl(0 0 {tc(4.5)} 0 {tc(4.5) + edge} {vdd} {tc(6)} {vdd} {tc(6) + edge} 0
+ {tc(12.5)} 0 {tc(12.5) + edge} {vdd} {tc(14)} {vdd} {tc(14) + edge} 0)
Vphb3 phb3_source 0 pwl(0 0 {tc(6.5)} 0 {tc(6.5) + edge} {vdd} {tc(8)} {vdd} {tc(8) + edge} 0
+ {tc(14.5)} 0 {tc(14.5) + edge} {vdd} {tc(16)} {vdd} {tc(16) + edge} 0)
Vphi0 phi0_source 0 pwl(0 0 {tc(1)} 0 {tc(1) + edge} {vdd} {tc(2.5)} {vdd} {tc(2.5) + edge} 0
+ {tc(9)} 0 {tc(9) + edge} {vdd} {tc(10.5)} {vdd} {tc(10.5) + edge} 0)
Vphi1 phi1_source 0 pwl(0 0 {tc(3)} 0 {tc(3) + edge} {vdd} {tc(4.5)} {vdd} {tc(4.5) + edge} 0
+ {tc(11)} 0 {tc(11) + edge} {vdd} {tc(12.5)} {vdd} {tc(12.5) + edge} 0)
Vphi2 phi2_source 0 pwl(0 0 {tc(5)} 0 {tc(5) + edge} {vdd} {tc(6.5)} {vdd} {tc(6.5) + edge} 0
+ {tc(13)} 0 {tc(13) + edge} {vdd} {tc(14.5)} {vdd} {tc(14.5) + edge} 0)
Vphi3 phi3_source 0 pwl(0 0 {tc(7)} 0 {tc(7) + edge} {vdd} {tc(8.5)} {vdd} {tc(8.5) + edge} 0
+ {tc(15)} 0 {tc(15) + edge} {vdd} {tc(16.5)} {vdd} {tc(16.5) + edge} 0)
Rphb0 phb0_source phb0 100
Rphb1 phb1_source phb1 100
Rphb2 phb2_source phb2 100
Rphb3 phb3_source phb3 100
Rphi0 phi0_source phi0 100
Rphi1 phi1_source phi1 100
Rphi2 phi2_source phi2 100
Rphi3 phi3_source phi3 100

* READOUT LINES
* rst opens for cycle 4 of each idle input period, as the sequencer refreshes its boost capacitor.
* A held boosted gate sags about 0.16 mV/ns at fast, so a reset held since tstart would move bin 0.
* In the frame, rst is open over cycles 20 + 16k to 32 + 16k and rd_k closed over 20.5 + 16k to
* 31.5 + 16k.
Vrst rst_source 0 pwl(0 0 {tstart} 0 {tstart + edge} {vdd}
+ {tc(-12)} {vdd} {tc(-12) + edge} 0 {tc(-11)} 0 {tc(-11) + edge} {vdd}
+ {tc(-4)} {vdd} {tc(-4) + edge} 0 {tc(-3)} 0 {tc(-3) + edge} {vdd}
+ {tc(20)} {vdd} {tc(20) + edge} 0 {tc(32)} 0 {tc(32) + edge} {vdd}
+ {tc(36)} {vdd} {tc(36) + edge} 0 {tc(48)} 0 {tc(48) + edge} {vdd}
+ {tc(52)} {vdd} {tc(52) + edge} 0 {tc(64)} 0 {tc(64) + edge} {vdd}
+ {tc(68)} {vdd} {tc(68) + edge} 0)
Vrd0 rd0_source 0 pwl(0 0 {tc(20.5)} 0 {tc(20.5) + edge} {vdd} {tc(31.5)} {vdd} {tc(31.5) + edge} 0)
Vrd1 rd1_source 0 pwl(0 0 {tc(36.5)} 0 {tc(36.5) + edge} {vdd} {tc(47.5)} {vdd} {tc(47.5) + edge} 0)
Vrd2 rd2_source 0 pwl(0 0 {tc(52.5)} 0 {tc(52.5) + edge} {vdd} {tc(63.5)} {vdd} {tc(63.5) + edge} 0)
Vrd3 rd3_source 0 pwl(0 0 {tc(68.5)} 0 {tc(68.5) + edge} {vdd} {tc(79.5)} {vdd} {tc(79.5) + edge} 0)
Rrst rst_source rst 100
Rrd0 rd0_source rd0 100
Rrd1 rd1_source rd1 100
Rrd2 rd2_source rd2 100
Rrd3 rd3_source rd3 100

* BLOCKS
Xbias vdd 0 iref nbias bias
Xota vdd 0 vcm sum vout nbias ota
Cload vout 0 2p
Xcore vdd 0 vin vcm phi0 phi1 phi2 phi3 phb0 phb1 phb2 phb3
+ top0 top1 top2 top3 isl0 isl1 isl2 isl3 sampler_core
Xmux vdd 0 top0 top1 top2 top3 isl0 isl1 isl2 isl3 sum vout vcm
+ rd0 rd1 rd2 rd3 rst readout_mux

* VCM DECOUPLING
* the channel's 10 pF in four MIM blocks of 2.5 pF
Xdec0 vcm 0 cap_cmim w=40.8u l=40.8u
Xdec1 vcm 0 cap_cmim w=40.8u l=40.8u
Xdec2 vcm 0 cap_cmim w=40.8u l=40.8u
Xdec3 vcm 0 cap_cmim w=40.8u l=40.8u

* OPERATING POINT
* The hold plates float with every switch open, and so does sum with rst open.
.ic v(top0)={vcm_bench} v(top1)={vcm_bench} v(top2)={vcm_bench} v(top3)={vcm_bench}
.ic v(isl0)={vcm_bench} v(isl1)={vcm_bench} v(isl2)={vcm_bench} v(isl3)={vcm_bench}
.ic v(sum)={vcm_bench} v(vout)={vcm_bench}

.control
set num_threads=1
set numdgt=10
save v(vout)
tran 1n $&tstop

* Bin k is read in slot cycles 13 to 15, from frame cycle 29 + 16k.
let slot = 0
while slot < 4
  let w = frame_start + (29 + 16*slot)*cycle
  let e = w + 2*cycle
  meas tran x{$&slot} avg v(vout) from=$&w to=$&e
  print x{$&slot} >> values.txt
  let slot = slot + 1
end
.endc
.end
