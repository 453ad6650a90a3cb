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
     - model bench at every corner: gain_error_db (row model_agreement, at most 1 dB) and
       product_error_db, the product of the block parameters against the chain transient.
     - covered. The gm is referred to the measured gate voltage (doc/failures/model.md).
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
     - Each side of the model clips where its current has fallen by a fitted clip current,
       taken from a large-signal run of the frozen quad at 2.44 GHz.
     - model bench: p1db_dbm beside block_p1db_dbm, iip3_dbm beside block_iip3_dbm.
     - covered
   * - 12
     - Noise is set by the transconductor and bleeders, not R_p.
     - minor
     - Estimate corrected. A .noise run of one R_p unit (the kit's
       res_high_po model) at tt gave 1.82 nV/rtHz, the 4kTR of
       200 ohm, so poly resistors make noise in .noise.
     - noise bench at every corner.
     - run. The split estimate meets the stretch limit (R4.1, R4.2)
   * - 13
     - R_p of 200 ohm cannot be one narrow unit, and a narrow ladder unit is mostly head.
     - minor
     - R_p is one unit at w = 5 um. Ladder units are res_high_po_2p85 at l = 4.92 um (R3.3).
     - s11 and range_step at every corner.
     - covered
   * - 14
     - An asynchronous reset swaps both taps at once, and its release is not synchronised.
     - minor
     - Tap drivers turn on faster than off. rst_n release is synchronised in range_ctrl.
     - chain (reset release through d_cosim). The logic testbench resets in the middle of every
       cycle of a change in both directions and reads both taps after every change of either.
       The reset test fails on any unknown output.
     - covered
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

Third review
------------

Rows R3.1 to R3.5 are the repairs of the first release, and R3.6 to R3.8 were found while they were built. Rows G1 to G4 come from the review of the
gm reference plan, which was read by a reviewer who had no part in it and who got only the plan and
the specification. The reviewer checked its claims by hand and with small ngspice decks of the plan's
circuit on the kit. Figures are from the schematic unless a row says otherwise. The stability, startup
and ifbw figures with the gm reference were made by ``signoff sim signoff/mixer.toml BENCH`` and
``signoff sim crossings/crossings.toml BENCH`` after the last change to circuits/gm_ref.spice unless
a row names another run.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 22 10

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - R3.1
     - The vcm buffer and the bias block's own loops had no phase margin figure, so an unstable
       bias loop would pass every row.
     - serious
     - The stability bench breaks the beta multiplier, the gm reference, the dref reference and
       the vb_bleed replica loop at a gate each, and the vcm buffer by Middlebrook's method, all
       with the loads of mixer_if. A loop below unity reads 180 deg and says so.
     - stability bench, rows stability_vcm and stability_bias at every corner. The worst-of and
       below-unity rules are tested in tests/measure.sh with unequal values in both orders and
       garbled inputs.
     - covered
   * - R3.2
     - startup.settle_us read only the reference current, so a slow vcm buffer or replica loop was
       hidden. At tt after a 1 us ramp the reference settles by the end of the ramp while the
       quad currents take 1.1 us.
     - serious
     - settle_us is the latest time at which vb_rf, vb_bleed, ib_p, ib_n, vcm, the reference
       current or a quad current is more than 5 % from its final value.
     - startup bench at both ramps, the no_startup fault, tests/measure.sh for the latest-of.
     - covered
   * - R3.3
     - The ladder unit (res_high_po, w = 2 um) had a width that the kit's generator cannot draw.
     - serious
     - Every ladder unit is sky130_fd_pr__res_high_po_2p85 with l = 4.92 um (707 ohm at tt and 27 C, an op run of one unit with 0.1 V across it).
     - range_step at every corner, core_range_step on the drawn core, LVS.
     - covered
   * - R3.4
     - The high-range gain followed the MOS corner, because the beta multiplier's current hardly
       follows its resistor at L = 0.15 um. The frozen-quad gain (ifbw.gain_10mhz_db) read 14.0
       to 18.1 dB over the corners and crossings, and 13.1 to 17.3 dB over 10 mismatch samples at
       tt.
     - serious
     - A gm reference loop (circuits/gm_ref.spice) sets vb_rf so that a replica finger's gm is
       4.5 over four ladder units, so gm R_ladder is a ratio of one poly. The frozen-quad gain now
       reads 15.60 to 16.22 dB over the corners (extracted core, CI run of make test), 14.86 to
       15.92 dB over the crossings (schematic, doc/crossings.md) and 15.42 to 16.49 dB over the
       same 10 samples (extracted core, ``signoff sim signoff/mixer.toml ifbw --corner tt
       --samples 10``). The transconductor current is 0.65 mA at ss_cold and 1.35 mA at ff_hot.
     - ifbw and chain at every corner, doc/crossings.md, ``signoff sim signoff/mixer.toml ifbw
       --corner tt --samples 10`` before and after.
     - covered. low_range_compression stays open (three attempts in doc/failures/).
   * - R3.5
     - The chain measured the high range inside the 32 cycles after reset during which settling is
       high, against the README's rule.
     - moderate
     - The high window opens 720 ns after the start and the low window 720 ns after the select
       change, each after settling falls. The chain prints settling's peak in each window and no
       gain if it is high there.
     - chain at every corner (settling_in_high_v, settling_in_low_v).
     - covered
   * - R3.6
     - With 8 uA of reference current in a dead bias block, every bias loop reads below unity and
       would pass with 180 deg.
     - moderate
     - The stability bench prints no bias or vcm margin when the reference current is below
       9.4 uA, half its lowest design current, at its operating point.
     - stability bench
     - covered
   * - R3.7
     - The beta multiplier's 1.5 um devices set vb_rf directly, so their mismatch moved the
       transconductor current from 0.56 to 1.03 mA over four mismatch samples at tt (first
       release's schematic, a run that was not kept).
     - serious
     - The gm reference sets vb_rf from two 10 um replica fingers against a poly ratio.
     - ifbw with 10 mismatch samples (R3.4), range_step_mismatch.
     - covered
   * - G1
     - An NMOS follower from the error node to vb_rf cannot reach the 0.84 V that ss_cold needs
       at 1.62 V and -40 C, so the loop hits the supply and the gain collapses (4.5 to 7.3 dB by
       the reviewer's estimate).
     - serious
     - The error node drives a PMOS current into a diode-connected NMOS at vb_rf, as the beta
       multiplier did.
     - ifbw and chain at ss_cold and at the crossing ss, 1.62 V, -40 C.
     - covered
   * - G2
     - With one replica drain on a PMOS diode and the other behind a cascode, the two replica
       drains differ by about 0.2 V and the comparison's current sources lose their headroom, so
       the loop settled 2.2 to 2.5 dB low.
     - serious
     - No cascodes. Both replica drains sit one PMOS Vsg below vdd, xda as a diode and xdy as its
       mirror, and the vb_rf driver runs at xda's current density so that y rests near da. The
       replica drains still sit 0.25 to 0.3 V below the core's cs, and the loop gain is 10 to 21 dB,
       so the core's gm is 11.1 mS at tt against 9.6 mS for 6 m / R_r. This offset is in the
       gain budget and varies by less than 1.5 dB over the corners and crossings.
     - ifbw at every corner and crossing, op runs of the schematic for gm and the drains.
     - covered
   * - G3
     - Replica mismatch: sigma of (I_A - I_B)/dV is 10 % at dV = 50 mV (reviewer's 60 samples).
     - moderate
     - dV is 90 mV at tt, so the error is about halved. The gain spread of R3.4 includes it.
     - ifbw with 10 mismatch samples at tt.
     - covered
   * - G4
     - The plan's expected figures were off: 0.67 mA at ss_cold, not 0.85 mA, and a loop
       transconductance near 0.54 mS, not 0.3 mS.
     - minor
     - None needed. The built loop's crossover, from the stability bench, is 5.4 to 9.5 MHz at
       the corners (extracted core, CI run of make test) and 5.8 to 6.9 MHz at the crossings
       (schematic, doc/crossings.md).
     - stability bench
     - noted
   * - R3.8
     - The gm reference loop missed 50 deg (45.7 deg at tt) once the match's 8 pF DC blocks on the
       gates loaded vb_rf through R_p.
     - serious
     - The vb_rf diode carries 0.2 mA (1/5 of a side) and y carries 12 pF
       (doc/failures/bias_loops.md).
     - stability bench at every corner and crossing, row stability_bias.
     - covered

Fourth review
-------------

Rows R4.1 to R4.4 are the repairs of the second release and what was found while the model was
built. Figures are from the release run (``make release``, 2026-12-25) unless a row names another
run.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 22 10

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - R4.1
     - The noise estimate took every device's noise at 10 MHz with the quad frozen. The
       transconductor pair then made 61 % of it, 94 % of which was flicker noise that the
       switching quad moves to the LO's harmonics (a .noise run of the second release at tt).
     - moderate
     - The estimate is split at the quad. Devices ahead of it are read at 2.42 and 2.44 GHz and
       compared with the source in the same sideband, and devices behind it at 10 MHz, referred
       to the input through 2/pi times the frozen RF current into n0 per volt at the gates. The
       release run took that gain from a short switching run, which cost about 4 minutes a
       corner in CI, and the frozen product now stands in for it (0.1 to 0.4 dB above the chain).
     - noise bench at every corner. tests/noise.sh feeds the combination known numbers and four
       bad inputs.
     - covered
   * - R4.2
     - After the split the followers' input pairs made 84 to 88 % of the device noise, and the
       estimate read 15.2 to 18.1 dB against the stretch limit of 15 dB.
     - minor
     - Four 8 um units at L = 1 um a side in the follower's input pair, the Miller capacitor raised
       from 0.33 to 0.55 pF to keep the phase margin, and the vcm replicas in the bias block resized
       to the new input device.
     - noise, stability, chain, ifbw and startup at every corner.
     - covered. The estimate reads 12.7, 11.2 and 14.2 dB at tt, ss_cold and ff_hot in the release
       run (switching gain) and 12.5, 11.2 and 14.0 dB with the frozen gain (``signoff sim``), and
       every other row holds.
   * - R4.3
     - The model read 0.57 to 0.95 dB below the chain, because its transconductance was taken per
       volt of the bench's drive source, and its compression came from a DC sweep that the bias
       loops follow.
     - serious
     - Transfers are referred to the measured gate voltage, and the cubic term and each side's
       clip come from a large-signal run at 2.44 GHz (doc/failures/model.md).
     - model bench at every corner, row model_agreement (at most 1 dB), and product_error_db
       against the plan's 0.3 dB.
     - covered. gain_error_db 0.29, 0.11 and 0.35 dB, product_error_db 0.30, 0.12 and 0.36 dB
       at tt, ss_cold and ff_hot.
   * - R4.4
     - The range control had no self-checking testbench, reset test or flow, and no planted fault
       showed that a figure of the model is watched.
     - serious
     - tests/logic (testbench around the model and reset test), flow/run.sh (stock flow on
       sky130hd, slow and fast with a 5 % derate), the faults logic_break_before_make and
       no_miller_cap.
     - rows logic_bench, logic_reset and flow_*, and both faults in the mixer sign-off.
     - covered. 0 of 1515 checks failed, no unknown output, worst slack 0.085 ns (hold, fast
       corner), no violation. Both faults are caught.


Fifth review
------------

Rows P1 to P5 come from the review of the plan for the power-down mode, the cheaper sign-off and the
I/Q pair. P2 and P5 belong to later releases and stay open here. Figures are from ``signoff sim`` runs
of this release's benches (mixer_core extracted, the other cells from their schematics) unless a row
names another run.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 22 10

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - P1
     - Off state at ff_hot with the LO running. With every LO stage at a rail, stage 1's 10 kohm
       bias resistor would carry 0.23 mA a chain. In the bias block, pbias pulled to vdd leaves
       the gm reference's node y on its 12 pF, so xpo goes on driving the vb_rf diode, and a
       start-up injector disabled at su alone keeps xsu1 on against pbias's off switch.
     - high
     - Stage 1 of each LO chain cut from both rails by a header and a foot, with its gate clamped
       to vss through about 100 ohm (doc/failures/lo_buffer_off_state.md records the two series
       switches tried in the bias resistor and why they failed at ss_cold). y pulled to vdd,
       xsu1 turned off at its gate and su held low, and off switches on every other loop node.
     - off bench at every corner, row off_current (at most 10 uA), and the planted fault
       bias_off_switch_missing, which must fail it (doc/power_down.md).
     - covered. 0.004, 0.0002 and 1.54 uA at tt, ss_cold and ff_hot.
   * - P2
     - I/Q LO at ss_cold. A two-stage polyphase filter loses 3 to 7 dB, and the single buffer's
       duty cycle already fell to 45 % with the LO 1 dB low.
     - high
     - Planned for the I/Q release: a single-chain LO sweep at ss_cold to set the filter's
       allowed loss, and a further gain stage where needed.
     - not yet built
     - open
   * - P3
     - CI time. The third release's sign-off took about 245 thread-minutes and 2095 s of wall
       time on a clean clone with 8 cores, which left no room for new rows.
     - high
     - The long transients (step, supply, compression and the model bench's chain) start from
       the LO-running state through a 20 ns pre-run and an .ic, and read two IF periods with a
       1, 2, 1 weighting from 30 ns (the supply bench from 100 ns). Each deck takes the largest
       maximum step tried at which its figures moved by less than 0.02 dB (0.2 dB for the
       rejection) at tt and ss_cold. The model waits while its input is at rest, which cut the
       logic testbench from about 220 to 10 s. The wake-up row is split into a block bench and a
       chain run from an .ic. The chain keeps its length and its co-simulated range control, and
       its time-out is 60 minutes (doc/failures/chain_time_out.md).
     - every changed bench compared with its old form at tt, and the per-job thread time of the
       clean-clone CI runs (doc/signoff_cost.md).
     - covered on the earlier host, where the first clean-clone CI run of this release took
       1195 s. Open on a host about twice as slow, where ``make test`` took 2652 s (ci_time
       in signoff/pending).
   * - P4
     - A low pulse on enable shorter than a clock cycle collapses the bias but would never be
       sampled by a two-flop synchroniser, and a wake count sized to the bias start-up alone
       would drop settling before the coupling has settled.
     - medium
     - enable clears its synchroniser and sets settling without a clock, and settling is held
       for 160 cycles (3.2 us at 50 MHz) from the synchronised rise, against a wake-up of at
       most 2.37 us (ss_cold).
     - logic testbench cases: enable pulses shorter than a cycle, enable low during a range
       change, enable low during reset, settling held for the wake count, settling raised with
       no clock, and never both taps off. The model bench checks that settling stays high while
       the model holds its IF after a wake.
     - covered
   * - P5
     - Drawn lo_buffer. Dropping every wire estimate of a drawn cell would remove the 30 fF LO
       lines between the buffer and the quad.
     - medium
     - Only estimates of wiring inside a drawn cell leave the netlists. The LO buffer's own node
       estimates left circuits/lo_buffer.spice when it was drawn, and the 30 fF LO lines stay in
       circuits/top.spice (subcircuit lo_lines), which the LO drive bench uses too.
     - circuits/top.spice, read at review.
     - covered

Sixth review
------------

Rows L1 to L5 come from the review of the LO drive margin, which asks the single LO buffer to switch
the quad with the LO 6 dB below its 0 dBm nominal at every corner. Figures are from the lo_drive bench
with the buffer extracted from its layout (``signoff run signoff/lo_buffer.toml`` and ``signoff sim
signoff/mixer.toml lo_drive off wake``) unless a row names another run. The remedies tried are in
doc/failures/lo_buffer_drive_margin.md.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 22 10

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - L1
     - Weak cross-coupled inverters between the two chains fight both chains at full gate drive
       with enable low, and at ss_cold 6 dB low they can freeze the chain that they should help.
     - high
     - Tried with their own header and foot on stage 1, 2 and 3 (schematic). They added load and
       no gain where the signal is small and moved the duty cycle at 6 dB high to 47.8 %, so none
       was kept.
     - off bench at every corner; lo_drive rows at 6 dB high, 0 dBm and 6 dB low.
     - closed, no pair in the buffer
   * - L2
     - A second self-biased stage returns to its trip point with enable low and draws class-A
       current.
     - high
     - Tried with its own header, foot and clamp (schematic). It lost its gain to its own bias
       resistor, and once it swung to the rails its duty cycle followed its bias over the supply
       (42 to 48 % at 0 dBm), so it was not kept.
     - off and wake at every corner.
     - closed, no second self-biased stage
   * - L3
     - The off-state note recorded 20 to 80 % edges, which would pass 10 to 90 % edges of up to
       about 99 ps.
     - high
     - The measurement library's duty-cycle measure reads 10 to 90 % of the supply, and a line
       that misses either level in any period gives no figure.
     - lo_drive at every corner, row lo_drive_edge (at most 60 ps); tests/measure.sh checks the
       measure on known edges in both orders and on a partial swing, a stopped wave and a missing
       input.
     - covered
   * - L4
     - An odd number of stages rests out low, where the output pfet leaks, and inverts the phase.
     - medium
     - Two light 2/5.35 um stages were added as a pair, so the chain keeps six inversions and
       out rests high.
     - off at every corner; power at tt from lo_drive.
     - covered
   * - L5
     - A larger stage 1 was estimated to give at most about 3 dB.
     - medium
     - Stage 1 is five of the first 4/10 um units. Measured at ss_cold it gave 9.2 dB more gain at
       2.43 GHz with the LO 6 dB low (schematic), because it still drives a light 2/5 um stage,
       and it was the best remedy per mW.
     - ``make lo-sweep`` (doc/lo_sweep.md), the chain at ss_cold 0 to 8 dB low.
     - covered
   * - M1
     - At ss_cold one mismatch sample in about 300 halved the beta multiplier's current, and the
       gm reference ran away and starved the quad.
     - serious
     - Beta multiplier on 2/2 um units with 4.8 kohm.
     - gain_high_mismatch_cold, 100 samples at ss_cold.
     - covered
   * - M2
     - A reset after enable rises ends the wake count, and with enable high from power-up none
       runs, so settling can fall before the mixer is awake.
     - medium
     - Documents: release rst_n before raising enable.
     - Logic bench. No chain run.
     - documented
