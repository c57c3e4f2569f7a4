On-resistance of bootstrap_switch over the input range

* SUPPLIES
Vdd vdd 0 {vdd}
Vss vss 0 0

* SWITCH
Xdut vdd vss in out on bootstrap_switch

* STIMULUS
* on is low for the first nanosecond because the boost capacitor charges only while the switch is open
Von on vss pwl(0 0 1n 0 1.1n {vdd})
Vin in vss pwl(0 0.35 4n 0.35 44n 0.85 46n 0.85)
* out sits 10 mV below in, so the switch current gives Ron directly
Vtest out in -10m

.option method=gear reltol=1e-4
.save v(in) i(Vtest)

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
.endc
.end
