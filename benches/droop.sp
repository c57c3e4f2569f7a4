molar-bins channel, one bin read at once and after a 1 us hold
.include spice/sampler_core.spice
.include spice/channel.spice
.include benches/channel_bench.inc
.include build/bench/droop.inc
.options method=gear

* two acquisitions of bin 0 from the clock edge at tschedule, read 12 and 172 cycles after their samples
.param tschedule='tclock + 50p + 2*period'
.csparam schedule_start={tschedule}

* INPUT
* 0.4 V while bin 0 tracks, 0.8 V otherwise, so that the sampling switch holds 0.4 V across it
Vsource vin_source 0 pwl(0 0.8 164n 0.8 165n 0.4 180n 0.4 181n 0.8
+ 352n 0.8 353n 0.4 368n 0.4 369n 0.8)
Rsource vin_source vin 100

.control
set num_threads=1
set numdgt=10
save v(vout)
tran 0.5n 1535n

* vout averaged over cycles 13 to 15 of each readout slot, which starts four cycles before rst opens
let w = schedule_start + (30 + 13)*cycle
let e = w + 2*cycle
meas tran at_once avg v(vout) from=$&w to=$&e
let w = schedule_start + (220 + 13)*cycle
let e = w + 2*cycle
meas tran after_hold avg v(vout) from=$&w to=$&e
let droop_mv = 1000*abs(after_hold - at_once)
print droop_mv
.endc
.end
