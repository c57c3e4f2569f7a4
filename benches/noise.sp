molar-bins sampled noise estimate from .noise, tracking, reset and readout
.include spice/sampler_core.spice
.param vcm_bench=0.6 on_track=1 on_reset=0 on_read=0 held=0 probe=0 sum_probe=0
.param boost_bs0=0 boost_pb0=0 boost_rst=0 boost_out0=0 boost_isl0=0

* SUPPLIES AND REFERENCES
Vdd vdd 0 {vdd}
Iref 0 iref 10u
Vcm vcm_source 0 {vcm_bench}
Rcm vcm_source vcm 100
Xdec0 vcm 0 cap_cmim w=40.8u l=40.8u
Xdec1 vcm 0 cap_cmim w=40.8u l=40.8u
Xdec2 vcm 0 cap_cmim w=40.8u l=40.8u
Xdec3 vcm 0 cap_cmim w=40.8u l=40.8u
Vsource vin_source 0 dc 0.6 ac 1
Rsource vin_source vin 100

* SWITCH CONTROLS
* Bin 0 tracks (with rst closed), rst alone is closed, or bin 0 is read in flip-around; the
* others stay open.
* The transient that charges the boost capacitors starts from open switches and closes them at
* 20 ns, so its operating point must see the lines low; the .noise runs see them at their DC value.
Vtrack track 0 dc {vdd*on_track*held} pwl(0 0 20n 0 20.2n {vdd*on_track})
Vread read 0 dc {vdd*on_read*held} pwl(0 0 20n 0 20.2n {vdd*on_read})
Vreset rst_line 0 dc {vdd*(on_track + on_reset)*held} pwl(0 0 20n 0 20.2n {vdd*(on_track + on_reset)})

Xbias vdd 0 iref nbias bias
Xota vdd 0 vcm sum vout nbias ota
Xcore vdd 0 vin vcm track 0 0 0 track 0 0 0 top0 top1 top2 top3 isl0 isl1 isl2 isl3 sampler_core
Xmux vdd 0 top0 top1 top2 top3 isl0 isl1 isl2 isl3 sum vout vcm read 0 0 0 rst_line readout_mux
Cload vout 0 2p

* The summing node has no DC path in readout, so a noiseless 30 Mohm sets it. It must stay far
* under rshunt, or the divider it makes with the shunt on sum puts vout at twice vcm and rails
* the amplifier, and it must carry the leakage into sum at 85 C (0.35 nA) with little offset.
* Below its pole on the hold capacitor (about 10 kHz) the noise gain is 1 instead of 1/beta,
* so the readout share is a few percent low there.
Rdc vout sum 30meg noisy=0

* BOOST HOLD
* A closed bootstrapped switch has no DC operating point of its own: the charge on its boost
* capacitor comes from the switching history, and at DC its gate leaks down to about vdd, which
* at slow leaves the switch barely on. In the .noise runs each closed switch therefore keeps the
* boost voltage that a transient of the same corner left across its capacitor (ct to cb), held
* by a noiseless 10 kohm. At AC the hold only parallels the boost capacitor, which the switch
* already relies on to make its gate follow its input.
.if (held == 1 && on_track == 1)
Vhold_bs0 xcore.xbs0.ct boost_bs0 {boost_bs0}
Rhold_bs0 boost_bs0 xcore.xbs0.cb 10k noisy=0
Vhold_pb0 xcore.xpb0.ct boost_pb0 {boost_pb0}
Rhold_pb0 boost_pb0 xcore.xpb0.cb 10k noisy=0
.endif
.if (held == 1 && on_track + on_reset == 1)
Vhold_rst xmux.xrst.ct boost_rst {boost_rst}
Rhold_rst boost_rst xmux.xrst.cb 10k noisy=0
.endif
.if (held == 1 && on_read == 1)
Vhold_out0 xmux.xout0.ct boost_out0 {boost_out0}
Rhold_out0 boost_out0 xmux.xout0.cb 10k noisy=0
Vhold_isl0 xmux.xisl0.ct boost_isl0 {boost_isl0}
Rhold_isl0 boost_isl0 xmux.xisl0.cb 10k noisy=0
.endif

* The boost nodes of the open switches float at DC, and at slow the operating point fails
* without a path. 1 Tohm from every node gives them one.
.options rshunt=1e12

* HOLD NODE AND SUMMING NODE
* temperature, and probes for the nodes' capacitance with every switch open
Btemp temp_c 0 V=temper
Iprobe isl0 top0 dc 0 ac {probe}
Isum_probe 0 sum dc 0 ac {sum_probe}
.csparam supply={vdd}

.control
set num_threads=1
set numdgt=10
setplot const
let bad = 0
let boost_bs0 = 0
let boost_pb0 = 0
let boost_rst = 0
let boost_out0 = 0
let boost_isl0 = 0
let drive_bs0 = 0
let drive_pb0 = 0
let drive_rst = 0
let drive_reset = 0
let drive_out0 = 0
let drive_isl0 = 0
let temp_k = 0
let node_f = 0
let sum_f = 0
let track_uv = 0
let reset_sum_uv = 0
let read_uv = 0
let level_error = 1

* TRACKING BOOST VOLTAGES
alterparam held=0
alterparam on_track=1
alterparam on_read=0
reset
* The boost transients only charge the closed switches' boost capacitors. A 100 ps step moves the
* estimate by less than 0.1 uV from a 10 ps one at every corner, and the run falls from about 60
* to 15 CPU-seconds.
tran 100p 60n
let boost = v(xcore.xbs0.ct) - v(xcore.xbs0.cb)
meas tran boost_bs0 find boost at=59n
let boost = v(xcore.xpb0.ct) - v(xcore.xpb0.cb)
meas tran boost_pb0 find boost at=59n
let boost = v(xmux.xrst.ct) - v(xmux.xrst.cb)
meas tran boost_rst find boost at=59n
let const.boost_bs0 = boost_bs0
let const.boost_pb0 = boost_pb0
let const.boost_rst = boost_rst

* READOUT BOOST VOLTAGES
alterparam on_track=0
alterparam on_read=1
reset
tran 100p 60n
let boost = v(xmux.xout0.ct) - v(xmux.xout0.cb)
meas tran boost_out0 find boost at=59n
let boost = v(xmux.xisl0.ct) - v(xmux.xisl0.cb)
meas tran boost_isl0 find boost at=59n
let const.boost_out0 = boost_out0
let const.boost_isl0 = boost_isl0
setplot const

* A failed meas leaves the vector unset or zero; a boost under half the supply is no boost.
foreach name boost_bs0 boost_pb0 boost_rst boost_out0 boost_isl0
  if $name < 0.5*supply
    echo $name is not a boost
    let bad = 1
  end
end

* HOLD NODE CAPACITANCE
alterparam held=1
alterparam on_track=0
alterparam on_read=0
alterparam probe=1
reset
ac lin 1 10meg 10meg
let const.node_f = imag(1/v(top0,isl0))/(2*pi*10e6)
alterparam probe=0

* SUMMING NODE CAPACITANCE
* Taken at 1 GHz, where the amplifier's gain from sum to vout is well under one, so that the
* reset switch's overlap to vout is not multiplied by it. From 10 MHz to 10 GHz the figure
* moves by about 10 % at typical.
alterparam sum_probe=1
reset
ac lin 1 1g 1g
let const.sum_f = imag(1/v(sum))/(2*pi*1e9)
alterparam sum_probe=0

* TRACKING NOISE
setplot const
alterparam held=1
alterparam on_track=1
alterparam on_read=0
alterparam boost_bs0=$&boost_bs0
alterparam boost_pb0=$&boost_pb0
alterparam boost_rst=$&boost_rst
reset
op
let const.drive_bs0 = v(xcore.xbs0.g) - v(vin)
let const.drive_pb0 = v(xcore.xpb0.g) - v(vcm)
let const.drive_rst = v(xmux.xrst.g) - v(vout)
let const.temp_k = v(temp_c) + 273.15
noise v(top0,isl0) vsource dec 20 1k 100g
let const.track_uv = 1e6*onoise_total

* RESET NOISE
* When rst opens, sum keeps the unity-gain reset's noise on its own capacitance, and the readout
* moves that charge onto the hold capacitor. The .noise run of the readout cannot see it.
alterparam on_track=0
alterparam on_reset=1
setplot const
reset
op
let const.drive_reset = v(xmux.xrst.g) - v(vout)
noise v(sum) vsource dec 20 1k 100g
let const.reset_sum_uv = 1e6*onoise_total
alterparam on_reset=0

* READOUT NOISE
alterparam on_track=0
alterparam on_read=1
setplot const
alterparam boost_out0=$&boost_out0
alterparam boost_isl0=$&boost_isl0
reset
op
let const.level_error = abs(v(vout) - v(vcm))
let const.drive_out0 = v(xmux.xout0.g) - v(top0)
let const.drive_isl0 = v(xmux.xisl0.g) - v(vcm)
noise v(vout) vsource dec 20 1k 100g
let const.read_uv = 1e6*onoise_total

* FIGURES
* Every closed switch must be on with its boost, or the tracking share falls short of kT/C.
setplot const
* The node's own capacitance sets kT/C; the wire and switch loads add about 3 % to the capacitor.
let ktc_uv = 1e6*sqrt(1.380649e-23*temp_k/node_f)
let reset_uv = reset_sum_uv*sum_f/node_f
let ktcsum_uv = 1e6*sqrt(1.380649e-23*temp_k*sum_f)/node_f
let sampled_noise_uv = sqrt(track_uv^2 + reset_uv^2 + read_uv^2)
let drive_min = min(min(min(drive_bs0, drive_pb0), min(drive_rst, drive_reset)), min(drive_out0, drive_isl0))
if drive_min < 0.5*supply
  echo a closed switch is barely on: gate drive $&drive_min V
  let bad = 1
end
if level_error > 0.03
  echo readout: vout is $&level_error V off vcm
  let bad = 1
end
if track_uv < ktc_uv
  echo tracking share $&track_uv uV is below kT/C $&ktc_uv uV
  let bad = 1
end
if reset_uv < ktcsum_uv
  echo reset share $&reset_uv uV is below sqrt(kT Csum)/C $&ktcsum_uv uV
  let bad = 1
end
echo "noise figures are estimates from .noise"
print boost_bs0 boost_pb0 boost_rst boost_out0 boost_isl0
print drive_bs0 drive_pb0 drive_rst drive_reset drive_out0 drive_isl0
print node_f sum_f temp_k
if bad = 0
  print ktc_uv ktcsum_uv track_uv reset_uv read_uv sampled_noise_uv
end
.endc
.end
