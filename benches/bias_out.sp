bias output current into the amplifier's tail and sink, and its start-up
.param vcm=0.6 config=1 tramp=20n

* SUPPLY AND REFERENCE
* The host's 10 uA reference is a Norton source with 20 Mohm and 0.5 pF, and it
* ramps with the supply.
Vsupply vdd 0 dc {vdd} pwl(0 0 {tramp} {vdd})
Vmeter_ota vdd vdd_ota 0
Iref 0 iref dc 10u pwl(0 0 {tramp} 10u)
Rref iref 0 20meg
Cref iref 0 0.5p
Vcm_source vcm_drive 0 {vcm}
Rcm vcm_drive vcm 100
Xcm_decap vcm 0 cap_cmim w=40.8u l=40.8u

* BIAS AND ITS LOADS
Xbias vdd 0 iref nbias bias
Cwire nbias 0 50f ; estimated channel wire to the amplifier, as in the channel

* In unity gain the supply current of the amplifier is tail plus sink. With
* its positive input 0.2 V low and vout held at vcm, M6 is off and vout's
* source takes the sink current alone at the same drain voltage.
.if (config == 1)
Xota vdd_ota 0 vcm vout vout nbias ota
.else
Xota vdd_ota 0 low vcm vout nbias ota
Vlow low 0 {vcm - 0.2}
Vhold vout_hold 0 {vcm}
Vmeter_sink vout_hold vout 0
.endif
Xload vout 0 cap_cmim w=36.5u l=36.5u

.control
set num_threads=1
save vout vcm nbias i(vmeter_ota)
setplot const
let total = 0
let sink = 0
let level_error = 1
let nbias_v = 0

* SUPPLY CURRENT IN UNITY GAIN
op
let const.total = i(vmeter_ota)*1e6
let const.level_error = abs(v(vout) - v(vcm))
let const.nbias_v = v(nbias)

* SINK ALONE
alterparam config=2
reset
op
let const.sink = i(vmeter_sink)*1e6

* START-UP FROM THE SUPPLY RAMP
alterparam config=1
reset
tran 0.5n 1u
let supply_ua = i(vmeter_ota)*1e6
let error = abs(supply_ua/const.total - 1)
let settled = -1
meas tran settled when error=0.01 cross=last
let late = 0
meas tran late avg supply_ua from=0.9u to=1u

* FIGURES
let bad = 0
if settled < 0
  echo start-up: the supply current never came within 1 % of its operating point
  let bad = 1
end
if const.level_error > 0.01
  echo vout is $&const.level_error V off vcm in unity gain
  let bad = 1
end
if abs(late/const.total - 1) > 0.002
  echo the supply current at 1 us is $&late uA against $&const.total uA at the operating point
  let bad = 1
end
if bad = 0
  let tail = const.total - const.sink
  let startup = settled*1e9
  echo tail_ua = $&tail
  echo sink_ua = $&const.sink
  echo total_ua = $&const.total
  echo nbias_v = $&const.nbias_v
  echo startup_ns = $&startup
end
.endc
.end
