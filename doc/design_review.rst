Plan review findings
====================

The plan was reviewed before design work by reading and hand calculation. The table keeps
each failing case, its severity, the fix, and the test or run that covers it. Status says
what has been run on the schematic in this release and what has not. Figures named here come
from ``signoff run signoff/mixer.toml`` on the schematic unless the row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 22 10

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - 1
     - The RF port is grounded at DC, so without a DC block the coil pulls the gates to about
       0.14 V and the transconductor turns off while psrr still passes.
     - serious
     - 8 pF MIM DC block per side in rf_match, coil retuned. Every bench grounds the port.
     - chain prints ``gate_offset_mv`` from the operating point at every corner. gain_high and
       s11 at every corner.
     - covered
   * - 2
     - With the LO stopped at the operating point, the LO start and the range change step n0,
       and the follower inputs settle through the measurement window.
     - serious
     - Coupling time constant 0.1 us. The chain runs 0.5 us (five time constants) before the
       high-range window and 0.45 us after the tap change before the low-range window. settling
       lasts 32 cycles. vcm is buffered (see the chain failure notes).
     - chain prints ``cm_drift_high_mv`` and ``cm_drift_low_mv``. ``make preroll`` compares
       the chain with a 1.5 us pre-roll.
     - covered. The 1.5 us pre-roll agreed within 0.001 dB (doc/preroll.md).
   * - 3
     - The model leaves out the RF current lost at the quad sources and the coupling divider,
       so it reads 1.2 to 1.9 dB high.
     - serious
     - The model's gm is the effective transconductance into the frozen quad with bleeders and
       wire loads. The IF flat gain includes the coupling divider.
     - model bench at every corner.
     - not built (listed in signoff/pending)
   * - 4
     - The first CPU budget left out the extracted chain, the flow and the faults.
     - serious
     - Shorter runs and a full recount. psrr samples run at typical only.
     - .ci/run prints the wall time of the signoff run, and the README records it.
     - covered
   * - 5
     - A mismatch sample starts the LO with a differential n0 step that decays through the
       supply window and reads as poor rejection.
     - serious
     - Each supply sample runs with ripple on and off, and psrr_db is taken from the DFT of the
       difference.
     - supply bench, 10 samples. ``make preroll`` compares mismatch sample 1 with a 1.2 us pre-roll.
     - covered. Sample 1 with a 1.2 us pre-roll agreed within 0.02 dB (doc/preroll.md).
   * - 6
     - At ff_hot the bias raises the quad current, the n0 drop grows, and the high-range quad
       switches can enter triode while the low range stays saturated.
     - serious
     - The quad current comes from a replica of the transconductor, bleeder and quad switch
       fed by a threshold-referenced current, so it stays near 0.35 mA. Tap switches are 60 um
       (see doc/failures/range_step.md).
     - chain prints ``n0_drop_high_v``, ``n0_drop_low_v``, ``quad_vds_high_v`` and
       ``quad_vds_low_v`` at every corner.
     - covered at the three corners. The crossings run is not done (listed).
   * - 7
     - The AC-coupled LO buffers rest at their trip points in .op and .ac, so frozen-quad
       benches read zero gain.
     - serious
     - Frozen-quad benches drive the quad gates to vdd and 0 V through 55 ohm, the LO buffer's
       output resistance, without lo_buffer.
     - s11, ifbw, stability and noise give finite figures at every corner.
     - covered
   * - 8
     - The pfet threshold reaches 0.96 to 1.17 V at ss_cold, which squeezes the LO buffer and
       the follower window.
     - minor
     - L = 0.15 um in the LO chain, the tap switches and the follower mirror. vcm from a replica
       of the follower input stage.
     - A DC sweep of the follower input at each corner, a block run on the schematic outside CI
       (window 0.75 to 1.49 V at ss_cold).
     - sweep run once on the follower alone, not as a committed bench
   * - 9
     - The L-match gain differs by corner.
     - minor
     - Budgeted per corner.
     - gain_high at every corner.
     - covered
   * - 10
     - Both switches of a quad pair are off near each LO crossing, and the common source sags.
     - minor
     - LO edges at most 60 ps at ss_cold (50 ps rise, 43 ps fall in a block run on the
       schematic).
     - chain prints ``cs_min_high_v`` and ``cs_min_low_v``.
     - covered
   * - 11
     - With the bleeders the RF current clips at the quad's DC current, which a cubic term
       does not show.
     - minor
     - The model carries a hard clip.
     - model bench (iip3)
     - not built (listed)
   * - 12
     - Noise is set by the transconductor and bleeders, not R_p.
     - minor
     - Estimate corrected. A .noise run of one R_p unit (the kit's
       res_high_po model) at tt gave 1.82 nV/rtHz, the 4kTR of
       200 ohm, so poly resistors make noise in .noise.
     - noise bench at every corner.
     - run. The estimate misses the stretch limit (listed)
   * - 13
     - R_p of 200 ohm cannot be one narrow unit, and a narrow ladder unit is mostly head.
     - minor
     - R_p is one unit at w = 5 um. Ladder units are w = 2 um, l = 3.1 um.
     - s11 and range_step at every corner.
     - covered
   * - 14
     - An asynchronous reset swaps both taps at once, and its release is not synchronised.
     - minor
     - Tap drivers turn on faster than off. rst_n release is synchronised in range_ctrl.
     - chain (reset release through d_cosim). The logic reset test belongs to the third release.
     - partly covered
   * - 15
     - settle_us passes a bias stuck at zero current.
     - minor
     - The start-up measure fails below half the lowest design current.
     - startup bench and the no_startup fault.
     - covered
   * - 16
     - bw_high_mhz read against the first sweep point includes the coupling high-pass.
     - minor
     - Referred to the 10 MHz gain.
     - ifbw at every corner.
     - covered
   * - 17
     - vb_bleed decoupled to vss injects ripple into the ladders.
     - minor
     - vb_bleed decoupled to vdd.
     - supply bench.
     - covered
   * - 18
     - A stopped and restarted LO steps n0 with settling low.
     - minor
     - A restarted LO needs a reset or a range write, as the README states.
     - none, a usage rule
     - documented

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 22 10

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - R2.1
     - The quad clips at its DC current (about 0.35 mA a side) in both ranges, because the tap
       changes only the ladder. At -15 dBm in the low range each quad side cuts off for part of
       every RF cycle, while every row still passes at -40 dBm.
     - serious
     - Bleed less and spend the spare gain on a lower R, so that the quad clips well above the
       high range's output limit. One attempt, bleeding less alone, fixed ff_hot and broke
       ss_cold (doc/failures/compression.md), so it was not kept.
     - compress bench at every corner: low-range gain at -15 dBm against -40 dBm, project row
       low_range_compression (at most 1 dB). With the first ladder and tap switches the case
       held at ss_cold (3.9 dB). With the present ones it holds at ff_hot (1.23 dB) and not at
       tt (0.70 dB) or ss_cold (0.61 dB).
     - open (listed)
