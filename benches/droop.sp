molar-bins channel, one bin read at once and after a 1 us hold
.include spice/sampler_core.spice
.include spice/channel.spice
.include benches/channel_bench.inc
.include build/bench/droop.inc
.options method=gear

* two acquisitions of bin 0 from the clock edge at tschedule, read 10 and 170 cycles after each
.param tschedule='tclock + 50p + 8*period'

* INPUT
* 0.4 V while bin 0 tracks, 0.8 V otherwise, so that the sampling switch holds 0.4 V across it
Vsource vin_source 0 pwl(0 0.8 110n 0.8 111n 0.4 128n 0.4 129n 0.8
+ 298n 0.8 299n 0.4 315n 0.4 316n 0.8)
Rsource vin_source vin 100

.control
set num_threads=1
set numdgt=10
save v(vout)
tran 0.5n 1460n

* vout averaged over cycles 13 to 15 of each readout slot
let w = 110.05n + (10 + 13)*6.25n
let e = w + 2*6.25n
meas tran at_once avg v(vout) from=$&w to=$&e
let w = 110.05n + (200 + 13)*6.25n
let e = w + 2*6.25n
meas tran after_hold avg v(vout) from=$&w to=$&e
let droop_mv = 1000*abs(after_hold - at_once)
print droop_mv
.endc
.end
