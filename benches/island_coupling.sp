Capacitance from each island of sampler_core to the plates of the bins read before it
.include spice/sampler_core.spice

* SUPPLIES AND LINES
Vdd vdd 0 {vdd}
Vss vss 0 0
Vin vin vss 0.6
Vcm vcm vss 0.6
Vphi0 phi0 vss 0
Vphi1 phi1 vss 0
Vphi2 phi2 vss 0
Vphi3 phi3 vss 0
Vphb0 phb0 vss 0
Vphb1 phb1 vss 0
Vphb2 phb2 vss 0
Vphb3 phb3 vss 0

* PLATES
* Every plate is held at vcm. The control section puts 1 V of AC on the
* plates of the bins read before an island and reads its source's current.
Vtop0 top0 vss dc 0.6 ac 0
Vtop1 top1 vss dc 0.6 ac 0
Vtop2 top2 vss dc 0.6 ac 0
Vtop3 top3 vss dc 0.6 ac 0
Visl0 isl0 vss dc 0.6 ac 0
Visl1 isl1 vss dc 0.6 ac 0
Visl2 isl2 vss dc 0.6 ac 0
Visl3 isl3 vss dc 0.6 ac 0

* CORE
Xcore vdd vss vin vcm phi0 phi1 phi2 phi3 phb0 phb1 phb2 phb3
+ top0 top1 top2 top3 isl0 isl1 isl2 isl3 sampler_core

.control
set num_threads=1

* COUPLING
* Bins are read in the order 0, 1, 2, 3, so island k sees the plates of
* bins 0 to k - 1 step while it still holds. Each analysis is read and then
* destroyed, so that one that fails leaves no plot behind to be read again.
let island1_ff = -1
let island2_ff = -1
let island3_ff = -1
let k = 1
while k < 4
  let j = k - 1
  alter visl{$&j} acmag = 1
  alter vtop{$&j} acmag = 1
  ac lin 1 10meg 10meg
  let current = mag(i(visl{$&k}))
  let f = real(frequency)
  set analysis = $curplot
  setplot const
  let island{$&k}_ff = 1e15*{$analysis}.current/(2*pi*{$analysis}.f)
  destroy $analysis
  let k = k + 1
end

* WORST ISLAND
if island1_ff >= 0 and island2_ff >= 0 and island3_ff >= 0
  let worst = island1_ff
  if island2_ff > worst
    let worst = island2_ff
  end
  if island3_ff > worst
    let worst = island3_ff
  end
  echo "island1_coupling_ff = $&island1_ff"
  echo "island2_coupling_ff = $&island2_ff"
  echo "island3_coupling_ff = $&island3_ff"
  echo "coupling_ff = $&worst"
end
.endc
.end
