# molar-bins datasheet

molar-bins is a four-phase bootstrapped sample-and-hold for IHP SG13G2. It samples the emitted-light monitor waveform of an indirect time-of-flight illuminator in four bins 90 degrees apart within one 20 MHz period, and reads the bins out one at a time through one flip-around amplifier. The depth-sensor chip computes phi = atan2(x1 - x3, x0 - x2) from the bins and tracks the driver's phase drift. Nothing is trimmed.

Each bin is held on 0.5 pF of MIM capacitance with bottom-plate sampling. The bottom-plate switch of bin k opens on the rising clock edge that the sequencer names, through one gate and one driver, so the four instants differ by mismatch alone. In the readout the held capacitor is placed between the amplifier's input and output, so the amplifier's offset is common to all bins and the capacitors' mismatch cancels.

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| vdd, vdd_d | 1.08 | 1.2 | 1.32 | V |
| Temperature | -40 | 27 | 85 | C |
| clk | | 160 | | MHz |
| Input (vin), sine around vcm | 0.4 | | 0.8 | V |
| vcm, driven through about 100 ohm | | 0.60 | | V |
| iref, sunk into the IP | | 10 | | uA |
| Load on vout | | 2 | | pF |

## Ports

| Port | Direction | Description |
|---|---|---|
| vdd | supply | analog supply, 1.08 to 1.32 V |
| vdd_d | supply | supply of phase_gen and the sequencer, at vdd |
| vss | supply | ground |
| vin | input | monitor waveform, 0.4 to 0.8 V |
| vcm | input | common-mode reference, 0.60 V, driven through about 100 ohm (decoupled by 10 pF inside) |
| iref | input | 10 uA reference current sunk into the IP |
| clk | input | 160 MHz clock |
| rst_n | input | asynchronous reset, active low |
| run | input | frames run back to back while high; synchronous to clk |
| hold[4:0] | input | extra input periods (0 to 31) between the last sample and the first readout, latched at the frame start; synchronous to clk. A hold of 20 periods is the 1 us hold of the droop row |
| vout | output | held bin, valid while `valid` is high |
| bin[1:0] | output | bin on vout |
| valid | output | vout settled |

run and hold must change only just after a rising edge of clk, as from a register on the same clock.

## Timing

A frame is 80 + 8 hold cycles of clk (T = 6.25 ns), ten input periods with no hold. Frames start only on the boundary of a cycle counter modulo 8 that runs freely from reset, so restarting `run` never moves the phase. The first frame starts on the eighth rising edge after the first one that sees rst_n high, or a multiple of eight edges later.

| Signal | High from (cycle) | Until (cycle) |
|---|---|---|
| phb_k (PB_k closed) | 8p + 2k + 0.5 | 8p + 2k + 2; at p = 1 the sampling instant t_k = 10 + 2k |
| phi_k (BS_k closed) | 8p + 2k + 1 | 8p + 2k + 2.5 |
| rst | the frame start, and 16 + 16k | 16 + 16k + 4 |
| rd_k | 16 + 16k + 4.5 | 16 + 16k + 15.5 |
| valid, bin = k | 16 + 16k + 12 | 16 + 16k + 15.5 |

Here p = 0, 1 are the two acquisition periods and k = 0 to 3 the bins. With a hold of N periods the readout rows move by 8N cycles. Between frames and in hold periods rst stays closed but opens for cycle 4 of every input period, which recharges its boost capacitor.

## Performance

The figures come from `.ci/run` (`make test`) on commit 659d9a1, in a clean clone with an empty HOME on 2026-12-20, read from its `spec/values.csv` and bench logs. Corners are typical (tt, 1.2 V, 27 C), slow (ss, 1.08 V, -40 C, wcs passives) and fast (ff, 1.32 V, 85 C, bcs passives). Mismatch rows take fixed seeds.

The view says what was simulated:

| View | What it is |
|---|---|
| extracted | sampler_core and readout_mux from their layout (Magic extraction, fingers merged back into the schematic's devices), bias, ota and phase_gen from their schematics with junction areas and estimated wire loads, the sequencer as RTL in d_cosim |
| extracted, gates | as extracted, with the sequencer as its synthesised kit cells on transistors |
| core | the extracted sampler_core alone, loaded by the extracted readout_mux |
| model | the real-number model, with parameters from block runs on the extracted view at the same corner and sample |
| RTL | the sequencer's RTL around the model, in Icarus and Verilator |
| routed | the sequencer after the kit's OpenROAD flow, timed at its slow and fast Liberty corners with a 5 % derate |

signoff reports the channel's rows as "met on the schematic", because bias, ota and phase_gen are not drawn.

| Row | Limit | typical | slow | fast | View |
|---|---|---|---|---|---|
| Phase offset from the bench delay at one delay (deg) | at most 2.5 | 1.019 | 1.404 | 0.892 | extracted |
| Phase error at eight delays, corner's mean removed (deg) | at most 0.5 | 0.048 | 0.042 | 0.086 | extracted |
| Mean phase lag (deg) | at most 2.0 | 1.010 | 1.381 | 0.902 | extracted |
| Pedestal mismatch I, sigma of 16 samples (mV) | at most 0.8 | 0.105 | 0.059 | 0.163 | extracted |
| Pedestal mismatch Q, sigma of 16 samples (mV) | at most 0.8 | 0.135 | 0.079 | 0.184 | extracted |
| Pedestal mismatch I of the core alone, sigma of 16 samples (mV) | at most 0.8 | 0.143 | 0.080 | 0.227 | core |
| Pedestal mismatch Q of the core alone, sigma of 16 samples (mV) | at most 0.8 | 0.082 | 0.044 | 0.127 | core |
| Droop over a 1 us hold at 85 C (mV) | at most 2 | | | 0.216 | extracted |
| Phase margin, flip-around with 2 pF (deg) | at least 55 | 77.4 | 77.7 | 75.8 | extracted mux, ota schematic |
| Phase margin, unity-gain reset with 2 pF (deg) | at least 55 | 71.8 | 72.9 | 69.1 | extracted mux, ota schematic |
| Power, sequencer included (mW) | at most 0.6 | 0.402 | | | extracted, gates |
| 99th-percentile phase error over the full circle, worst of 6 samples (deg) | at most 1.0 | 0.160 | 0.121 | 0.205 | model |
| Stretch: the same, against the stretch limit (deg) | at most 0.6 | 0.160 | 0.121 | 0.205 | model |
| Model and transistor phase at 22.5 degrees (deg) | at most 0.3 | 0.003 | 0.014 | 0.051 | extracted and model |
| Stretch: sampled noise with the amplifier, estimate from .noise (uV) | at most 150 | 179.6, missed | 154.8, missed | 207.7, missed | extracted |
| Sequencer bench failures | 0 | 0 | | | RTL |
| Unknown outputs after reset | 0 | 0 | | | RTL (Icarus) |
| Routing and antenna violations and unrouted nets | 0 | 0 | | | routed |
| Worst setup slack, slow and fast with 5 % derate (ns) | at least 0 | 0.320 | | | routed |
| Worst hold slack, slow and fast with 5 % derate (ns) | at least 0 | 0.107 | | | routed |
| Systematic skew of the four sampling instants (ps) | at most 5 | 0.25 | 0.51 | 0.20 | extracted |
| Random skew, sigma of 16 samples (ps) | at most 2 | 0.95 | 1.80 | 0.88 | extracted |
| Reset residual spread over the four slots (mV) | at most 0.3 | 0.081 | 0.032 | 0.068 | extracted |

The last three rows are the project's own, from the design review. The flow's slacks are at its slow corner for setup (1.060 ns at fast) and at its fast corner for hold (0.183 ns at slow). Every row is met except the sampled-noise stretch row, which gates nothing. The readout share of that estimate is the amplifier's noise over the flip-around bandwidth.

| Other figure | typical | slow | fast | View |
|---|---|---|---|---|
| Effective sampling instant of bin 0 from its clock edge (ps) | -146.0 | -198.9 | -134.3 | extracted |
| Pedestal means of I and Q over the 16 samples (mV) | 0.031, -0.119 | 0.010, -0.091 | -0.049, -0.392 | extracted |
| Two frames at one delay after a 45 degree step, difference (deg) | 0.009 | 0.016 | 0.048 | extracted |
| Channel gain from vin to vout | 0.982 | 0.983 | 0.980 | model block run |
| Power on vdd (reference included) and on vdd_d (mW) | 0.220, 0.181 | | | extracted, gates |

A negative instant means that a bin holds the input of that many picoseconds before its clock edge: the tracking lag less the edge delay. The channel's gain of about 0.98 is common to every bin and does not move the phase.

## Error budget

Each source is turned into phase with the 4-bin rule. An error of sigma s in each bin gives sqrt(2) s / 0.4 V radians per axis, a delay d gives 360 f d degrees, and a third harmonic of relative size h3 gives a phase ripple of h3 radians peak. The figures are the fast corner's, the worst for every source but the two skews (slow).

| Source | Measured | Phase (deg) | From |
|---|---|---|---|
| Sampled noise (kT/C and amplifier), per bin | 207.7 uV rms | 0.042 rms | noise |
| Pedestal mismatch, per axis | 0.184 mV sigma | 0.037 rms | pedestal |
| Random sampling skew | 1.80 ps sigma (slow) | 0.013 rms | instants |
| Systematic sampling skew | 0.51 ps (slow) | 0.004 peak | instants |
| Droop between bins read 100 ns apart | 0.216 mV over 1 us | below 0.005 | droop |
| Third harmonic | nl3 = -0.008 per V squared, h3 = 8e-5 | 0.005 peak | model block run |
| Carry through the reset residual | at most 0.0015 of the previous slot | 0.03 mean offset, 0.002 peak | model block run |
| Clock edge to sampling, less tracking lag | -134 ps (bin 0) | 0.90 mean offset | phase, instants |
| Transistor phase error, mean removed, no noise or mismatch | | 0.086 peak | phase |
| Model, every source with mismatch and noise, 99th percentile | | 0.205 | model |

The mean offset is common to every delay and is limited only by the mean-lag row. Noise and pedestal mismatch dominate what remains, and the model's 99th percentile (0.205 degree at fast) holds every source together against the 1.0 degree row.

## Curves

Each plot is made by `scripts/datasheet_plots.tcl` with gnuplot from the run named in its title (`make plots RUN_NAME="..."`).

![Phase error against bench phase](phase_error.png)

The phase bench's eight delays at each corner, extracted view, after removing the corner's mean offset.

![Pedestal histogram](pedestal_histogram.png)

Pedestal mismatch of both axes over the 16 samples of each corner (48 in all), extracted view.

![Loop gain](loop_gain.png)

Loop gain and phase of the amplifier in flip-around and in unity-gain reset with 2 pF, at vout = 0.6 V, extracted mux and schematic amplifier.

![Power split](power_split.png)

Power at typical on vdd (amplifier, bias and reference, switches) and on vdd_d (phase_gen and the sequencer as kit cells), extracted view with the gate netlist.

![sampler_core layout](sampler_core_layout.png)

sampler_core, 119.6 by 361.4 um, drawn by layout/sampler_core.tcl: sixteen 125 fF unit capacitors in common centroid inside a ring of dummies, the sampling switches on the vin side and the bottom-plate switches with their drivers on the vcm side.

![readout_mux layout](readout_mux_layout.png)

readout_mux, 264.8 by 62.0 um, drawn by layout/readout_mux.tcl from the same switch cell.
