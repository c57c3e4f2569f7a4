Tracking time constant and bottom-plate switch delay of sampler_core
.include spice/sampler_core.spice

.param period=6.25n
.param edge=100p
.param width={1.5*period-edge}

* SUPPLIES AND SOURCES
Vdd vdd 0 {vdd}
Vss vss 0 0
* vin steps by 10 mV at 9 ns, while BS_0 and PB_0 are both closed
Vsrc vsrc vss pwl(0 0.6 8.95n 0.6 9.05n 0.61)
Rsrc vsrc vin 100
Vcmsrc vcmsrc vss 0.6
Rcm vcmsrc vcm 100
Xdecap vcm vss cap_cmim w=81.6u l=81.6u

* PHASES
* each edge is centered on its nominal instant
Vphb0 phb0 vss pulse(0 {vdd} {0.5*period-edge/2} {edge} {edge} {width} 1)
Vphb1 phb1 vss pulse(0 {vdd} {2.5*period-edge/2} {edge} {edge} {width} 1)
Vphb2 phb2 vss pulse(0 {vdd} {4.5*period-edge/2} {edge} {edge} {width} 1)
Vphb3 phb3 vss pulse(0 {vdd} {6.5*period-edge/2} {edge} {edge} {width} 1)
Vphi0 phi0 vss pulse(0 {vdd} {1*period-edge/2} {edge} {edge} {width} 1)
Vphi1 phi1 vss pulse(0 {vdd} {3*period-edge/2} {edge} {edge} {width} 1)
Vphi2 phi2 vss pulse(0 {vdd} {5*period-edge/2} {edge} {edge} {width} 1)
Vphi3 phi3 vss pulse(0 {vdd} {7*period-edge/2} {edge} {edge} {width} 1)

* CORE
Xcore vdd vss vin vcm phi0 phi1 phi2 phi3 phb0 phb1 phb2 phb3
+ top0 top1 top2 top3 isl0 isl1 isl2 isl3 sampler_core

* Every hold plate floats at time zero, so the operating point needs them set.
.ic v(top0)=0.6 v(top1)=0.6 v(top2)=0.6 v(top3)=0.6
.ic v(isl0)=0.75 v(isl1)=0.75 v(isl2)=0.75 v(isl3)=0.75

.option method=gear reltol=1e-4
.csparam half_vdd={vdd/2}
.save v(top0) v(isl0) v(vcm) v(phb0) v(xcore.xpb0.g)

.control
set num_threads=1
tran 5p 14n

* TRACKING
* tau is the time from 63 % to 86 % of the settled step, so the slow share of the vcm node is included.
let hold = v(top0) - v(isl0)
let tau_start = -1
let tau_end = -1
let d_before = 0
let d_after = 0
meas tran d_before find hold at=8.9n
meas tran d_after find hold at=12.3n
let level1 = d_before + (d_after - d_before) * (1 - exp(-1))
let level2 = d_before + (d_after - d_before) * (1 - exp(-2))
meas tran tau_start when hold=level1 rise=1 from=8.9n
meas tran tau_end when hold=level2 rise=1 from=8.9n

* PB_0 TURN-OFF
* PB_0 counts as open once its gate is within 0.4 V of vcm, about the device's
* threshold. Node voltages only, because extraction renumbers the devices.
let overdrive = v(xcore.xpb0.g) - v(vcm) - 0.4
let t_clock = -1
let t_off = -1
meas tran t_clock when v(phb0)=half_vdd fall=1
meas tran t_off when overdrive=0 fall=1 from=12n

if (d_after - d_before) > 5m and tau_start > 0 and tau_end > tau_start
  let tau_ps = (tau_end - tau_start) * 1e12
  echo "tau_ps = $&tau_ps"
end
if t_clock > 0 and t_off > t_clock
  let delay_phb0_ps = (t_off - t_clock) * 1e12
  echo "delay_phb0_ps = $&delay_phb0_ps"
end
.endc
.end
