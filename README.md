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

Every figure below is on the schematic (no block is drawn yet), with junction areas and estimated wire loads, for typical, slow and fast. The rows come from `signoff run signoff/molar_bins.toml` (`make test`, as CI runs it); the other figures from the same run's bench logs, or from `make review` where marked.

| Row (limit) | typical | slow | fast | Bench |
|---|---|---|---|---|
| Main function: phase offset at one delay (at most 2.5 deg) | 0.70 | 0.71 | 0.62 | function |
| Phase error at eight delays, mean removed (at most 0.5 deg) | 0.043 | 0.023 | 0.056 | phase |
| Mean phase lag (at most 2.0 deg) | 0.68 | 0.72 | 0.63 | phase |
| Pedestal mismatch I, sigma of 16 samples (at most 0.8 mV) | 0.19 | 0.07 | 0.11 | pedestal |
| Pedestal mismatch Q, sigma of 16 samples (at most 0.8 mV) | 0.21 | 0.09 | 0.23 | pedestal |
| Droop over 1 us at 85 C (at most 2 mV) | | | 0.72 | droop |
| Phase margin, flip-around with 2 pF (at least 55 deg) | 66.8 | 69.4 | 63.7 | loop |
| Power, sequencer included (at most 0.6 mW) | 0.392 | | | power |
| Stretch: sampled noise, estimate from .noise (at most 150 uV) | 106 | 79 | 121 | noise |

The model's rows, the logic rows and the drawn core are not built yet. The noise figure at slow is low because the operating point there leaves the tracking switches barely on (see the design notes).

| Figure | typical | slow | fast | Bench |
|---|---|---|---|---|
| Pedestal axes I and Q, mean of the 16 samples (mV) | 0.70, 0.17 | 0.70, 0.17 | 0.57, 0.22 | pedestal |
| Clock pin to PB_0 off (ps) | 122 | 176 | 96 | function |
| v(sum) - v(vcm) before rst opens, worst slot and spread over slots (mV) | 3.9, 1.1 | 3.0, 0.5 | 8.4, 4.0 | function |
| Reset switch, gate to the lower end (V) | 1.08 | 0.97 | 1.20 | function |
| Two frames after a 45 degree step, difference (deg) | 0.0024 | 0.0028 | 0.0027 | phase |
| v(vcm) spread over the four sampling instants (mV) | 2.3 | 2.5 | 2.1 | phase |
| Reset loop phase margin, beta = 1 (deg) | 55.8 | 54.7 | 52.6 | loop |
| Power on vdd (reference included) and on vdd_d (mW) | 0.218, 0.173 | | | power |
| Noise, tracking and readout shares (uV) | 90.8, 55.5 | 62.7, 48.8 | 104.7, 61.3 | noise |
| Tracking time constant of bin 0 (ps), `make review` | 213 | 312 | 171 | tracking |
| Sampling switch, worst over 0.35 to 0.85 V (ohm), `make review` | 82 | 126 | 71 | ronsweep |
| Island switch, worst over 0.35 to 0.70 V (ohm), `make review` | 529 | 888 | 443 | ronsweep |
| Clock pin to phb0 falling, phase_gen alone (ps), `make review` | 52 | 72 | 42 | edges |

Rows not met, and parts not built yet, are listed in `signoff/pending` with their reasons. CI prints that list.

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

Each simulation runs on one thread, and signoff runs eight at a time. The CPU time of one run, user time, from `signoff sim` on this machine:

| Bench | Runs in CI | CPU per run |
|---|---|---|
| phase (5.1 us, ten frames) | 3 | 30 min |
| power (0.6 us, sequencer as kit cells) | 1 | 12 min |
| function (1.1 us, two frames) | 3 | 5 min |
| droop (1.5 us) | 1 | 3.5 min |
| pedestal (0.6 us) | 48 | 1.5 min |
| edges | 3 | 50 s |
| tracking, loop, ronsweep, noise | 3 each | under 10 s |

Three whole `.ci/run` runs on clean clones took 32.7, 39.9 and 39.1 minutes of wall time on 8 cores. The phase bench at its three corners takes most of that, because each of its runs is about 27 minutes long.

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
