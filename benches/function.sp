molar-bins whole channel, one frame at one delay after the bias settles
.include spice/sampler_core.spice
.include spice/channel.spice
.include benches/channel_bench.inc
.include benches/sequencer_rtl.inc
.model sequencer_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/seq/sequencer.vvp"]
.options method=gear

* The clock starts once the bias has settled after power-up, and frame 1 is measured. Its slot 0
* follows a reset of 20 cycles, as it does in back-to-back frames.
.param tclock=600n tramp=200n

* INPUT
* bench delay for 22.5 degrees at the measured frame
.param delay='tframe + 10*period + (22.5 - 90)/(360*freq)'
Bsource vin_source 0 V=0.6 + 0.2*sin(2*pi*freq*(time - delay))
Rsource vin_source vin 100

.csparam delay_s={delay} frame_start={tframe}

.control
set num_threads=1
* ngspice forces trtol to 1 for the XSPICE sequencer; restore the default for the analog nodes
set xtrtol=7
set numdgt=10
save v(vout) v(valid) v(vcm) v(xchannel.sum) v(xchannel.phb0)
tran 0.5n 1161n

* Frame 1: its sampling instant t_0 is the clock edge under phb0's second fall in the frame.
* Edges are counted from the frame's start, because the bridges can leave a spurious edge at time 0.
meas tran phb0_fall when v(xchannel.phb0)=$&half fall=2 from=$&frame_start
let frame1_t0 = edge0 + cycle*floor((phb0_fall - edge0)/cycle)
let frame1_delay = delay_s
let frequency = 20e6

* bins: vout averaged over two cycles of each valid window
meas tran valid_rise0 when v(valid)=$&half rise=1 from=$&frame_start
meas tran valid_rise1 when v(valid)=$&half rise=2 from=$&frame_start
meas tran valid_rise2 when v(valid)=$&half rise=3 from=$&frame_start
meas tran valid_rise3 when v(valid)=$&half rise=4 from=$&frame_start
let w = valid_rise0 + 6.25n
let e = valid_rise0 + 18.75n
meas tran frame1_x0 avg v(vout) from=$&w to=$&e
let w = valid_rise1 + 6.25n
let e = valid_rise1 + 18.75n
meas tran frame1_x1 avg v(vout) from=$&w to=$&e
let w = valid_rise2 + 6.25n
let e = valid_rise2 + 18.75n
meas tran frame1_x2 avg v(vout) from=$&w to=$&e
let w = valid_rise3 + 6.25n
let e = valid_rise3 + 18.75n
meas tran frame1_x3 avg v(vout) from=$&w to=$&e

* reset residual: v(sum) - v(vcm) a quarter cycle before rst opens at cycle 20 + 16k of frame 1
let sum_error = v(xchannel.sum) - v(vcm)
let w = frame_start + 19.75*cycle
meas tran residual0 find sum_error at=$&w
let w = frame_start + 35.75*cycle
meas tran residual1 find sum_error at=$&w
let w = frame_start + 51.75*cycle
meas tran residual2 find sum_error at=$&w
let w = frame_start + 67.75*cycle
meas tran residual3 find sum_error at=$&w
let residual = vector(4)
let residual[0] = residual0
let residual[1] = residual1
let residual[2] = residual2
let residual[3] = residual3
let reset_residual_mv = 1000*vecmax(abs(residual))
let reset_spread_mv = 1000*(vecmax(residual) - vecmin(residual))

print frequency frame1_delay frame1_t0 frame1_x0 frame1_x1 frame1_x2 frame1_x3 > values.txt
print reset_residual_mv reset_spread_mv
.endc
.end
