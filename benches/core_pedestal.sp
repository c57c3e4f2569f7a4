Pedestals of the drawn sampler core alone, with a DC input
.include spice/sampler_core.spice

* TIMING
* Cycle n of the frame rises at tc(n). The run covers the second acquisition
* period (p = 1) only, because the first one absorbs the previous frame's
* input, which a DC input does not have. Every edge is centred on its instant.
.param period=6.25n edge=100p t0=1n tstep=0.5n
.param width={1.5*period - edge}
.func tc(n) {t0 + (n - 8)*period}
.func start(n) {tc(n) - edge/2}
.csparam t0={t0} period={period} tstep={tstep}

* SUPPLIES AND SOURCES
Vdd vdd 0 {vdd}
Vss vss 0 0
Vsource vin_source vss 0.6
Rsource vin_source vin 100
Vcm_source vcm_source vss 0.6
Rcm vcm_source vcm 100
Xdecap vcm vss cap_cmim w=81.6u l=81.6u

* PHASES
* phb_k closes at cycle 8 + 2k + 0.5 and opens at 8 + 2k + 2, phi_k half a cycle later
Vphb0 phb0_source vss pulse(0 {vdd} {start(8.5)} {edge} {edge} {width} 1)
Vphb1 phb1_source vss pulse(0 {vdd} {start(10.5)} {edge} {edge} {width} 1)
Vphb2 phb2_source vss pulse(0 {vdd} {start(12.5)} {edge} {edge} {width} 1)
Vphb3 phb3_source vss pulse(0 {vdd} {start(14.5)} {edge} {edge} {width} 1)
Vphi0 phi0_source vss pulse(0 {vdd} {start(9)} {edge} {edge} {width} 1)
Vphi1 phi1_source vss pulse(0 {vdd} {start(11)} {edge} {edge} {width} 1)
Vphi2 phi2_source vss pulse(0 {vdd} {start(13)} {edge} {edge} {width} 1)
Vphi3 phi3_source vss pulse(0 {vdd} {start(15)} {edge} {edge} {width} 1)
Rphb0 phb0_source phb0 100
Rphb1 phb1_source phb1 100
Rphb2 phb2_source phb2 100
Rphb3 phb3_source phb3 100
Rphi0 phi0_source phi0 100
Rphi1 phi1_source phi1 100
Rphi2 phi2_source phi2 100
Rphi3 phi3_source phi3 100

* CORE AND ITS LOAD
Xcore vdd vss vin vcm phi0 phi1 phi2 phi3 phb0 phb1 phb2 phb3
+ top0 top1 top2 top3 isl0 isl1 isl2 isl3 sampler_core

* The readout switches stay open. sum and vout sit at vcm, where the amplifier
* holds them during acquisition.
Xmux vdd vss top0 top1 top2 top3 isl0 isl1 isl2 isl3 vcm vcm vcm
+ vss vss vss vss vss readout_mux

* Every hold plate floats at time zero, so the operating point needs them set.
.ic v(top0)=0.6 v(top1)=0.6 v(top2)=0.6 v(top3)=0.6
.ic v(isl0)=0.6 v(isl1)=0.6 v(isl2)=0.6 v(isl3)=0.6

.option method=gear reltol=1e-4
.save v(vin) v(vcm) v(top0) v(top1) v(top2) v(top3) v(isl0) v(isl1) v(isl2) v(isl3)

.control
set num_threads=1
* half a cycle after phi_3 opens
let tend = t0 + 9*period
tran $&tstep $&tend

* PEDESTALS
* p_k is the voltage held on C_k once both its switches are open, less vin - vcm
* at its sampling instant (cycle 10 + 2k).
let k = 0
let valid = 0
while k < 4
  let t_sample = t0 + (2 + 2*k)*period
  let t_hold = tend - 0.1n
  let held = -9
  let vin_k = -9
  let vcm_k = -9
  let across = v(top{$&k}) - v(isl{$&k})
  meas tran held find across at=$&t_hold
  meas tran vin_k find v(vin) at=$&t_sample
  meas tran vcm_k find v(vcm) at=$&t_sample
  if held > -1 and vin_k > 0 and vcm_k > 0
    let p{$&k} = 1e3*(held - (vin_k - vcm_k))
    let valid = valid + 1
  end
  let k = k + 1
end

if valid = 4
  let mismatch_i_mv = (p0 - p2)/sqrt(2)
  let mismatch_q_mv = (p1 - p3)/sqrt(2)
  echo "mismatch_i_mv = $&mismatch_i_mv"
  echo "mismatch_q_mv = $&mismatch_q_mv"
  echo "pedestal0_mv = $&p0"
  echo "pedestal1_mv = $&p1"
  echo "pedestal2_mv = $&p2"
  echo "pedestal3_mv = $&p3"
end
.endc
.end
