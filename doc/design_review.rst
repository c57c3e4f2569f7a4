Design review
=============

The plan was reviewed before any design work by reviewers who had no part in it. They worked concrete
cases through it and reported only faults they could show. All twelve findings were accepted and the
plan was fixed. A second reading of the fixed plan gave three more cases (R1 to R3). The table names,
for each, the run or test in this repository that covers it. Figures are on the schematic and come
from ``signoff run signoff/molar_bins.toml`` (``make test``), in each bench's run log, or from
``make review`` where the table says so. They are given for typical, slow and fast.

.. list-table::
   :header-rows: 1
   :widths: 4 28 8 28 32

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The bottom-plate switch was in the tracking path but not in the lag budget. At slow an NMOS
       at vcm has about 0.33 V of gate drive, so a plain switch gives a lag of 19 to 29 degrees.
     - serious
     - PB_k is a bootstrapped NMOS of the same cell as BS_k. vcm is driven through 100 ohm and
       decoupled by 10 pF on chip.
     - ``tracking`` bench at every corner (``make review``): tau of 213, 312 and 171 ps at typical,
       slow and fast, above the plan's 150 and 200 ps. ``phase.mean_lag_deg`` in CI: 0.68, 0.72 and
       0.63 degree against 2.0.
   * - 2
     - The phase reference was 90 degrees off for a sine source, and offsets were not wrapped before
       the mean.
     - serious
     - The reference is 90 + 360 f (tau - t_0) for the bench's own source. Offsets are wrapped into
       (-180, 180] before any mean.
     - ``tests/molar.test``: the bench's source expression at all eight delays gives an offset of 0,
       offsets of +-0.3 degree at 179.7, 180.3, 225 and 315 degrees stay small, a swapped sign and a
       swapped x1/x3 pair are caught, and missing, garbled or duplicated bins fail.
   * - 3
     - The readout switches could not conduct mid-rail at slow, and a multi-kohm switch in the
       feedback path costs about 19 degrees of margin.
     - serious
     - Every switch is bootstrapped. The island switches use a smaller copy of the cell, boosted
       from vcm, so that neither their channel nor their boost takes much charge from sum.
     - ``ronsweep`` bench at every corner for both switch cells (``make review``): at most 126 ohm
       for the 12 um cell and 888 ohm for the island switch, both at slow. ``loop`` bench in CI with
       vout at 0.4, 0.6 and 0.8 V: phase margin at least 63.7 degrees.
   * - 4
     - Other edges landed on the sampling instants, differently for bin 3, each kicking vcm.
     - serious
     - Only phb_k's opening edge falls on t_k. rst stays closed whenever no rd_k is closed.
     - Frame test (``make check-sequencer``) checks that only phb_k moves at t_k. The ``phase``
       bench prints ``vcm_spread_uv``, v(vcm) at each t_k: 2.1 to 2.5 mV, which misses the 50 uV this
       check asks for. The spread is the tracking current C dvin/dt through the 100 ohm that drives
       vcm, a 50 ps delay common to every bin that the mean lag contains. With a DC input the
       pedestal schedule gives 48 uV at typical. The ``pedestal`` bench prints both axes for every
       sample; their means over 16 samples are in the README.
   * - 5
     - The unity-gain reset loop was not checked, and a reset residual carries into the next bin.
     - minor
     - The loop bench also runs the reset configuration.
     - ``loop`` bench: reset margin 55.8, 54.7 and 52.6 degrees. ``function`` bench:
       v(sum) - v(vcm) a quarter cycle before rst opens reads 3.9, 3.0 and 8.4 mV, mostly the
       amplifier's offset. Its spread over the four slots, the part that differs from bin to bin,
       is 1.1, 0.5 and 4.0 mV, which misses the 0.3 mV this check asks for. The phase error at fast
       is still 0.056 degree.
   * - 6
     - After a phase step the top plates' memory biased the next frame.
     - serious
     - Acquisition spans two input periods and keeps the second sample.
     - ``phase`` bench: the first delay is run twice after a step, and ``step_repeat_deg`` (their
       difference) is 0.0024, 0.0028 and 0.0027 degree.
   * - 7
     - A hold that was not a multiple of 8 cycles unlocked the frame from the modulation.
     - serious
     - Hold is counted in input periods and latched at the frame start.
     - Frame test: holds 0 to 9 and 15, a hold changed in the middle of a frame and of a hold,
       every sampling instant checked modulo 8; the same test on the gate netlist.
   * - 8
     - Flip-flops in the sampling edge path made the mean lag fail at slow.
     - serious
     - No flip-flop or latch between the clock pin and a sampling edge. Each phb line is one gate
       driven from the clock pin, and its enables arrive half a cycle early.
     - ``function`` bench: clock pin to PB_0 off in 122, 176 and 96 ps at typical, slow and fast.
       ``edges`` bench (``make review``): clock pin to phb0 in 52, 72 and 42 ps.
   * - 9
     - The model carried no tracking lag.
     - serious
     - The model's block runs measure one effective sampling instant per bin.
     - Not built yet: the model and its agreement row are on the pending list.
   * - 10
     - The CPU table left out fault reruns and priced the whole channel low.
     - serious
     - The table is redone from measured runs.
     - The CPU table in the README, from a timed sign-off run.
   * - 11
     - The digital power was below what the kit's clock energy alone costs.
     - serious
     - At most 16 flip-flops on the clock (the sequencer has 12), no flip-flop or latch in phase_gen,
       vdd_d split out.
     - ``power`` bench: 0.392 mW at typical, 0.218 mW on vdd (reference included) and 0.173 mW on
       vdd_d.
   * - 12
     - The noise stretch row needs a Miller capacitor of at least 1 pF.
     - minor
     - Cc is 1.02 pF.
     - ``noise`` bench, an estimate from .noise: 106, 79 and 121 uV, with tracking shares of 90.8,
       62.7 and 104.7 uV and readout shares of 55.5, 48.8 and 61.3 uV.
   * - R1
     - Eight delays at multiples of 45 degrees cannot see a third-harmonic phase error, which peaks
       at 22.5 degrees from t_0.
     - serious
     - The eight delays start at 22.5 degrees. The model's nonlinearity is to be taken from a block
       run at each corner.
     - ``phase`` bench (delays 22.5 + 45 k); the model part is on the pending list.
   * - R2
     - Restarting ``run`` shifted the measured phase by a multiple of 45 degrees.
     - serious
     - A modulo-8 cycle counter runs freely from reset and frames start only on its boundary, eight
       cycles after the first clock edge that sees rst_n high, or a multiple of eight later.
     - Frame test: restarts at all eight clock offsets, every sampling instant checked modulo 8.
   * - R3
     - The reset switch's oxide saw about 1.67 V after a low bin, with its gate boosted from vcm.
     - serious
     - The reset switch is boosted from vout.
     - ``function`` bench, ``rst_oxide_v``: the reset switch's gate against the lower of its two ends
       over a frame, 1.08, 0.97 and 1.20 V at typical, slow and fast, each within its corner's VDD.
