phase_gen sampling edges into the drawn core: clock-to-phb delay of each bin and their spread

* TIMING
* Cycle n rises at tc(n). As in an acquisition period, bin k's bottom-plate line is high from
* the falling edge of cycle 2k to the rising edge of cycle 2k + 2, so each line falls alone.
* lo enables change dlo after a rising edge, hi enables dhi after a falling one.
.param per=6.25n tr=100p t0=2n
.param dlo=1n dhi=1n
.func tc(n) {t0 + n*per}
.func tlo(n) {tc(n) + dlo - tr/2}
.func thi(n) {tc(n) + per/2 + dhi - tr/2}
.param tend={tc(8) + 1.5n}
.csparam per={per} t0={t0} tend={tend} vlevel={vdd}

* SUPPLIES AND CLOCK
Vdd vdd 0 {vdd}
Vdd_d vdd_d 0 {vdd}
Vclk clk_source 0 PULSE(0 {vdd} {t0 - tr/2} {tr} {tr} {per/2 - tr} {per})
Rclk clk_source clk 100
Cwclk clk 0 30f ; estimated wire, as in the channel
Cclk_buf clk_buf 0 50f ; sequencer clock tree

* DEVICE UNDER TEST
Xgen vdd_d 0 clk
+ phb_lo0 phb_lo1 phb_lo2 phb_lo3 phb_hi0 phb_hi1 phb_hi2 phb_hi3
+ phi_lo0 phi_lo1 phi_lo2 phi_lo3 phi_hi0 phi_hi1 phi_hi2 phi_hi3
+ rd_lo0 rd_lo1 rd_lo2 rd_lo3 rd_hi0 rd_hi1 rd_hi2 rd_hi3
+ rst_lo rst_hi
+ clk_buf phb0 phb1 phb2 phb3 phi0 phi1 phi2 phi3 rd0 rd1 rd2 rd3 rst
+ phase_gen

* LOADS
* The drawn core takes the phb and phi lines, with vin and vcm at 0.6 V through 100 ohm and
* the channel's 10 pF on vcm. The read and reset lines stay low here and carry their switches'
* gate load as in the edges bench.
Xcore vdd 0 vin vcm phi0 phi1 phi2 phi3 phb0 phb1 phb2 phb3
+ top0 top1 top2 top3 isl0 isl1 isl2 isl3 sampler_core
Vin vin_source 0 0.6
Rin vin_source vin 100
Vcm vcm_source 0 0.6
Rcm vcm_source vcm 100
Xdec0 vcm 0 cap_cmim w=40.8u l=40.8u
Xdec1 vcm 0 cap_cmim w=40.8u l=40.8u
Xdec2 vcm 0 cap_cmim w=40.8u l=40.8u
Xdec3 vcm 0 cap_cmim w=40.8u l=40.8u
Crd0 rd0 0 220f
Crd1 rd1 0 220f
Crd2 rd2 0 220f
Crd3 rd3 0 220f
Crst rst 0 120f

* Every hold plate floats at time zero, so the operating point needs them set.
.ic v(top0)=0.6 v(top1)=0.6 v(top2)=0.6 v(top3)=0.6
.ic v(isl0)=0.6 v(isl1)=0.6 v(isl2)=0.6 v(isl3)=0.6

* ENABLES
Vphb_lo0 phb_lo0 0 PULSE(0 {vdd} {tlo(0)} {tr} {tr} {2*per - tr} {10*tend})
Vphb_lo1 phb_lo1 0 PULSE(0 {vdd} {tlo(2)} {tr} {tr} {2*per - tr} {10*tend})
Vphb_lo2 phb_lo2 0 PULSE(0 {vdd} {tlo(4)} {tr} {tr} {2*per - tr} {10*tend})
Vphb_lo3 phb_lo3 0 PULSE(0 {vdd} {tlo(6)} {tr} {tr} {2*per - tr} {10*tend})
Vphb_hi0 phb_hi0 0 PULSE(0 {vdd} {thi(0)} {tr} {tr} {per - tr} {10*tend})
Vphb_hi1 phb_hi1 0 PULSE(0 {vdd} {thi(2)} {tr} {tr} {per - tr} {10*tend})
Vphb_hi2 phb_hi2 0 PULSE(0 {vdd} {thi(4)} {tr} {tr} {per - tr} {10*tend})
Vphb_hi3 phb_hi3 0 PULSE(0 {vdd} {thi(6)} {tr} {tr} {per - tr} {10*tend})
Vphi_lo0 phi_lo0 0 0
Vphi_lo1 phi_lo1 0 0
Vphi_lo2 phi_lo2 0 0
Vphi_lo3 phi_lo3 0 0
Vphi_hi0 phi_hi0 0 0
Vphi_hi1 phi_hi1 0 0
Vphi_hi2 phi_hi2 0 0
Vphi_hi3 phi_hi3 0 0
Vrd_lo0 rd_lo0 0 0
Vrd_lo1 rd_lo1 0 0
Vrd_lo2 rd_lo2 0 0
Vrd_lo3 rd_lo3 0 0
Vrd_hi0 rd_hi0 0 0
Vrd_hi1 rd_hi1 0 0
Vrd_hi2 rd_hi2 0 0
Vrd_hi3 rd_hi3 0 0
Vrst_lo rst_lo 0 0
Vrst_hi rst_hi 0 0

.option method=gear reltol=1e-4
.tran 5p {tend} 0 20p

.control
set num_threads=1
save v(clk) v(phb0) v(phb1) v(phb2) v(phb3)
run

let half = vlevel/2
let failed = 0

* SAMPLING EDGES
* Each line must stand high before its edge, and fall on the rising edge of cycle 2k + 2.
let delays = vector(4)
foreach k 0 1 2 3
  let edge = t0 + (2 + 2*$k)*per
  let from = edge - per/2 + 1.2n
  let start = edge - 1n
  let high = -1
  meas tran high min v(phb$k) from=$&from to=$&edge
  if high < 0.9*vlevel
    echo "phb$k is not high before its edge"
    let failed = failed + 1
  end
  let delay = -1
  meas tran delay trig v(clk) val=$&half rise=1 td=$&start targ v(phb$k) val=$&half fall=1 td=$&start
  if delay le 0 or delay ge 1n
    echo "clk to phb$k delay failed"
    let failed = failed + 1
  end
  let delays[$k] = delay
end

* FIGURES
if failed = 0
  let clk_to_phb0_ps = delays[0]*1e12
  let clk_to_phb1_ps = delays[1]*1e12
  let clk_to_phb2_ps = delays[2]*1e12
  let clk_to_phb3_ps = delays[3]*1e12
  let phb_skew_ps = (vecmax(delays) - vecmin(delays))*1e12
  print clk_to_phb0_ps clk_to_phb1_ps clk_to_phb2_ps clk_to_phb3_ps
  print phb_skew_ps
else
  echo "$&failed measurements failed, no figures printed"
end
.endc

.end
