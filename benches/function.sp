molar-bins whole channel, warm-up frame and one frame at one delay
.include spice/sampler_core.spice
.include spice/channel.spice
.include benches/channel_bench.inc
.include benches/sequencer_rtl.inc
.model sequencer_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/seq/sequencer.vvp"]
.options method=gear reltol=1e-4

* INPUT
* bench delay for 22.5 degrees at the measured frame
.param delay='tframe + 510*period + (22.5 - 90)/(360*freq)'
Bsource vin_source 0 V=0.6 + 0.2*sin(2*pi*freq*(time - delay))
Rsource vin_source vin 100

* carries the delay, in ns, into the control section
Vdelay delay_ns 0 {delay*1e9}

.control
set num_threads=1
set numdgt=10
save v(vdd) v(vout) v(valid) v(vcm) v(xchannel.sum) v(xchannel.phb0) v(delay_ns)
tran 50p 1146n

* logic threshold at half the supply
meas tran supply find v(vdd) at=100n
let half = supply/2

* frame 2: its sampling instant t_0 is the clock edge under the fourth fall of phb0
meas tran phb0_fall when v(xchannel.phb0)=$&half fall=4
let frame1_t0 = 60.05n + 6.25n*floor((phb0_fall - 60.05n)/6.25n)
let frequency = 20e6
let frame1_delay = v(delay_ns)[0]*1n

* bins: vout averaged over two cycles of each valid window
meas tran valid_rise0 when v(valid)=$&half rise=5
meas tran valid_rise1 when v(valid)=$&half rise=6
meas tran valid_rise2 when v(valid)=$&half rise=7
meas tran valid_rise3 when v(valid)=$&half rise=8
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

* reset residual: v(sum) - v(vcm) a tenth of a cycle before rst opens, eight cycles before valid
let w = valid_rise0 - 8.1*6.25n
meas tran residual0 find v(xchannel.sum,vcm) at=$&w
let w = valid_rise1 - 8.1*6.25n
meas tran residual1 find v(xchannel.sum,vcm) at=$&w
let w = valid_rise2 - 8.1*6.25n
meas tran residual2 find v(xchannel.sum,vcm) at=$&w
let w = valid_rise3 - 8.1*6.25n
meas tran residual3 find v(xchannel.sum,vcm) at=$&w
let residual = vector(4)
let residual[0] = residual0
let residual[1] = residual1
let residual[2] = residual2
let residual[3] = residual3
let reset_residual_mv = 1000*vecmax(abs(residual))

print frequency frame1_delay frame1_t0 frame1_x0 frame1_x1 frame1_x2 frame1_x3 > values.txt
print reset_residual_mv
.endc
.end
