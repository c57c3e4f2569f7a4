On-resistance of bootstrap_switch and readout_switch over the input range

* SUPPLIES
Vdd vdd 0 {vdd}
Vss vss 0 0

* SWITCHES
* readout_switch is boosted from vcm, as the island switches are
Xdut vdd vss in out on bootstrap_switch
Xisland vdd vss vcm in island on readout_switch
Vcm vcm vss 0.6

* STIMULUS
* on is low for the first nanosecond because the boost capacitor charges only while the switch is open
Von on vss pwl(0 0 1n 0 1.1n {vdd})
Vin in vss pwl(0 0.35 4n 0.35 44n 0.85 46n 0.85)
* out sits 10 mV below in, so the switch current gives Ron directly
Vtest out in -10m
Vtest_island island in -10m

.option method=gear reltol=1e-4
.save v(in) v(out) v(xdut.g) i(Vtest) i(Vtest_island)

.control
set num_threads=1
tran 10p 46n

let ron = 0.01 / i(Vtest)
let ron_max = -1
let ron_min = -1
meas tran ron_max max ron from=5n to=44n
meas tran ron_min min ron from=5n to=44n

if ron_max > 0 and ron_min > 0
  let ron_max_ohm = ron_max
  let ron_min_ohm = ron_min
  echo "ron_max_ohm = $&ron_max_ohm"
  echo "ron_min_ohm = $&ron_min_ohm"
end

* Gate oxide of the boosted cell, from its gate to the lower channel end (out), closing edge included.
* The reset switch is this cell with vout on its input, so this stands for its oxide too.
let gate_oxide = v(xdut.g) - v(out)
let oxide_max = -1
meas tran oxide_max max gate_oxide from=1n to=44n
if oxide_max > 0
  let gate_oxide_v = oxide_max
  echo "gate_oxide_v = $&gate_oxide_v"
end

* The island switch has sum, near vcm, at one end and the island at the other, which sits below
* vcm once its top plate has stepped down, so its window ends at 0.70 V.
let ron_island = 0.01 / i(Vtest_island)
let island_max = -1
meas tran island_max max ron_island from=5n to=32n
if island_max > 0
  let island_ron_max_ohm = island_max
  echo "island_ron_max_ohm = $&island_ron_max_ohm"
end
.endc
.end
