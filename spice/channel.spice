.subckt channel vdd vdd_d vss vin vcm iref clk clk_buf
+ phb_lo0 phb_lo1 phb_lo2 phb_lo3 phb_hi0 phb_hi1 phb_hi2 phb_hi3
+ phi_lo0 phi_lo1 phi_lo2 phi_lo3 phi_hi0 phi_hi1 phi_hi2 phi_hi3
+ rd_lo0 rd_lo1 rd_lo2 rd_lo3 rd_hi0 rd_hi1 rd_hi2 rd_hi3
+ rst_lo rst_hi vout

* BIAS AND AMPLIFIER
Xbias vdd vss iref nbias bias
Xota vdd vss vcm sum vout nbias ota

* SAMPLER
Xcore vdd vss vin vcm phi0 phi1 phi2 phi3 phb0 phb1 phb2 phb3
+ top0 top1 top2 top3 isl0 isl1 isl2 isl3 sampler_core

* READOUT
Xmux vdd vss top0 top1 top2 top3 isl0 isl1 isl2 isl3 sum vout vcm
+ rd0 rd1 rd2 rd3 rst readout_mux

* PHASES
Xgen vdd_d vss clk
+ phb_lo0 phb_lo1 phb_lo2 phb_lo3 phb_hi0 phb_hi1 phb_hi2 phb_hi3
+ phi_lo0 phi_lo1 phi_lo2 phi_lo3 phi_hi0 phi_hi1 phi_hi2 phi_hi3
+ rd_lo0 rd_lo1 rd_lo2 rd_lo3 rd_hi0 rd_hi1 rd_hi2 rd_hi3
+ rst_lo rst_hi
+ clk_buf phb0 phb1 phb2 phb3 phi0 phi1 phi2 phi3 rd0 rd1 rd2 rd3 rst phase_gen

* VCM DECOUPLING
* 10 pF in four MIM blocks of 2.5 pF, with the bench's 100 ohm a 1 ns time constant
Xdec0 vcm vss cap_cmim w=40.8u l=40.8u
Xdec1 vcm vss cap_cmim w=40.8u l=40.8u
Xdec2 vcm vss cap_cmim w=40.8u l=40.8u
Xdec3 vcm vss cap_cmim w=40.8u l=40.8u

* WIRE LOADS
Cwclk clk vss 30f ; estimated wire, until drawn
Cwiref iref vss 50f ; estimated wire, until drawn
Cwnbias nbias vss 50f ; estimated wire, until drawn

.ends channel
