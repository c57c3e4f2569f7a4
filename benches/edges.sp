phase_gen edges: sampling-edge delay, skew, supply current and glitches

* TIMING
* Cycle n of the frame rises at tc(n). The bench starts one cycle before the
* second acquisition period (p = 1) and ends after the readout slot of bin 0.
.param per=6.25n tr=100p t0=1n
.param dlo=1n dhi=1n
.param tend={t0 + 26.5*per}
.func tc(n) {t0 + (n - 7)*per}
.func tlo(n) {tc(n) + dlo - tr/2}
.func thi(n) {tc(n) + per/2 + dhi - tr/2}
.csparam per={per} t0={t0} tend={tend} vlevel={vdd}

* SUPPLY AND CLOCK
Vdd_d vdd_d 0 {vdd}
Vclk clk_source 0 PULSE(0 {vdd} {t0 - tr/2} {tr} {tr} {per/2 - tr} {per})
Rclk clk_source clk 100

* DEVICE UNDER TEST
Xdut vdd_d 0 clk
+ phb_lo0 phb_lo1 phb_lo2 phb_lo3 phb_hi0 phb_hi1 phb_hi2 phb_hi3
+ phi_lo0 phi_lo1 phi_lo2 phi_lo3 phi_hi0 phi_hi1 phi_hi2 phi_hi3
+ rd_lo0 rd_lo1 rd_lo2 rd_lo3 rd_hi0 rd_hi1 rd_hi2 rd_hi3
+ rst_lo rst_hi
+ clk_buf phb0 phb1 phb2 phb3 phi0 phi1 phi2 phi3 rd0 rd1 rd2 rd3 rst
+ phase_gen

* LOADS
* Each line carries 20 fF of wire. phb_k drives the sampler's final inverter
* pair (10 fF). A bootstrap_switch on input is taken as 100 fF because it
* sinks its boosted gate when on falls (97 fF measured, 33 fF when on
* rises). phi_k and rst drive one switch, rd_k two, clk_buf the sequencer's
* clock tree.
Cphb0 phb0 0 30f
Cphb1 phb1 0 30f
Cphb2 phb2 0 30f
Cphb3 phb3 0 30f
Cphi0 phi0 0 120f
Cphi1 phi1 0 120f
Cphi2 phi2 0 120f
Cphi3 phi3 0 120f
Crd0 rd0 0 220f
Crd1 rd1 0 220f
Crd2 rd2 0 220f
Crd3 rd3 0 220f
Crst rst 0 120f
Cclk_buf clk_buf 0 50f

* ENABLES, BOTTOM-PLATE LINES
* S_lo changes dlo after a rising edge and S_hi dhi after a falling edge,
* each as one pulse per line for the period p = 1.
Vphb_lo0 phb_lo0 0 PULSE(0 {vdd} {tlo(8)} {tr} {tr} {2*per - tr} {10*tend})
Vphb_lo1 phb_lo1 0 PULSE(0 {vdd} {tlo(10)} {tr} {tr} {2*per - tr} {10*tend})
Vphb_lo2 phb_lo2 0 PULSE(0 {vdd} {tlo(12)} {tr} {tr} {2*per - tr} {10*tend})
Vphb_lo3 phb_lo3 0 PULSE(0 {vdd} {tlo(14)} {tr} {tr} {2*per - tr} {10*tend})
Vphb_hi0 phb_hi0 0 PULSE(0 {vdd} {thi(8)} {tr} {tr} {per - tr} {10*tend})
Vphb_hi1 phb_hi1 0 PULSE(0 {vdd} {thi(10)} {tr} {tr} {per - tr} {10*tend})
Vphb_hi2 phb_hi2 0 PULSE(0 {vdd} {thi(12)} {tr} {tr} {per - tr} {10*tend})
Vphb_hi3 phb_hi3 0 PULSE(0 {vdd} {thi(14)} {tr} {tr} {per - tr} {10*tend})

* ENABLES, TRACKING LINES
Vphi_lo0 phi_lo0 0 PULSE(0 {vdd} {tlo(9)} {tr} {tr} {per - tr} {10*tend})
Vphi_lo1 phi_lo1 0 PULSE(0 {vdd} {tlo(11)} {tr} {tr} {per - tr} {10*tend})
Vphi_lo2 phi_lo2 0 PULSE(0 {vdd} {tlo(13)} {tr} {tr} {per - tr} {10*tend})
Vphi_lo3 phi_lo3 0 PULSE(0 {vdd} {tlo(15)} {tr} {tr} {per - tr} {10*tend})
Vphi_hi0 phi_hi0 0 PULSE(0 {vdd} {thi(8)} {tr} {tr} {2*per - tr} {10*tend})
Vphi_hi1 phi_hi1 0 PULSE(0 {vdd} {thi(10)} {tr} {tr} {2*per - tr} {10*tend})
Vphi_hi2 phi_hi2 0 PULSE(0 {vdd} {thi(12)} {tr} {tr} {2*per - tr} {10*tend})
Vphi_hi3 phi_hi3 0 PULSE(0 {vdd} {thi(14)} {tr} {tr} {2*per - tr} {10*tend})

* ENABLES, READOUT OF BIN 0
* rd_lo2 and rd_lo3 carry a 200 ps settling glitch 0.3 ns after alternate
* rising edges from cycle 10 on, which the edge gates must mask.
Vrd_lo0 rd_lo0 0 PULSE(0 {vdd} {tlo(20)} {tr} {tr} {11*per - tr} {10*tend})
Vrd_lo1 rd_lo1 0 0
Vrd_lo2 rd_lo2 0 PULSE(0 {vdd} {tlo(10) - dlo + 0.3n} {tr} {tr} {0.2n} {2*per})
Vrd_lo3 rd_lo3 0 PULSE(0 {vdd} {tlo(11) - dlo + 0.3n} {tr} {tr} {0.2n} {2*per})
Vrd_hi0 rd_hi0 0 PULSE(0 {vdd} {thi(20)} {tr} {tr} {11*per - tr} {10*tend})
Vrd_hi1 rd_hi1 0 0
Vrd_hi2 rd_hi2 0 0
Vrd_hi3 rd_hi3 0 0
Vrst_lo rst_lo 0 PULSE({vdd} 0 {tlo(20)} {tr} {tr} {12*per - tr} {10*tend})
Vrst_hi rst_hi 0 PULSE({vdd} 0 {thi(19)} {tr} {tr} {12*per - tr} {10*tend})

.option method=gear reltol=1e-4
.tran 5p {tend} 0 20p

.control
set num_threads=1
save v(clk) v(phb0) v(phb1) v(phb2) v(phb3) v(phi0) v(phi1) v(phi2) v(phi3)
+ v(rd0) v(rd1) v(rd2) v(rd3) v(rst) i(Vdd_d)
run

let half = vlevel/2
let failed = 0

* SAMPLING EDGES
* Bin k opens on the rising edge of cycle 10 + 2k.
let delays = vector(4)
foreach k 0 1 2 3
  let start = t0 + (3 + 2*$k)*per - 1n
  let phb_delay$k = -1
  meas tran phb_delay$k trig v(clk) val=$&half rise=1 td=$&start targ v(phb$k) val=$&half fall=1 td=$&start
  if phb_delay$k < 0
    echo "clk to phb$k delay failed"
    let failed = failed + 1
  end
  let delays[$k] = phb_delay$k
end
let skew = vecmax(delays) - vecmin(delays)

* TRACKING EDGE
let start = t0 + 2*per - 1n
let phi_delay = -1
meas tran phi_delay trig v(clk) val=$&half rise=1 td=$&start targ v(phi0) val=$&half rise=1 td=$&start
if phi_delay < 0
  echo "clk to phi0 delay failed"
  let failed = failed + 1
end

* SUPPLY CURRENT
let supply = 1
meas tran supply avg i(Vdd_d) from=0 to=$&tend
if supply > 0
  echo "supply current failed"
  let failed = failed + 1
end

* GLITCHES
* Every line is checked in the windows where it must hold still, from 1.2 ns
* after the edge that set it to the edge that changes it. Edges are in cycles
* after t0, and a line that never moves has both edges at the end.
* A held line must stay within 10 % of the supply from its rail.
compose first values 1.5 3.5 5.5 7.5 2 4 6 8 13.5 26.5 26.5 26.5 13
compose second values 3 5 7 9 3.5 5.5 7.5 9.5 24.5 26.5 26.5 26.5 25
compose initial values 0 0 0 0 0 0 0 0 0 0 0 0 1
let glitches = 0
let edges = vector(4)
let j = 0
foreach node phb0 phb1 phb2 phb3 phi0 phi1 phi2 phi3 rd0 rd1 rd2 rd3 rst
  let edges[0] = 0
  let edges[1] = first[j]
  let edges[2] = second[j]
  let edges[3] = 26.5
  foreach w 0 1 2
    let next = $w + 1
    if edges[next] > edges[$w]
      let from = t0 + edges[$w]*per + 1.2n
      let to = t0 + edges[next]*per
      let inside = (time ge from) * (time le to)
      let expect = initial[j]
      if $w = 1
        let expect = 1 - initial[j]
      end
      if vecmax(inside) < 1
        echo "empty glitch window on $node"
        let failed = failed + 1
      end
      let highest = vecmax(inside * v($node))
      let lowest = vecmin(v($node) + 10*(1 - inside))
      if expect*(vlevel - lowest) + (1 - expect)*highest > 0.1*vlevel
        echo "glitch on $node in window $w"
        let glitches = glitches + 1
      end
    end
  end
  let j = j + 1
end

* FIGURES
if failed = 0
  let value = delays[0]*1e12
  echo "clk_to_phb0_ps = $&value"
  let value = skew*1e12
  echo "phb_skew_ps = $&value"
  let value = phi_delay*1e12
  echo "clk_to_phi0_ps = $&value"
  let value = -supply*1e6
  echo "ivdd_d_ua = $&value"
  echo "glitches = $&glitches"
else
  echo "$&failed measurements failed, no figures printed"
end
.endc

.end
