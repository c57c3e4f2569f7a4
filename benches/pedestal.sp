molar-bins channel, pedestals of the four bins with a DC input
.include spice/sampler_core.spice
.include spice/channel.spice
.include benches/channel_bench.inc
.include build/bench/pedestal.inc
.options method=gear

* reset, one acquisition period and the four readout slots from the clock edge at tschedule
.param tschedule='tclock + 50p + 2*period'
.csparam schedule_start={tschedule}

* INPUT
Vsource vin_source 0 0.6
Rsource vin_source vin 100

.control
set num_threads=1
set numdgt=10
save v(vout)
tran 0.5n 605n

* bin k: vout averaged over cycles 13 to 15 of its slot
let slot = 0
while slot < 4
  let w = schedule_start + (26 + 16*slot + 13)*cycle
  let e = w + 2*cycle
  meas tran x{$&slot} avg v(vout) from=$&w to=$&e
  print x{$&slot} >> values.txt
  let slot = slot + 1
end
.endc
.end
