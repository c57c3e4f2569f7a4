molar-bins sampled noise estimate from .noise, tracking and readout
.include spice/sampler_core.spice
.param vcm_bench=0.6 on_track=1 on_read=0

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
* bin 0 tracking, or bin 0 in flip-around readout; the others stay open
Vtrack track 0 {vdd*on_track}
Vread read 0 {vdd*on_read}

Xbias vdd 0 iref nbias bias
Xota vdd 0 vcm sum vout nbias ota
Xcore vdd 0 vin vcm track 0 0 0 track 0 0 0 top0 top1 top2 top3 isl0 isl1 isl2 isl3 sampler_core
Xmux vdd 0 top0 top1 top2 top3 isl0 isl1 isl2 isl3 sum vout vcm read 0 0 0 track readout_mux
Cload vout 0 2p

* The summing node has no DC path in readout. 1 Tohm sets it and adds no noise in the band.
Rdc vout sum 1T noisy=0

* The boost nodes of the open switches float at DC, and at slow the operating point fails
* without a path. 1 Tohm from every node gives them one.
.options rshunt=1e12

.control
set num_threads=1
set numdgt=10

* charge noise on the hold capacitor while bin 0 tracks
noise v(top0,isl0) vsource dec 20 1k 100g

* output noise while bin 0 is read
alterparam on_track=0
alterparam on_read=1
reset
noise v(vout) vsource dec 20 1k 100g

* noise2 holds the tracking integral, the current plot the readout one
let track_uv = 1e6*noise2.onoise_total
let read_uv = 1e6*onoise_total
let sampled_noise_uv = sqrt(track_uv^2 + read_uv^2)
echo "noise figures are estimates from .noise"
print track_uv read_uv sampled_noise_uv
.endc
.end
