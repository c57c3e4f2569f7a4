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

sampler_core and readout_mux are drawn (layout/) and every bench simulates their extracted netlist, with each multi-finger device merged back into one instance of the schematic's width and finger count. bias, ota and phase_gen are simulated from their schematics with junction areas. signoff calls every channel row "met on the schematic" because those three blocks are not drawn. The figures come from `.ci/run` (`make test`) on commit a8ddcd6, in a clean clone with an empty HOME on 2026-12-20, read from its report, values and bench logs, unless a line names another run. An earlier run on commit d957ac6 gave the same values for every row.

| Row (limit) | typical | slow | fast | Bench |
|---|---|---|---|---|
| Main function: phase offset at one delay (at most 2.5 deg) | 0.94 | 1.29 | 0.85 | function |
| Phase error at eight delays, mean removed (at most 0.5 deg) | 0.049 | 0.043 | 0.078 | phase |
| Mean phase lag (at most 2.0 deg) | 0.93 | 1.27 | 0.85 | phase |
| Pedestal mismatch I, sigma of 16 samples (at most 0.8 mV) | 0.119 | 0.062 | 0.186 | pedestal |
| Pedestal mismatch Q, sigma of 16 samples (at most 0.8 mV) | 0.165 | 0.062 | 0.168 | pedestal |
| Drawn core alone, pedestal I, sigma of 16 samples (at most 0.8 mV) | 0.143 | 0.080 | 0.227 | core_pedestal |
| Drawn core alone, pedestal Q, sigma of 16 samples (at most 0.8 mV) | 0.082 | 0.044 | 0.127 | core_pedestal |
| Droop over 1 us at 85 C (at most 2 mV) | | | 0.158 | droop |
| Phase margin, flip-around with 2 pF (at least 55 deg) | 77.4 | 77.7 | 75.8 | loop |
| Phase margin, unity-gain reset with 2 pF (at least 55 deg) | 71.8 | 72.9 | 69.1 | loop |
| Power, sequencer included (at most 0.6 mW) | 0.402 | | | power |
| Reset residual spread over the four slots (project row, at most 0.3 mV) | 0.081 | 0.032 | 0.068 | function |
| Systematic skew of the sampling instants (project row, at most 5 ps) | 0.23 | 0.33 | 0.23 | instants |
| Random skew, sigma of 16 samples (project row, at most 2 ps) | 1.24 | **2.02, missed** | 1.14 | instants |
| Stretch: sampled noise, estimate from .noise (at most 150 uV) | 179.6, missed | 154.8, missed | 207.6, missed | noise |

The drawn core's rows come from `signoff run signoff/sampler_core.toml` in the same run, which also found both layouts clean in the kit's KLayout deck and matching in LVS (SIGNOFF PASS). The random skew at slow is on the pending list. The noise figures miss the stretch row at every corner, since the bench now holds its closed switches fully on (see the design notes). The model's rows and the logic rows are not built yet and are on the pending list.

| Figure | typical | slow | fast | Bench |
|---|---|---|---|---|
| Pedestal axes I and Q, mean of the 16 samples (mV) | 0.016, -0.193 | 0.008, -0.092 | -0.041, -0.387 | pedestal |
| Drawn core alone, I and Q, mean of the 16 samples (mV) | -0.136, -0.059 | -0.096, -0.045 | -0.235, -0.117 | core_pedestal |
| Effective sampling instant of bin 0 from the clock edge (ps) | -135.6 | -185.0 | -124.3 | instants |
| v(sum) - v(vcm) before rst opens, worst slot (mV) | 1.12 | 0.70 | 1.47 | function |
| Two frames after a 45 degree step, difference (deg) | 0.031 | 0.011 | 0.056 | phase |
| v(vcm) spread over the four sampling instants (mV) | 2.36 | 2.46 | 2.17 | phase |
| Power on vdd (reference included) and on vdd_d (mW) | 0.220, 0.182 | | | power |
| Tracking time constant of bin 0 and PB_0 off after phb0 (ps), `signoff sim ... tracking` | 234.5, 74.4 | | | tracking |
| Area of sampler_core and readout_mux (um2) | 43227, 16416 | | | lvs |
| Wiring capacitance of sampler_core and readout_mux (fF) | 1367, 996 | | | pex |

A negative instant means that a bin holds the input of that many picoseconds before its clock edge, which is the tracking lag less the edge delay. The phase error at one delay and the mean lag are that lag seen as phase (1 degree is 139 ps at 20 MHz).

Two targets of the design review are missed and are written up in the design notes: the Q axis's mean at fast (-0.387 mV against 0.35 mV), and the frames after a phase step at fast (0.056 degree apart against 0.05).

![sampler_core, drawn by layout/sampler_core.tcl](doc/sampler_core_layout.png)

The core (119.6 by 361.4 um) holds the sixteen 125 fF unit capacitors in common centroid inside a ring of twenty dummies tied to vss, the four sampling switches in a row on the vin side and the four bottom-plate switches with their drivers on the vcm side, in bin order 0 1 3 2 so that opposite bins mirror each other. Islands run on TopMetal2 at equal length between vss lines. The readout mux (264.8 by 62.0 um) is drawn by layout/readout_mux.tcl from the same switch cell.

## Use

```
make          # builds every netlist, the sequencer, the drawn blocks and their extraction, then runs the whole channel at typical and prints four bins and a phase
make test     # everything CI runs: the Tcl tests, the sequencer tests, and signoff run on signoff/sampler_core.toml and signoff/molar_bins.toml
make crossed  # block benches at crossed corners, outside CI
make picture  # the layout pictures in doc/
```

`signoff` is a required tool. It judges the project and builds nothing. The last line of `signoff run` is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

Also needed, from the machine image: ngspice 45 with the kit's OSDI models, xschem, Magic, KLayout, Icarus Verilog 13, Yosys with read_slang, tclsh with tcltest, and the IHP SG13G2 kit under `$PDK_ROOT` (default `/opt/pdk`). `.ci/run` installs the Debian packages it uses and checks for the rest.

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

Each simulation runs on one thread, and signoff runs eight at a time. The table gives the time of each run in the `.ci/run` on commit a8ddcd6 on 8 cores, from its run folders (single-threaded runs, eight at once on eight cores, so wall time per run is CPU time).

| Bench | Runs in CI | Per run | In all |
|---|---|---|---|
| phase (5.1 us, ten frames) | 3 | 11.4 min | 34.2 min |
| pedestal (frame 1 after a 600 ns start) | 48 | 88 s | 70.1 min |
| instants | 51 | 54 s | 45.5 min |
| power (0.6 us, sequencer as kit cells) | 1 | 9.7 min | 9.7 min |
| function (1.1 us, two frames) | 3 | 2.2 min | 6.6 min |
| core_pedestal | 48 | 6.9 s | 5.5 min |
| droop (hold 20, then hold 0) | 1 | 3.9 min | 3.9 min |
| noise | 3 | 47 s | 2.4 min |
| loop, and the circuit fault on it | 6 | 2 s | 0.2 min |

That whole `.ci/run` took 177 CPU-minutes (user time of the run and its children) and 24.5 minutes of wall time on 8 cores. The same run on commit d957ac6, without the noise bench's three runs, took 155 CPU-minutes and 21.8 minutes, so run times vary by about a tenth between runs. Two targets of the plan's budget are missed: a pedestal run takes 77 to 88 s against 60 s, because the frame alone is 87 clock cycles of the whole channel, and a sampling-instant run takes 43 to 54 s against 12 s, because it needs reltol 1e-4 (see the design notes).

## Layout of the repository

| Path | Contents |
|---|---|
| `xschem/` | leaf blocks: bias, ota, bootstrap_switch, readout_switch, readout_mux, phase_gen (with sample_gate and edge_gate) |
| `spice/` | sampler_core, channel and molar_bins, hand-written above the leaf blocks |
| `rtl/`, `tb/` | the sequencer and its frame test |
| `layout/` | Magic Tcl scripts of the drawn blocks (sampler_core, readout_mux) and their shared switch cell |
| `benches/` | ngspice decks, their post script and the sequencer's d_cosim wrapper |
| `tcl/molar/` | phase and pedestal arithmetic used by the post script |
| `tests/` | tcltest cases of that arithmetic, with their input files in `tests/cases/`, and the planted faults in `tests/faults/` |
| `scripts/` | Yosys script, gate netlist to SPICE, finger merge of the extracted netlists, layout pictures, crossed corners |
| `signoff/` | sign-off configurations of the channel and of the drawn core, the locked limits and the pending list |
| `doc/` | design notes and the design review table |
