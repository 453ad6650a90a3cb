# fumarole-ladder datasheet

fumarole-ladder is a 2.44 GHz double-balanced downconversion mixer for SKY130 receivers. It takes a 100 ohm differential RF port and a 0 dBm differential LO, and it drives a 10 MHz differential IF into an ADC with 1 pF on each input. The quad's downconverted current is injected into an R-2R ladder that returns to the supply, and the node at which it enters sets the gain: the ladder output in the high range, or the node two sections deeper in the low range, 12.04 dB down by the resistor ratio alone. Two pins select the range through a small synchronous controller, which never leaves the quad without a load.

![The drawn mixer_core](layout.png)

![The drawn lo_buffer](lo_buffer_layout.png)

```
rf_p/rf_n --> rf_match --> transconductor --> quad --> tap switches --> R-2R ladders --> followers --> if_p/if_n
 (100 ohm)    (coil, DC     (+ bleeders)       ^           ^             (to vdd)       (AC-coupled)   (1 pF each)
              block, R_p)                      |           |
lo_p/lo_n --> lo_buffer -----------------------+           |
sel_high, sel_low, clk, rst_n, enable --> range_ctrl ------+--> settling
                                              bias --> vb_rf, vb_bleed, ib_p, ib_n, vcm
```

The transconductor, quad, ladders and tap switches form mixer_core, which is drawn common-centroid and signed off from its extracted layout (7502 um² and 431 fF of wiring capacitance in the extraction of the CI run, see Characteristics). The LO buffer is drawn too, its two chains as mirror images (4136 um² and 689 fF in the same run). The matching coil is off-chip and is modelled as an inductor with its series loss (Q of 8).

## Pins

| Pin | Direction | Description |
|---|---|---|
| rf_p, rf_n | input | RF, 100 ohm differential port, DC-blocked inside rf_match |
| lo_p, lo_n | input | LO, 0 dBm differential sine, 50 ohm a side, AC-coupled inside |
| if_p, if_n | output | IF at vcm, each into a 1 pF ADC load |
| sel_high, sel_low | input | range select, CMOS, asynchronous |
| clk, rst_n | input | control clock (50 MHz at most) and asynchronous reset, active low |
| enable | input | power-down, active high, CMOS, asynchronous; low turns every block off while the LO may keep running |
| settling | output | high for 32 clock cycles after reset and after a range change, and from enable falling to 160 cycles after it rises. A reset ends that count and leaves only its own 32 cycles. |
| vdd, vss | supply | 1.62 to 1.98 V |

## Operating conditions

| Parameter | Min | Typical | Max | Unit |
|---|---|---|---|---|
| Supply vdd | 1.62 | 1.8 | 1.98 | V |
| Temperature | -40 | 27 | 85 | C |
| RF frequency | | 2.44 | | GHz |
| LO frequency (low-side) | | 2.43 | | GHz |
| LO level, differential, 50 ohm a side | | 0 | | dBm |
| IF frequency | | 10 | | MHz |
| ADC load, each side | | 1 | | pF |
| Control clock | | 50 | 50 | MHz |

## Operation

After reset the high range is selected and settling is high. The select pins are synchronised by two flip-flops each. A level of 10 (sel_high, sel_low) selects the high range, 01 the low range, and 00 and 11 hold the present range. On a change the new tap is turned on one clock cycle before the old one is turned off, and the tap drivers turn a switch on faster than off, so an asynchronous reset, which swaps both taps in one step, also keeps the quad loaded. A change steps the ladder's common mode by about 0.2 V, which the coupling capacitors pass to the followers, so settling is raised for 32 cycles. You should ignore the IF while settling is high.

| Event | Timing |
|---|---|
| rst_n release to the first counted edge | 2 rising edges of clk (synchroniser) |
| select pin change to the new tap on | 4 rising edges of clk when the pins change between edges (2 in the synchroniser, 1 to decode, 1 to switch) |
| new tap on to old tap off | 1 clock cycle |
| settling after reset or a change | exactly 32 rising edges of clk, restarted by a further change |
| coupling time constant | 0.10 us at tt, 0.13 us at ss_cold, so 32 cycles at 50 MHz hold settling for five to six time constants |
| enable falling to settling high | no clock needed (the enable synchroniser is cleared and the wake flag set directly) |
| enable rising to settling low | 2 rising edges of clk (synchroniser), then 160 cycles (3.2 us at 50 MHz), ended by a reset, which leaves its own 32 cycles |

To power the mixer down, pull enable low. The LO may keep running. The bias block pulls every loop node to a rail and stops the follower currents, the core's gate bias and bleeders turn off so that the ladders rest at vdd, and each LO chain's first stage is cut from both rails with its gate clamped to vss, so every later stage rests at a rail. The range control keeps its range and raises settling at once. When enable rises, the start-up circuit restarts the bias from its zero-current state, and the mixer is awake within 2.3 us at every corner (Characteristics). settling falls 160 cycles after the synchronised rise, which covers the wake-up with margin, so you can use the IF as soon as settling is low. This holds only when no reset follows the rise of enable. A reset during the wake count ends it, and settling can then fall before the mixer is awake, so release rst_n before you raise enable. At power-up, hold enable low until rst_n is released, because with enable high from power-up no wake count runs and settling falls 34 clock edges after rst_n is released, which can be before the bias has started. A low pulse on enable shorter than a clock cycle still raises settling for the whole count.

The logic testbench (tests/logic/range_ctrl_tb.sv, `make logic`) checks each of these rows and that neither tap is ever off together with the other, with the model's IF stepping 12.04 dB between the ranges. If the LO is stopped and restarted, apply a reset or write the range again, with enable low or after the wake-up, before you use the IF, because a stopped LO buffer rests at its trip point or at a rail and the quad then carries almost no current.

## Characteristics

The corners are tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -40 C, high R and C) and ff_hot (ff, 1.98 V, 85 C, low R and C). Unless a row says otherwise, a figure comes from the clean-clone CI run of commit b4401b3 (`bash .ci/run`, 2026-12-26 from 10:11 UTC, the CI run), in which every bench simulates mixer_core and lo_buffer as extracted from their layouts (wiring capacitance, no wire resistance) and the other cells from their schematics with estimated wire loads. In the Source column, "extracted" means both drawn cells. Gain is the differential IF at the ADC load over the differential RF voltage at the port.

| Figure | Limit | tt | ss_cold | ff_hot | Source |
|---|---|---|---|---|---|
| Conversion gain, high range (chain.gain_high_db) | at least 12 dB | 15.74 | 16.73 | 14.39 | extracted |
| Conversion gain, low range (chain.gain_low_db) | | 3.89 | 4.93 | 2.59 | extracted |
| Range step, high to low (chain.range_step_db) | 11.5 to 12.5 dB | 11.85 | 11.80 | 11.80 | extracted |
| Range step of the drawn core alone (core.range_step_db) | 11.5 to 12.5 dB | 11.94 | 11.95 | 11.85 | extracted core |
| IF frequency (chain.if_freq_mhz) | 9.9 to 10.1 MHz | 10.00 | 10.01 | 10.00 | extracted |
| Power, LO running (chain.power_mw) | at most 16 mW at tt | 12.51 | 8.65 | 20.64 | extracted |
| Supply current, enable low, 0 dBm LO running (off.off_current_ua) | at most 10 uA | 0.005 uA | 0.0006 uA | 1.81 uA | extracted |
| Wake-up, enable rising to the IF within 0.5 dB of its settled gain (wake.wake_us) | at most 5 us | 1.52 us | 2.24 us | 0.97 us | extracted |
| LO drive, worst duty-cycle error at 6 dB above, at and 6 dB below 0 dBm (lo_drive.duty_error_pct) | at most 2 % | 0.29 | 1.31 | 0.46 | extracted LO buffer |
| LO drive, slowest 10 to 90 % edge at the same drives (lo_drive.edge_ps) | at most 60 ps | 46.2 | 59.0 | 43.0 | extracted LO buffer |
| LO buffer power at 0 dBm (lo_drive.power_mw) | | 6.28 | 4.49 | 11.21 | extracted LO buffer |
| Supply rejection, worst of 10 mismatch samples (supply.psrr_db) | at least 30 dB | 50.9 | | | extracted |
| High-range gain of the frozen quad, gate node to IF, worst of 100 mismatch samples at ss_cold (gain_ac.gain_high_db) | at least 12 dB | | 14.11 | | extracted core |
| S11 at 2.44 GHz (s11.s11_db) | at most -6 dB | -30.0 | -18.9 | -22.9 | extracted core |
| IF -3 dB bandwidth, high range (ifbw.bw_high_mhz) | at least 30 MHz | 136.9 | 109.7 | 173.6 | extracted core |
| IF lower -3 dB edge, high range (model.block_edge_low_high_mhz) | | 1.48 | 1.21 | 1.87 | extracted core |
| Follower phase margin, each side (stability.pm_pos_deg, pm_neg_deg) | at least 50 deg | 75.5 | 84.5 | 68.5 | extracted core |
| vcm buffer phase margin (stability.pm_vcm_deg) | at least 50 deg | 105.7 | 104.3 | 105.9 | extracted core |
| Bias loops, worst phase margin (stability.pm_bias_deg) | at least 50 deg | 68.3 | 69.0 | 65.2 | extracted core |
| Bias start-up after 1 and 100 us ramps (startup.settle_us) | at most 5 us | 1.05 | 1.89 | 0.52 | extracted core |
| DSB noise figure, estimate (noise.nf_dsb_db, stretch, see Noise) | at most 15 dB | 12.5 | 11.2 | 14.0 | extracted core |
| IIP3, high range (model.iip3_dbm, stretch) | at least -15 dBm | -3.1 | -5.1 | -3.8 | model |
| 1 dB compression, high range (model.p1db_dbm) | | -13.0 | -17.2 | -13.9 | model |
| Low-range gain loss at -15 dBm against -40 dBm (compress.compression_low_db) | at most 1 dB | 0.49 | 1.04 | 0.76 | extracted |
| Model gain against the chain, high range (model.gain_error_db) | at most 1 dB | 0.36 | 0.22 | 0.41 | model and extracted |
| Model gain against the chain, low range (model.gain_error_low_db) | | 0.28 | 0.07 | 0.36 | model and extracted |
| Range control testbench, failed checks (logic.failures) | 0 | 0 | | | RTL |
| Range control reset test, unknown outputs (logic.unknown_outputs) | 0 | 0 | | | RTL |
| Setup slack, slow and fast library corners, 5 % derate (flow.setup_slack_*_ns) | at least 0 ns | 4.38, 4.80 | | | routed range_ctrl |
| Hold slack, slow and fast library corners, 5 % derate (flow.hold_slack_*_ns) | at least 0 ns | 0.256, 0.108 | | | routed range_ctrl |
| Routing and antenna violations (flow.route_violations) | 0 | 0 | | | routed range_ctrl |

The low-range compression row is the project's own. It misses by 0.04 dB at ss_cold, where the quad runs out of headroom at 1.62 V, and three recorded attempts did not close it (doc/failures/compression.md, compression_gm_reference.md and compression_quad_current.md), so it stands in signoff/pending as out of reach. The off-current and wake-up rows are the project's own for the enable pin (doc/power_down.md). At the crossing ss, 1.62 V, 85 C with high R and C the chain reads 16.25 dB of high-range gain, a range step of 11.88 dB and a 10.00 MHz IF (signoff/crossing.toml in the same run). The flow slacks are OpenSTA's on the routed range_ctrl at the sky130hd corners ss_100C_1v60 and ff_n40C_1v95, one corner loaded at a time, with a 50 MHz clock. The clock tree of the routed block reaches 26 flip-flops (the flow's clock-tree report in the same run).

The sections below name the run that made each figure. The curves come from a run on the third release's circuits, before the power-down switches were added to the bias and the LO buffer and before the LO buffer was repaired and drawn, and were not rerun for this release. The LO drive sweep, the transistor two-tone run and the crossings were made before the beta multiplier was rebuilt from long units (doc/failures/bias_mismatch.md) and were not rerun after it.

## Curves

The curves were made by scripts/curves/run.sh, the script of `make curves`, on 2026-12-25 from 06:23 UTC (the curves run), at tt with the extracted core, on the third release's circuits, before the power-down switches were added; they were not rerun for this release. The script runs each deck through `signoff sim` with scripts/curves/curves.toml and draws the PNGs with scripts/curves/plot.py.

## IF response

![Gain against IF frequency, both ranges](curves/if_response.png)

The coupling capacitors set the lower -3 dB edge and the ladder node and the followers the upper one. The gain at 5 MHz is 0.27 dB below the gain at 10 MHz in both ranges. The curve is an AC run of the IF path with the quad frozen at tt (the curves run, scripts/curves/if_response.sp, extracted core). It gives 1.48 and 136.9 MHz in the high range and 1.49 and 144.3 MHz in the low range, referred to the 10 MHz gain.

| Edge | Range | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| lower -3 dB | high | 1.48 MHz | 1.21 MHz | 1.87 MHz |
| upper -3 dB | high | 137.1 MHz | 109.8 MHz | 173.9 MHz |
| lower -3 dB | low | 1.49 MHz | 1.21 MHz | 1.87 MHz |
| upper -3 dB | low | 144.4 MHz | 117.2 MHz | 180.0 MHz |

The edges in this table are the block figures of the model bench (model.block_edge_*), from the same frozen AC run at each corner; the CI run of this release read them the same to the digits shown. The curve itself is from the third release's circuits.

## Gain against input power

![Gain against available input power, both ranges, transistors and model](curves/gain_vs_power.png)

The solid curves are the whole chain on transistors with the taps held, one 100 ns window after a 500 ns pre-roll at each power (the curves run, scripts/curves/power_sweep.sp, tt, extracted core). The 1 dB compression point is -14.2 dBm available in the high range and -12.5 dBm in the low range, read by linear interpolation between -15 and -10 dBm. The dashed curves are the model at tt, from the gain_vs_power.csv that the model bench wrote in the third release's release run, drawn by `scripts/curves/plot.py --model`. The model holds the compression of the quad current, which is the same in both ranges, but not the headroom that the IF swing takes from the high range's ladder node, so it reads the high range 0.8 dB high and the low range 0.9 dB low at -10 dBm.

The two-tone intercept on transistors (`signoff sim benches/datasheet.toml two_tone --corner tt`, the command of `make two-tone`, benches/two_tone.sp, tones at 2.440 and 2.441 GHz and -30 dBm available each, high range, tt, extracted core, 2026-12-25 from 15:49 UTC, on this release's circuits) is -2.3 dBm, with the third-order products 55.4 dB below the wanted ones, as on the third release's circuits. The model's two-tone run at the same corner (the same tones, -30 dBm each) gives -3.1 dBm in the CI run, 0.8 dB lower.

## Input match

![S11 against frequency](curves/s11.png)

S11 is -30.1 dB at 2.44 GHz and stays below -10 dB from 1.83 to 2.88 GHz at tt (the curves run, scripts/curves/s11_sweep.sp, quad frozen, extracted core). The match is a series coil of 5.7 nH with a Q of 8, an 8 pF DC block and a shunt MIM trim against R_p of 200 ohm at each gate.

## Supply rejection

![Supply rejection against ripple frequency](curves/supply_rejection.png)

With 20 mV of ripple on vdd, the LO running and no RF, the rejection to the differential IF is 60.6, 56.5, 56.3, 54.7 and 54.3 dB at 1, 3, 10, 30 and 100 MHz at tt without mismatch (the curves run, scripts/curves/ripple.sp, high range, extracted core). The ripple reaches each IF side almost whole (the model bench reads each side's gain within 1 dB of 0 dB), so the rejection rests on matching, and the row is held by the worst of 10 fixed-seed mismatch samples at 10 MHz. No mismatch sample was run at the other ripple frequencies.

## Mismatch

Over 10 fixed-seed mismatch samples at tt (the CI run, step bench with the taps held), the range step reads 11.79 to 11.93 dB and the high-range gain 14.94 to 17.38 dB. The worst supply rejection of the same samples is 50.9 dB. The untrimmed differential IF offset is at most 12.4 mV (step.if_offset_mv, high range, sample 3). At ss_cold, where the bias has the least headroom, the frozen quad's high-range gain from the gate node to the IF reads 14.11 dB or more over 100 samples (gain_high_mismatch_cold) and 13.57 dB or more over 1000 samples outside CI (doc/failures/bias_mismatch.md). The offset has no limit. On the same samples the quad gate lines read 50.05 to 51.57 % duty cycle at 0 dBm (step.lo_duty_p_pct), and the LO at the RF port -86.9 to -75.3 dBm differential (step.lo_leak_dbm). Gain error and offset are untrimmed.

## LO drive

The LO buffer is specified for the 0 dBm LO and holds the quad's switching with the LO 6 dB below it at every corner, so a board or an on-chip LO distribution may lose up to 6 dB. In the CI run the quad gate lines keep a duty cycle of 50 +/- 1.31 % and 10 to 90 % edges of at most 59.0 ps at 6 dB above, at and 6 dB below 0 dBm (lo_drive rows, extracted LO buffer into its quad and LO lines). The whole chain at ss_cold, run by `make lo-sweep` (doc/lo_sweep.md, both drawn cells extracted), gives:

| LO below 0 dBm (dB) | Duty cycle, p line (%) | Rise and fall, p line (ps) | High-range gain (dB) |
|---|---|---|---|
| 0 | 51.74 | 61.45, 51.30 | 16.71 |
| 2 | 51.64 | 61.47, 51.37 | 16.70 |
| 4 | 51.93 | 61.42, 51.30 | 16.72 |
| 6 | 50.93 | 61.17, 51.33 | 16.68 |
| 8 | does not switch | | -63.02 |

Note that the chain's rise at ss_cold reads 61.4 ps, over the 60 ps of the lo_drive row, partly because of the chain's 7 ps maximum time step (doc/failures/lo_buffer_drive_margin.md). At ss_cold the margin ends between 7 and 8 dB low. Below the lowest specified supply it ends at once: on the extracted buffer at ss and -40 C the 6 dB-low case stops switching at 1.60 V, and the 0 dBm rise reaches 60.7 ps there (doc/failures/lo_buffer_drive_margin.md).

## Power

| Block | Power at tt |
|---|---|
| LO buffer | 6.31 mW |
| mixer_core (transconductor, bleeders, quad, ladders, tap drivers) | 3.33 mW |
| bias (beta multiplier, gm reference, replica, follower currents, vcm) | 1.77 mW |
| followers | 1.10 mW |
| Total | 12.50 mW |

The powers come from supply ammeters in circuits/top.spice, averaged over 100 ns with the LO running and a -40 dBm tone in the high range (`signoff sim benches/datasheet.toml power --corner tt`, the command of `make power`, benches/power.sp, tt, mixer_core and lo_buffer extracted, 2026-12-26 from 11:21 UTC, with the rebuilt beta multiplier; the run before the repair, on 2026-12-25, read the same to the digits shown). The fourth release's buffer read 4.55 mW in the same bench. The repaired buffer's wider stage 1 and its two added stages hold the drive margin (LO drive), and its drawn wiring adds about 1 mW, so it is over the LO buffer's budget of 5.5 mW, which signoff/pending lists. The mixer's power row (at most 16 mW at tt) still holds. The bias row holds the follower bias currents, which the bias block draws from vdd.

## Noise

The DSB noise figure is an estimate, because ngspice has no periodic noise analysis and its devices are silent in transient. The noise bench freezes the quad in each phase and splits the noise at the quad. Devices ahead of it (the match's coil loss and R_p, the transconductor and the bleeders) are read at the signal and image frequencies, 2.44 and 2.42 GHz, against the source noise in the same sideband, so their flicker noise, which the switching moves to the LO's harmonics, is left out. Devices behind it (the quad switches, ladders, tap switches, followers and bias) are read at 10 MHz and referred to the input through the conversion gain, taken as 2/pi times the frozen quad's RF current into the ladder per volt at the gates. That product reads 0.1 to 0.4 dB above the chain transient (model bench, product_error_db), so the estimate may be slightly low. It also leaves out the noise at the LO's harmonic sidebands and the noise that the quad switches make while both conduct.

| Corner | Estimate | Ahead of the quad, per sideband at the gate | Behind the quad, at the gate | Largest parts |
|---|---|---|---|---|
| tt | 12.5 dB | 2.53 nV/rtHz | 3.73 nV/rtHz | followers and bias 62 %, transconductor 21 % |
| ss_cold | 11.2 dB | 2.36 nV/rtHz | 3.10 nV/rtHz | followers and bias 57 %, transconductor 26 % |
| ff_hot | 14.0 dB | 2.58 nV/rtHz | 4.41 nV/rtHz | followers and bias 67 %, transconductor 16 % |

The figures are from the noise bench in the CI run (see Characteristics, extracted core), with the bench as committed. The third release's run took the conversion gain from a short switching transient instead, which costs about 4 minutes a corner, and read 12.7, 11.2 and 14.2 dB. The followers' input pairs dominate. Before they were enlarged, the estimate read 15.2 to 18.1 dB (doc/design_review.rst, R4.2).

## Model

model/mixer.sv is a real-number SystemVerilog model of the chain, evaluated every 5 ps. It carries the match gain, the effective transconductance into the quad at 2.44 GHz with its cubic term, a clip on each quad side, commutation by the sign of the LO, the ladder transresistance of the tap that is on, one IF pole per range, the coupling high-pass and each side's supply gain. Its inputs are the differential port voltage (rf), the differential LO (lo), the supply (vdd) and the two tap controls, and its outputs are each IF side about its common mode and unloaded, which is high while both taps are off.

The model bench (benches/model/run.py, `make model` at tt) derives the parameters at each corner from block simulations on the extracted core, runs the model, and compares it with one chain transient at the same corner. Each model figure is printed beside the block figure that it came from.

| Parameter | Meaning | tt | ss_cold | ff_hot | Block simulation |
|---|---|---|---|---|---|
| SupplyNominal | corner supply | 1.8 V | 1.62 V | 1.98 V | |
| MatchGain | port to gate at 2.44 GHz | 1.750 | 1.942 | 1.548 | AC, match with the frozen quad |
| Gm | transconductance into the quad at 2.44 GHz | 8.91 mS | 7.89 mS | 10.16 mS | AC, gate drive and 1 A injection at n0 |
| Gm3 | cubic term | -0.0374 A/V³ | -0.0427 A/V³ | -0.0646 A/V³ | large-signal run at 2.44 GHz |
| ClipCurrent | fall of a side's current at which it clips | 0.63 mA | 0.35 mA | 0.57 mA | large-signal run, its 1 dB point |
| RtHigh, RtLow | quad current to differential IF at 10 MHz | 644 / 163 ohm | 721 / 182 ohm | 549 / 140 ohm | AC, gate drive in each range |
| HighPassMhz | coupling high-pass | 1.52 MHz | 1.24 MHz | 1.94 MHz | AC sweep, lower -3 dB edge |
| PoleHighMhz, PoleLowMhz | IF pole of each range | 133.6 / 140.8 MHz | 107.5 / 114.9 MHz | 167.6 / 173.4 MHz | AC sweep, upper -3 dB edge |
| SupplyPRe, SupplyPIm | vdd to if_p at 10 MHz | 0.976, -0.072 | 0.899, -0.128 | 1.064, 0.003 | AC on vdd |
| SupplyNRe, SupplyNIm | vdd to if_n at 10 MHz | 0.976, -0.072 | 0.899, -0.128 | 1.064, 0.003 | AC on vdd |

The poles are placed so that the model's -3 dB edges, referred to its 10 MHz gain, fall on the block's. The wake time (WakeUs) comes from the wake bench's bias and LO buffer parts at the same corner, run by the model bench; the model holds its IF at zero for that long after enable rises, and its filters then restart from rest. Every parameter of the table comes from the model bench in the CI run (see Characteristics), whose chain transient starts from the state that the LO sets up. The model's checks in the same run are:

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| Gain, high range: model, chain transient (dB) | 16.11, 15.75 | 16.94, 16.72 | 14.81, 14.40 |
| Gain, low range: model, chain transient (dB) | 4.18, 3.90 | 4.99, 4.92 | 2.96, 2.60 |
| Product of the block parameters against the chain, high range (dB) | 0.37 | 0.22 | 0.41 |
| Wake time, the later of the bias and the LO buffer (us) | 1.42 | 2.12 | 0.87 |
| IIP3: model two-tone run, from Gm and Gm3 (dBm) | -3.13, -2.85 | -5.06, -4.86 | -3.83, -3.59 |
| 1 dB compression, high range: model, large-signal run (dBm) | -13.01, -13.01 | -17.17, -17.18 | -13.91, -13.91 |
| Supply rejection: model, AC (dB) | 82.9, 82.9 | 81.8, 81.8 | 84.5, 84.5 |
| Supply gain of each side: model, AC (dB) | -0.19, -0.19 | -0.84, -0.84 | 0.54, 0.54 |
| Lower -3 dB edge, high and low range: model (MHz) | 1.485, 1.486 | 1.211, 1.212 | 1.868, 1.868 |
| Upper -3 dB edge, high and low range: model (MHz) | 137.0, 144.3 | 109.8, 117.2 | 173.8, 179.8 |

The model's edges are searched on the model with the quad held, and agree with the block's within 0.1 %. The supply rejection of the model is that of the nominal circuit, which has no mismatch, so it says only that each side's path is carried. The rejection that you can count on is the mismatch row in the table above.

The model has no headroom limit. At -10 dBm it reads the high range 0.8 dB above the transistors and the low range 0.9 dB below them (gain against input power above), and it does not hold the extra compression that the IF swing causes at the high range's ladder node.
