molar-bins channel, pedestals of the four bins with a DC input, second frame
.include spice/sampler_core.spice
.include spice/channel.spice
.include benches/channel_bench.inc
.include benches/sequencer_rtl.inc
.model sequencer_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/seq/sequencer.vvp"]

* ngspice's truncation-error control ignores charge below chgtol (1e-14 C by default), more than
* the whole charge that rst's turn-off leaves on sum (about 6 fC). At the default, I at slow moved
* by 0.08 mV with reltol halved.
.options method=gear chgtol=1e-16

* INPUT
Vsource vin_source 0 0.6
Rsource vin_source vin 100

* The clock starts once the bias has settled after power-up. With the clock at 25 ns, frame 1's
* bins came 0.3 to 1.4 mV off those of frame 2, because 10 uA takes about half a microsecond to
* charge the mirror gates.
* The supplies ramp over 200 ns, because at slow one mismatch sample stopped with 'timestep too
* small' 13 ns into the 20 ns ramp of the other benches.
* Frame 2 is read, because at fast frame 1 still carries up to 0.3 mV per bin of start-up.
* Bin k is read in slot cycles 13 to 15, from frame cycle 29 + 16k.
.param tclock=600n tramp=200n
.csparam frame_start={tframe + 80*period} tstop={tframe + 159*period + 1n}

.control
set num_threads=1
* ngspice forces trtol to 1 for the XSPICE sequencer; restore the default for the analog nodes
set xtrtol=7
set numdgt=10
save v(vout)
tran 1n $&tstop

let slot = 0
while slot < 4
  let w = frame_start + (29 + 16*slot)*cycle
  let e = w + 2*cycle
  meas tran x{$&slot} avg v(vout) from=$&w to=$&e
  print x{$&slot} >> values.txt
  let slot = slot + 1
end
.endc
.end
