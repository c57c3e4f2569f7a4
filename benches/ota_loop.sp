ota loop gain alone, in flip-around with its hold capacitor and in unity-gain reset
.param vcm=0.6
.param config=1 vout_set=0.6 vac=1 iac=0

* SUPPLY AND REFERENCES
* The 10 uA reference is a Norton source with 20 Mohm and 0.5 pF.
Vsupply vdd 0 {vdd}
Vmeter_ota vdd vdd_ota 0
Iref 0 iref 10u
Rref iref 0 20meg
Cref iref 0 0.5p
Vcm_source vcm_drive 0 {vcm}
Rcm vcm_drive vcm 100
Xcm_decap vcm 0 cap_cmim w=40.8u l=40.8u

* BLOCKS UNDER TEST
Xbias vdd 0 iref nbias bias
Xota vdd_ota 0 vcm sum vout nbias ota
Xload vout 0 cap_cmim w=36.5u l=36.5u

* LOOP PROBE
Vinj fb vout dc 0 ac {vac}
Iinj 0 fb dc 0 ac {iac}

* FEEDBACK
* Flip-around: the 0.5 pF hold capacitor, MIM plate on sum. Reset: fb on sum.
.if (config == 1)
Xhold sum fb cap_cmim w=9.1u l=9.1u m=4
.else
Rreset fb sum 1m
.endif

* OUTPUT LEVEL
* 100 Mohm to a level source sets vout in flip-around, with its pole near 3 kHz.
Rset_out vout sum 1e8
Rset_ref sum vset 1e8
Vset vset 0 {2*vcm - vout_set}

.control
set num_threads=1
save vout sum fb i(vinj) i(vmeter_ota)

setplot const
let margin = vector(4)
let crossing = vector(4)
let iota = 0
let bad = 0
let index = 0

* FLIP-AROUND AT THREE LEVELS, THEN RESET
foreach level 0.4 0.6 0.8 0.6
  if index < 3
    alterparam config=1
  else
    alterparam config=2
  end
  alterparam vout_set=$level
  alterparam vac=1
  alterparam iac=0
  reset
  op
  let level_error = abs(v(vout) - $level)
  if index = 3
    let level_error = abs(v(vout) - v(sum))
  end
  if level_error > 0.03
    echo case $&index: vout $&v(vout) is off its level
    let const.bad = 1
  end
  if index = 1
    let const.iota = i(vmeter_ota)*1e6
  end

  * voltage injection, then current injection
  ac dec 40 10 2g
  let voltage_return = -v(vout)/v(fb)
  set voltage_plot = $curplot
  alterparam vac=0
  alterparam iac=1
  reset
  ac dec 40 10 2g
  let current_return = i(vinj)/(1 - i(vinj))
  let tv = {$voltage_plot}.voltage_return
  let loop_gain = (tv*current_return - 1)/(tv + current_return + 2)
  let loop_db = db(loop_gain)
  let loop_phase = 180/pi*cph(loop_gain)

  let unity_hz = -1
  meas ac unity_hz when loop_db=0 fall=1
  let phase_at_unity = -1000
  if unity_hz > 0
    meas ac phase_at_unity find loop_phase at=$&unity_hz
  end
  if phase_at_unity < -999
    echo case $&index: no unity-gain crossing
    let const.bad = 1
  end
  let const.margin[index] = 180 + phase_at_unity
  let const.crossing[index] = unity_hz/1e6
  let const.index = index + 1
end

* FIGURES
setplot const
if bad = 0
  let pm_worst = min(margin[0], min(margin[1], margin[2]))
  let pm_reset = margin[3]
  let pm_0p4 = margin[0]
  let pm_0p6 = margin[1]
  let pm_0p8 = margin[2]
  let flip_mhz = crossing[1]
  let reset_mhz = crossing[3]
  echo phase_margin_deg = $&pm_worst
  echo reset_margin_deg = $&pm_reset
  echo pm_flip_0p4 = $&pm_0p4
  echo pm_flip_0p6 = $&pm_0p6
  echo pm_flip_0p8 = $&pm_0p8
  echo flip_unity_mhz = $&flip_mhz
  echo reset_unity_mhz = $&reset_mhz
  echo iota_ua = $&iota
end
.endc
.end
