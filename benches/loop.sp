ota loop gain in flip-around readout and unity-gain reset
.param vcm=0.6
.param config=1 vout_set=0.6 vac=1 iac=0

* SUPPLY AND REFERENCE
vsupply vdd 0 {vdd}
vmeter_bias vdd vdd_bias 0
vmeter_ota vdd vdd_ota 0
iref vdd iref 10u
vcm_source vcm_drive 0 {vcm}
rcm_source vcm_drive vcm 100
xcm_decap vcm 0 cap_cmim w=81.6u l=81.6u m=1

* BLOCKS UNDER TEST
xbias vdd_bias 0 iref nbias bias
xota vdd_ota 0 vcm sum vout nbias ota
xload vout 0 cap_cmim w=36.5u l=36.5u m=1

* LOOP PROBE
vinj fb vout dc 0 ac {vac}
iinj 0 fb dc 0 ac {iac}

* FEEDBACK PATH
* A closed bootstrapped switch cannot be simulated at a DC operating point, because the charge on
* its boost capacitor is set by the switching history. Closed switches are therefore rppd
* stand-ins at their worst on-resistance (150 ohm for the 12 um cell, 1 kohm for the island
* switch), and open switches are the real 12 um cell, which puts more capacitance on sum than
* the 2 um island switch.
xhold island top cap_cmim w=9.1u l=9.1u m=4
.if (config == 1)
xswitch_out fb top 0 rppd w=2u l=0.885u m=1 b=0
xswitch_island island sum 0 rppd w=2u l=5.9u m=1 b=0
xswitch_reset vdd 0 fb sum 0 bootstrap_switch
.else
xswitch_out vdd 0 fb top 0 bootstrap_switch
xswitch_island vdd 0 island sum 0 bootstrap_switch
xswitch_reset fb sum 0 rppd w=2u l=0.885u m=1 b=0
.endif

* OUTPUT LEVEL SETTING
* 100 Mohm instead of 1 Tohm, because leakage into sum at 85 C moved vout by 20 mV.
* The pole is near 3 kHz, far below the loop crossover.
rset_out vout sum 1e8
rset_ref sum vset 1e8
vset_source vset 0 {2*vcm - vout_set}

* ESTIMATED WIRE LOADS
csum sum 0 50f
ctop top 0 20f

.control
set num_threads=1
set wr_singlescale
save vout sum fb i(vinj) i(vmeter_ota) i(vmeter_bias)

* RESULTS
setplot const
let margin = vector(4)
let a0_reset = 0
let gbw_reset = 0
let iota = 0
let ibias = 0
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
    let const.ibias = (i(vmeter_bias) + @iref[current])*1e6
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

  * curves for the datasheet, flip-around at 0.6 V and reset
  if index = 1
    wrdata loop_flip.txt loop_db loop_phase
  end
  if index = 3
    wrdata loop_reset.txt loop_db loop_phase
  end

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

  if index = 3
    let low_db = -1000
    meas ac low_db find loop_db at=100
    let mhz_db = -1000
    meas ac mhz_db find loop_db at=1e6
    if low_db < -999
      let const.bad = 1
    end
    if mhz_db < -999
      let const.bad = 1
    end
    let const.a0_reset = low_db
    let const.gbw_reset = 10^(mhz_db/20)
  end
  let const.index = index + 1
end

* FIGURES
setplot const
if bad = 0
  let pm_0p4 = margin[0]
  let pm_0p6 = margin[1]
  let pm_0p8 = margin[2]
  let pm_reset = margin[3]
  let pm_worst = min(margin[0], min(margin[1], margin[2]))
  echo phase_margin_deg = $&pm_worst
  echo reset_margin_deg = $&pm_reset
  echo pm_flip_0p4 = $&pm_0p4
  echo pm_flip_0p6 = $&pm_0p6
  echo pm_flip_0p8 = $&pm_0p8
  echo a0_db = $&a0_reset
  echo gbw_mhz = $&gbw_reset
  echo iota_ua = $&iota
  echo ibias_ua = $&ibias
end
.endc
.end
