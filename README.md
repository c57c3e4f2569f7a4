# molar-bins

molar-bins is a four-phase bootstrapped sample-and-hold on IHP SG13G2 (sg13_lv devices, 1.08 to 1.32 V, -40 to 85 C). It samples the emitted-light monitor waveform of an indirect time-of-flight illuminator in four bins 90 degrees apart within one 20 MHz period, holds them on 0.5 pF MIM capacitors with bottom-plate sampling, and reads them out one at a time through one flip-around amplifier. The depth-sensor chip computes phi = atan2(x1 - x3, x0 - x2) from the bins (the 4-bin rule in "Study and Design of Integrated Laser Diode Driver for 3D-Depth Sensing Applications", Appendix A.3.3) and tracks the driver's phase drift. Matching between bins is what the design is built around, and nothing is trimmed.

```
 vin ──┬──────────┬──────────┬──────────┐
     [BS0]      [BS1]      [BS2]      [BS3]      bootstrapped NMOS, phi_k
       │ top0     │ top1     │ top2     │ top3
      ═╪═ C0     ═╪═ C1     ═╪═ C2     ═╪═ C3    0.5 pF cap_cmim, 4 x 125 fF each
       │ isl0     │ isl1     │ isl2     │ isl3     islands (MIM top plate)
 vcm ─[PB0]──────[PB1]──────[PB2]──────[PB3]      bootstrapped NMOS, phb_k (sampling edge)
  ═ 10 pF
            readout_mux: isl_k -rd_k- sum, top_k -rd_k- vout, sum -rst- vout
                         sum -> ota(-), vcm -> ota(+), ota out = vout (2 pF next stage)
 clk ─> phase_gen (one gate per line, no flip-flop) <─ sequencer enables (lo, hi per line)
```

## Results

Every row of the specification is met at every corner, except the sampled-noise stretch row, which gates nothing. `signoff run signoff/sampler_core.toml` and `signoff run signoff/molar_bins.toml` both end SIGNOFF PASS in `.ci/run` on commit 659d9a1, and all four planted faults are caught. [doc/datasheet.md](doc/datasheet.md) holds the table of every row at each corner with its view, the error budget and the main curves, all from that run.

sampler_core and readout_mux are drawn (layout/) and every bench simulates their extracted netlist, with each multi-finger device merged back into one instance of the schematic's width and finger count. bias, ota and phase_gen are simulated from their schematics with junction areas. signoff calls every channel row "met on the schematic" because those three blocks are not drawn.

| Row (limit) | typical | slow | fast |
|---|---|---|---|
| Phase error at eight delays, mean removed (at most 0.5 deg) | 0.048 | 0.042 | 0.086 |
| Mean phase lag (at most 2.0 deg) | 1.010 | 1.381 | 0.902 |
| Pedestal mismatch I and Q, sigma of 16 samples (at most 0.8 mV) | 0.105, 0.135 | 0.059, 0.079 | 0.163, 0.184 |
| Model, 99th-percentile phase error, worst of 6 samples (at most 1.0 deg) | 0.160 | 0.121 | 0.205 |
| Model and transistor phase at 22.5 degrees (at most 0.3 deg) | 0.003 | 0.014 | 0.051 |
| Stretch: sampled noise, estimate from .noise (at most 150 uV) | 179.6, missed | 154.8, missed | 207.7, missed |

The planted faults are a Miller capacitor drawn as one hold unit cell (caught by the reset phase margin row), bin 2's bottom-plate line drawn with the tracking lines' edge gate (caught by the systematic skew row; on a patched copy it moves bin 2's instant by 334 ps and the model's p99 at typical from 0.109 to 0.670 degree), an island tab on the wrong strap in the core's layout (caught by LVS), and an inclusive bound on the sequencer's phb window (caught by the sequencer bench).

![sampler_core, drawn by layout/sampler_core.tcl](doc/sampler_core_layout.png)

The core (119.6 by 361.4 um) holds the sixteen 125 fF unit capacitors in common centroid inside a ring of twenty dummies tied to vss, the four sampling switches in a row on the vin side and the four bottom-plate switches with their drivers on the vcm side, in bin order 0 1 3 2 so that opposite bins mirror each other. Islands run on TopMetal2 at equal length between vss lines. The readout mux (264.8 by 62.0 um) is drawn by layout/readout_mux.tcl from the same switch cell.

## Use

```
make          # builds every netlist, the sequencer, the drawn blocks and their extraction, then runs the whole channel at typical and prints four bins and a phase
make test     # everything CI runs: the Tcl, sequencer and model tests, signoff run on the drawn blocks' configurations and the channel's, and the datasheet plots into build/plots
make flow     # the kit's OpenROAD flow on the sequencer, in build/flow
make plots RUN_NAME="..."   # the datasheet plots in doc/, from the signoff run in build/signoff/molar_bins
make crossed  # block benches at crossed corners, outside CI
make picture  # the layout pictures in doc/
```

`signoff` is a required tool. It judges the project and builds nothing. The last line of `signoff run` is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

Also needed, from the machine image: ngspice 45 with the kit's OSDI models, xschem, Magic, KLayout, Icarus Verilog 13, Verilator 5, Yosys with read_slang, OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME` (default `/opt/orfs/flow`), tclsh with tcltest, and the IHP SG13G2 kit under `$PDK_ROOT` (default `/opt/pdk`). gnuplot comes from Debian's packages. `.ci/run` installs the Debian packages it uses and checks for the rest.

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

## CPU time

Each simulation runs on one thread, and signoff runs eight at a time. The table gives the time of each run in the `.ci/run` on commit 659d9a1 on 8 cores, from its run folders. Runs go eight at once on eight cores, so the wall time of a run is its CPU time.

| Bench | Runs in CI | Per run | In all |
|---|---|---|---|
| pedestal (frame 1 after a 600 ns start) | 48 | 83 s | 66.4 min |
| instants | 51 | 49 s | 41.6 min |
| phase (5.1 us, ten frames) | 3 | 12.3 min | 36.8 min |
| model (block runs and the full circle) | 18 | 117 s | 35.1 min |
| power (0.6 us, sequencer as kit cells) | 1 | 10.1 min | 10.1 min |
| agreement (block runs, frame 1 of the channel, the model at one delay) | 3 | 185 s | 9.3 min |
| function (1.1 us, two frames) | 3 | 142 s | 7.1 min |
| core_pedestal | 48 | 6.5 s | 5.2 min |
| droop (hold 20, then hold 0) | 1 | 4.4 min | 4.4 min |
| flow (the kit's OpenROAD flow on 2 threads, wall time) | 1 | 103 s | 1.7 min |
| sequencer (Icarus and Verilator, with the Verilator build) | 1 | 14 s | 0.2 min |
| noise | 3 | 12 s | 0.6 min |
| loop, reset | 4 | 2 s or less | 0.1 min |
| the three faults of the channel's configuration (instants at three corners, loop, sequencer) | | 80 s of wall time | |

That whole `.ci/run` took 220 CPU-minutes (user time of the run and its children) and 30.1 minutes of wall time on 8 cores, against the 240 CPU-minutes and 35 minutes asked for. The last run, on commit 4bec76c (the model testbenches' shared module and the plot script's axis), gave the same value for every row and took 218 CPU-minutes and 29.9 minutes. The run before it, on commit fcf1310, took 251 CPU-minutes and 34.5 minutes, with the noise bench's boost transients at a 10 ps step and the agreement bench running the function bench's warm-up frame. Under full load a run takes up to 40 % longer than alone, so totals move by a tenth or more between runs. Two targets of the plan's budget are missed: a pedestal run takes 83 s against 60 s, because the frame alone is 87 clock cycles of the whole channel, and a sampling-instant run takes 49 s against 12 s, because it needs reltol 1e-4 (see the design notes).

## Layout of the repository

| Path | Contents |
|---|---|
| `xschem/` | leaf blocks: bias, ota, bootstrap_switch, readout_switch, readout_mux, phase_gen (with sample_gate and edge_gate) |
| `spice/` | sampler_core, channel and molar_bins, hand-written above the leaf blocks |
| `rtl/`, `tb/` | the sequencer, its frame test, the self-checking sequencer bench around the model and the reset test |
| `model/` | the real-number channel model and its full-circle runner |
| `flow/` | the OpenROAD flow of the sequencer, its constraints and its final timing script |
| `layout/` | Magic Tcl scripts of the drawn blocks (sampler_core, readout_mux, bias, ota, phase_gen), their shared helpers and row generator, and the switch cell |
| `benches/` | ngspice decks, their post script, the sequencer's d_cosim wrapper, and the model and agreement benches with their block runs |
| `tcl/molar/` | phase and pedestal arithmetic used by the post script |
| `tests/` | tcltest cases of that arithmetic, of the readout fit and of the model, with their input files in `tests/cases/`, and the planted faults in `tests/faults/` |
| `scripts/` | Yosys script, gate netlist to SPICE, finger merge of the extracted netlists, layout pictures, datasheet plots, crossed corners |
| `signoff/` | sign-off configurations of the channel and of each drawn block (sampler_core with readout_mux, bias, ota, phase_gen), the locked limits, the corners shared by the blocks without locked limits, and the pending list |
| `doc/` | datasheet, design notes and the design review table |
