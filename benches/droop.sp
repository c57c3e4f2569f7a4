molar-bins channel, bin 0 read after a 1 us hold and at once
.include spice/sampler_core.spice
.include spice/channel.spice
.include benches/channel_bench.inc
.include benches/sequencer_cosim.inc
.model sequencer_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/seq/sequencer.vvp"]
.options method=gear

* TIMING
* Frame 1 runs with a hold of 20 periods (1 us) and frame 2 with none. rst_n is released between
* clock edges, so frame 1 starts on the edge at tframe. Bin 0 is read after the hold first, because
* the bias is still settling after power-up for the first few hundred nanoseconds.
.param trelease=40n
.param tframe='tclock + 50p + 10*period'
.param tframe2='tframe + 240*period'
.func frame1(n) {tframe + n*period}
.func frame2(n) {tframe2 + n*period}

* CONTROL
* hold changes from 20 to 0 just after a rising edge in frame 1, and frame 2 latches it
Vrst rst_n 0 pwl(0 0 {trelease} 0 {trelease + 100p} {vdd})
Vrun run 0 {vdd}
Vhold_low hold_low 0 0
Vhold_high hold_high 0 pwl(0 {vdd} {frame1(40) + 0.5n} {vdd} {frame1(40) + 0.6n} 0)

Xsequencer clk_buf rst_n run hold_high hold_low hold_high hold_low hold_low
+ phb_lo0 phb_lo1 phb_lo2 phb_lo3 phb_hi0 phb_hi1 phb_hi2 phb_hi3
+ phi_lo0 phi_lo1 phi_lo2 phi_lo3 phi_hi0 phi_hi1 phi_hi2 phi_hi3
+ rd_lo0 rd_lo1 rd_lo2 rd_lo3 rd_hi0 rd_hi1 rd_hi2 rd_hi3
+ rst_lo rst_hi bin1 bin0 valid sequencer_rtl

* INPUT
* 0.4 V while bin 0 tracks in the second acquisition period (cycles 9 to 10), 0.8 V otherwise,
* so that the sampling switch holds 0.4 V across it
Vsource vin_source 0 pwl(0 0.8
+ {frame1(8.5)} 0.8 {frame1(8.5) + 1n} 0.4 {frame1(10.5)} 0.4 {frame1(10.5) + 1n} 0.8
+ {frame2(8.5)} 0.8 {frame2(8.5) + 1n} 0.4 {frame2(10.5)} 0.4 {frame2(10.5) + 1n} 0.8)
Rsource vin_source vin 100

* bin 0 is read in slot cycles 13 to 15, frame cycle 189 after the hold and 29 with none
.csparam after_hold_start={frame1(189)} at_once_start={frame2(29)} tstop={frame2(31) + 1n}

.control
set num_threads=1
* ngspice forces trtol to 1 for the XSPICE sequencer; restore the default for the analog nodes
set xtrtol=7
set numdgt=10
save v(vout) v(valid)
tran 1n $&tstop

* The readout must sit where the frame timing puts it: valid rises just after the edge a cycle
* before each window, first after the hold and fifth in frame 2.
meas tran valid_hold when v(valid)=$&half rise=1
meas tran valid_once when v(valid)=$&half rise=5
let misplaced_hold = abs(valid_hold + cycle - after_hold_start)
let misplaced_once = abs(valid_once + cycle - at_once_start)

let e = at_once_start + 2*cycle
meas tran at_once avg v(vout) from=$&at_once_start to=$&e
let e = after_hold_start + 2*cycle
meas tran after_hold avg v(vout) from=$&after_hold_start to=$&e
let droop_mv = 1000*abs(after_hold - at_once)
print at_once after_hold
if misplaced_hold < cycle/4 and misplaced_once < cycle/4
  print droop_mv
else
  echo "readout windows off the frame, no figure printed"
end
.endc
.end
