molar-bins whole channel, eight delays 45 degrees apart in one transient
.include spice/sampler_core.spice
.include spice/channel.spice
.include benches/channel_bench.inc
.include benches/sequencer_rtl.inc
.model sequencer_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/seq/sequencer.vvp"]
.options method=gear

* The clock starts once the bias has settled after power-up, as in the function bench, and the
* first frame is frame 1.
.param tclock=600n tramp=200n

* INPUT
* Frames: 1 at 22.5 degrees, where a third-harmonic error peaks, 2 and 3 both at 67.5 degrees, then
* the other six delays. Frame 2 is the first after a 45 degree step and frame 3 repeats its delay.
* Each step is made in the readout of the frame before, 40 cycles into it.
.param frame_length='80*period'
.param tau_base='tframe + 10*period - 90/(360*freq)'
.param tau0='tau_base + 22.5/(360*freq)'  tau1='tau_base + 67.5/(360*freq)'
.param tau2='tau_base + 112.5/(360*freq)' tau3='tau_base + 157.5/(360*freq)'
.param tau4='tau_base + 202.5/(360*freq)' tau5='tau_base + 247.5/(360*freq)'
.param tau6='tau_base + 292.5/(360*freq)' tau7='tau_base + 337.5/(360*freq)'
.param step2='tframe + 40*period' step4='step2 + 2*frame_length' step5='step4 + frame_length'
.param step6='step5 + frame_length' step7='step6 + frame_length' step8='step7 + frame_length'
.param step9='step8 + frame_length'
* the delay in ns, stepped between frames; a PWL source takes parameters, a B-source pwl() does not
Vdelay delay_ns 0 pwl(0 {tau0*1e9} {step2} {tau0*1e9} {step2 + 1n} {tau1*1e9}
+ {step4} {tau1*1e9} {step4 + 1n} {tau2*1e9} {step5} {tau2*1e9} {step5 + 1n} {tau3*1e9}
+ {step6} {tau3*1e9} {step6 + 1n} {tau4*1e9} {step7} {tau4*1e9} {step7 + 1n} {tau5*1e9}
+ {step8} {tau5*1e9} {step8 + 1n} {tau6*1e9} {step9} {tau6*1e9} {step9 + 1n} {tau7*1e9})
Bsource vin_source 0 V=0.6 + 0.2*sin(2*pi*freq*(time - v(delay_ns)*1e-9))
Rsource vin_source vin 100

.csparam tau0={tau0} tau1={tau1} tau2={tau2} tau3={tau3} tau4={tau4} tau5={tau5} tau6={tau6} tau7={tau7}
.csparam first_frame={tframe}

.control
set num_threads=1
* ngspice forces trtol to 1 for the XSPICE sequencer; restore the default for the analog nodes
set xtrtol=7
set numdgt=10
save v(vout) v(valid) v(vcm) v(xchannel.phb0)
tran 0.5n 5161n

let frequency = 20e6
let frames = 8
print frequency frames > values.txt
let vcm_spread = 0

* frames 1 to 9 of the transient; frame 3, the repeat of frame 2's delay, is written as repeat_
let n = 1
while n <= 9
  let row = n - (n ge 3)
  set name = "frame{$&row}"
  if n = 3
    set name = repeat
  end
  let index = row - 1
  let tau = tau0*(index eq 0) + tau1*(index eq 1) + tau2*(index eq 2) + tau3*(index eq 3)
  let tau = tau + tau4*(index eq 4) + tau5*(index eq 5) + tau6*(index eq 6) + tau7*(index eq 7)

  * t_0: the clock edge under phb0's fall in the second acquisition period. Edges are counted from
  * the frame's start, because the bridges can leave a spurious edge at time 0.
  let start = first_frame + (n - 1)*80*6.25n
  meas tran phb0_fall_{$&n} when v(xchannel.phb0)=$&half fall=2 from=$&start
  let {$name}_t0 = edge0 + cycle*floor((phb0_fall_{$&n} - edge0)/cycle)
  let {$name}_delay = tau
  print {$name}_delay {$name}_t0 >> values.txt

  * v(vcm) at each sampling instant
  let k = 0
  while k < 4
    let t = {$name}_t0 + 2*k*6.25n
    meas tran vcm_{$&n}_{$&k} find v(vcm) at=$&t
    let vcm_now = vcm_{$&n}_{$&k}
    if k = 0
      let vcm_low = vcm_now
      let vcm_high = vcm_now
    end
    let vcm_low = vcm_low*(vcm_low le vcm_now) + vcm_now*(vcm_now lt vcm_low)
    let vcm_high = vcm_high*(vcm_high ge vcm_now) + vcm_now*(vcm_now gt vcm_high)
    let k = k + 1
  end
  let spread = vcm_high - vcm_low
  let vcm_spread = vcm_spread*(vcm_spread ge spread) + spread*(spread gt vcm_spread)

  * bins: vout averaged over two cycles of each valid window
  let k = 0
  while k < 4
    let rise = k + 1
    meas tran valid_rise_{$&n}_{$&k} when v(valid)=$&half rise=$&rise from=$&start
    let w = valid_rise_{$&n}_{$&k} + 6.25n
    let e = valid_rise_{$&n}_{$&k} + 18.75n
    meas tran {$name}_x{$&k} avg v(vout) from=$&w to=$&e
    print {$name}_x{$&k} >> values.txt
    let k = k + 1
  end
  let n = n + 1
end

let vcm_spread_uv = 1e6*vcm_spread
print vcm_spread_uv
.endc
.end
