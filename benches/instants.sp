molar-bins sampler, effective sampling instant of each bin
.include spice/sampler_core.spice
* At the default reltol of 1e-3 a mismatch sample's instants moved by up to 3.5 ps with the ramp's
* slope, from integration error alone; at 1e-4 they agree within 0.4 ps.
.options method=gear reltol=1e-4

* TIMING
* Frame cycle n starts where the clock source crosses half the supply at tc(n). The acquisition
* runs as the sequencer's, two input periods of eight cycles, and bin k samples at cycles 2 + 2k
* and 10 + 2k. lo enables change 0.5 ns after a rising edge, hi enables 0.5 ns after a falling one.
.param period=6.25n tr=100p t0=7.25n
.func tc(n) {t0 + n*period}
.func tlo(n) {tc(n) + 0.5n}
.func thi(n) {tc(n) - period/2 + 0.5n}

* INPUT
* Each instant sees a ramp through the level, rising in the first period and falling in the second.
* The ramp starts before the bin's sampling switch closes, because vcm (1 ns) must settle to the
* charging current, and returns to the level 2 ns after the instant, so that the top plate stands at
* the same voltage in both periods when it is released.
* A ramp of 30 mV/ns keeps vin within the input range of 0.4 to 0.8 V over the 6.5 ns lead.
.param level=0.6 slope=30meg lead=6.5n
* source_delay moves the input against the clock, which must move every instant by as much
.param source_delay=0
.func ts(n) {tc(n) + source_delay}
.csparam t0={t0} period={period} slope={slope} tstop={tc(16) + 3.5n}

Vsource vin_source 0 pwl(0 {level}
+ {ts(2) - 8.5n} {level} {ts(2) - 7.5n} {level - lead*slope} {ts(2) - lead} {level - lead*slope} {ts(2) + 1n} {level + 1n*slope} {ts(2) + 2n} {level}
+ {ts(4) - 8.5n} {level} {ts(4) - 7.5n} {level - lead*slope} {ts(4) - lead} {level - lead*slope} {ts(4) + 1n} {level + 1n*slope} {ts(4) + 2n} {level}
+ {ts(6) - 8.5n} {level} {ts(6) - 7.5n} {level - lead*slope} {ts(6) - lead} {level - lead*slope} {ts(6) + 1n} {level + 1n*slope} {ts(6) + 2n} {level}
+ {ts(8) - 8.5n} {level} {ts(8) - 7.5n} {level - lead*slope} {ts(8) - lead} {level - lead*slope} {ts(8) + 1n} {level + 1n*slope} {ts(8) + 2n} {level}
+ {ts(10) - 8.5n} {level} {ts(10) - 7.5n} {level + lead*slope} {ts(10) - lead} {level + lead*slope} {ts(10) + 1n} {level - 1n*slope} {ts(10) + 2n} {level}
+ {ts(12) - 8.5n} {level} {ts(12) - 7.5n} {level + lead*slope} {ts(12) - lead} {level + lead*slope} {ts(12) + 1n} {level - 1n*slope} {ts(12) + 2n} {level}
+ {ts(14) - 8.5n} {level} {ts(14) - 7.5n} {level + lead*slope} {ts(14) - lead} {level + lead*slope} {ts(14) + 1n} {level - 1n*slope} {ts(14) + 2n} {level}
+ {ts(16) - 8.5n} {level} {ts(16) - 7.5n} {level + lead*slope} {ts(16) - lead} {level + lead*slope} {ts(16) + 1n} {level - 1n*slope} {ts(16) + 2n} {level})
Rsource vin_source vin 100

* SUPPLIES AND CLOCK
Vdd vdd 0 {vdd}
Vdd_d vdd_d 0 {vdd}
Vclk clk_source 0 pulse(0 {vdd} {t0 - period - tr/2} {tr} {tr} {period/2 - tr} {period})
Rclk clk_source clk 100
Cwclk clk 0 30f ; estimated wire, as in the channel
Cclk_buf clk_buf 0 50f ; sequencer clock tree

* COMMON MODE
* 10 pF of MIM decoupling, as in the channel
Vcm vcm_source 0 {level}
Rcm vcm_source vcm 100
Xdec0 vcm 0 cap_cmim w=40.8u l=40.8u
Xdec1 vcm 0 cap_cmim w=40.8u l=40.8u
Xdec2 vcm 0 cap_cmim w=40.8u l=40.8u
Xdec3 vcm 0 cap_cmim w=40.8u l=40.8u

* ENABLES
* bottom-plate lines
Vphb_lo0 phb_lo0 0 pwl(0 0
+ {tlo(0)} 0 {tlo(0) + tr} {vdd} {tlo(2)} {vdd} {tlo(2) + tr} 0
+ {tlo(8)} 0 {tlo(8) + tr} {vdd} {tlo(10)} {vdd} {tlo(10) + tr} 0)
Vphb_hi0 phb_hi0 0 pwl(0 0
+ {thi(1)} 0 {thi(1) + tr} {vdd} {thi(2)} {vdd} {thi(2) + tr} 0
+ {thi(9)} 0 {thi(9) + tr} {vdd} {thi(10)} {vdd} {thi(10) + tr} 0)
Vphb_lo1 phb_lo1 0 pwl(0 0
+ {tlo(2)} 0 {tlo(2) + tr} {vdd} {tlo(4)} {vdd} {tlo(4) + tr} 0
+ {tlo(10)} 0 {tlo(10) + tr} {vdd} {tlo(12)} {vdd} {tlo(12) + tr} 0)
Vphb_hi1 phb_hi1 0 pwl(0 0
+ {thi(3)} 0 {thi(3) + tr} {vdd} {thi(4)} {vdd} {thi(4) + tr} 0
+ {thi(11)} 0 {thi(11) + tr} {vdd} {thi(12)} {vdd} {thi(12) + tr} 0)
Vphb_lo2 phb_lo2 0 pwl(0 0
+ {tlo(4)} 0 {tlo(4) + tr} {vdd} {tlo(6)} {vdd} {tlo(6) + tr} 0
+ {tlo(12)} 0 {tlo(12) + tr} {vdd} {tlo(14)} {vdd} {tlo(14) + tr} 0)
Vphb_hi2 phb_hi2 0 pwl(0 0
+ {thi(5)} 0 {thi(5) + tr} {vdd} {thi(6)} {vdd} {thi(6) + tr} 0
+ {thi(13)} 0 {thi(13) + tr} {vdd} {thi(14)} {vdd} {thi(14) + tr} 0)
Vphb_lo3 phb_lo3 0 pwl(0 0
+ {tlo(6)} 0 {tlo(6) + tr} {vdd} {tlo(8)} {vdd} {tlo(8) + tr} 0
+ {tlo(14)} 0 {tlo(14) + tr} {vdd} {tlo(16)} {vdd} {tlo(16) + tr} 0)
Vphb_hi3 phb_hi3 0 pwl(0 0
+ {thi(7)} 0 {thi(7) + tr} {vdd} {thi(8)} {vdd} {thi(8) + tr} 0
+ {thi(15)} 0 {thi(15) + tr} {vdd} {thi(16)} {vdd} {thi(16) + tr} 0)

* tracking lines
Vphi_lo0 phi_lo0 0 pwl(0 0
+ {tlo(1)} 0 {tlo(1) + tr} {vdd} {tlo(2)} {vdd} {tlo(2) + tr} 0
+ {tlo(9)} 0 {tlo(9) + tr} {vdd} {tlo(10)} {vdd} {tlo(10) + tr} 0)
Vphi_hi0 phi_hi0 0 pwl(0 0
+ {thi(1)} 0 {thi(1) + tr} {vdd} {thi(3)} {vdd} {thi(3) + tr} 0
+ {thi(9)} 0 {thi(9) + tr} {vdd} {thi(11)} {vdd} {thi(11) + tr} 0)
Vphi_lo1 phi_lo1 0 pwl(0 0
+ {tlo(3)} 0 {tlo(3) + tr} {vdd} {tlo(4)} {vdd} {tlo(4) + tr} 0
+ {tlo(11)} 0 {tlo(11) + tr} {vdd} {tlo(12)} {vdd} {tlo(12) + tr} 0)
Vphi_hi1 phi_hi1 0 pwl(0 0
+ {thi(3)} 0 {thi(3) + tr} {vdd} {thi(5)} {vdd} {thi(5) + tr} 0
+ {thi(11)} 0 {thi(11) + tr} {vdd} {thi(13)} {vdd} {thi(13) + tr} 0)
Vphi_lo2 phi_lo2 0 pwl(0 0
+ {tlo(5)} 0 {tlo(5) + tr} {vdd} {tlo(6)} {vdd} {tlo(6) + tr} 0
+ {tlo(13)} 0 {tlo(13) + tr} {vdd} {tlo(14)} {vdd} {tlo(14) + tr} 0)
Vphi_hi2 phi_hi2 0 pwl(0 0
+ {thi(5)} 0 {thi(5) + tr} {vdd} {thi(7)} {vdd} {thi(7) + tr} 0
+ {thi(13)} 0 {thi(13) + tr} {vdd} {thi(15)} {vdd} {thi(15) + tr} 0)
Vphi_lo3 phi_lo3 0 pwl(0 0
+ {tlo(7)} 0 {tlo(7) + tr} {vdd} {tlo(8)} {vdd} {tlo(8) + tr} 0
+ {tlo(15)} 0 {tlo(15) + tr} {vdd} {tlo(16)} {vdd} {tlo(16) + tr} 0)
Vphi_hi3 phi_hi3 0 pwl(0 0
+ {thi(7)} 0 {thi(7) + tr} {vdd} {thi(9)} {vdd} {thi(9) + tr} 0
+ {thi(15)} 0 {thi(15) + tr} {vdd} {thi(17)} {vdd} {thi(17) + tr} 0)

* readout lines, all open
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

* PHASES, SAMPLER AND ITS LOAD
Xgen vdd_d 0 clk
+ phb_lo0 phb_lo1 phb_lo2 phb_lo3 phb_hi0 phb_hi1 phb_hi2 phb_hi3
+ phi_lo0 phi_lo1 phi_lo2 phi_lo3 phi_hi0 phi_hi1 phi_hi2 phi_hi3
+ rd_lo0 rd_lo1 rd_lo2 rd_lo3 rd_hi0 rd_hi1 rd_hi2 rd_hi3
+ rst_lo rst_hi
+ clk_buf phb0 phb1 phb2 phb3 phi0 phi1 phi2 phi3 rd0 rd1 rd2 rd3 rst phase_gen

Xcore vdd 0 vin vcm phi0 phi1 phi2 phi3 phb0 phb1 phb2 phb3
+ top0 top1 top2 top3 isl0 isl1 isl2 isl3 sampler_core

* The amplifier holds sum and vout near vcm while the bins sample, so both sit on vcm here.
Xmux vdd 0 top0 top1 top2 top3 isl0 isl1 isl2 isl3 vcm vcm vcm
+ rd0 rd1 rd2 rd3 rst readout_mux

* Every hold plate floats at time zero, so the operating point needs them set.
.ic v(top0)=0.6 v(top1)=0.6 v(top2)=0.6 v(top3)=0.6
.ic v(isl0)=0.6 v(isl1)=0.6 v(isl2)=0.6 v(isl3)=0.6

.control
set num_threads=1
set numdgt=10
save v(top0) v(top1) v(top2) v(top3) v(isl0) v(isl1) v(isl2) v(isl3)
tran 200p $&tstop

* BIN INSTANTS
* Bin k's island floats from its instant on and follows the top plate by the ratio g of the hold
* capacitor to all of the island's capacitance. isl - g*top is then the frozen island charge over
* that capacitance, and the two periods' difference of it gives the instant. g comes from the
* same two periods, from how far the island followed the top plate between two windows 0.7 to
* 1.3 ns and 2.3 to 2.9 ns after the instant, before phb of the next bin closes.
let instants = vector(4)
let failed = 0
foreach k 0 1 2 3
  let first = t0 + (2 + 2*$k)*period
  let second = first + 8*period
  let tops = vector(4)
  let islands = vector(4)
  let n = 0
  foreach period_start $&first $&second
    foreach delay 0.7e-9 2.3e-9
      let from = $period_start + $delay
      let to = from + 0.6e-9
      let top_value = 1e3
      let isl_value = 1e3
      meas tran top_value avg v(top$k) from=$&from to=$&to
      meas tran isl_value avg v(isl$k) from=$&from to=$&to
      if top_value > 10 or isl_value > 10
        let failed = failed + 1
      end
      let tops[n] = top_value
      let islands[n] = isl_value
      let n = n + 1
    end
  end
  let followed = ((islands[1] - islands[3]) - (islands[0] - islands[2]))/((tops[1] - tops[3]) - (tops[0] - tops[2]))
  if followed < 0.8 or followed > 1
    echo "bin $k: island follows its top plate by $&followed"
    let failed = failed + 1
  end
  let frozen = (islands[1] - islands[3]) - followed*(tops[1] - tops[3])
  let instants[$k] = -1e12*frozen/(2*slope*followed)
  * island charge held at the level, which the model bench turns into a pedestal
  let held{$k} = (islands[1] + islands[3] - followed*(tops[1] + tops[3]))/2
  let followed{$k} = followed
end

if failed = 0
  let instant0_ps = instants[0]
  let instant1_ps = instants[1]
  let instant2_ps = instants[2]
  let instant3_ps = instants[3]
  let systematic_skew_ps = vecmax(instants) - vecmin(instants)
  let random_skew_ps = (instants[0] + instants[1] - instants[2] - instants[3])/2
  print instant0_ps instant1_ps instant2_ps instant3_ps
  print systematic_skew_ps random_skew_ps
else
  echo "$&failed measurements failed, no figures printed"
end
.endc
.end
