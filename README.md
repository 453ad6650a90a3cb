# fumarole-ladder

fumarole-ladder is a 2.44 GHz double-balanced downconversion mixer IP for SKY130 radio receivers. A pseudo-differential common-source transconductor, matched to a 100 ohm port through a lumped L-match, drives an NMOS switching quad. The quad's downconverted current is injected into an R-2R ladder that returns to the supply and acts as a programmable transresistance. In the high range the current enters the ladder output node n0, and in the low range it enters the node two sections deeper, where the resistor ratio alone lowers the gain by 12.04 dB. Two unity-gain Miller followers, AC-coupled to the ladder outputs, drive the IF into a 1 pF ADC load on each side. A synthesisable range control selects the tap without ever leaving the quad without a load.

```
rf_p/rf_n --> rf_match --> transconductor --> quad --> tap switches --> R-2R ladders --> followers --> if_p/if_n
 (100 ohm)    (coil, DC     (+ bleeders)       ^           ^             (to vdd)       (AC-coupled)   (1 pF each)
              block, R_p)                      |           |
lo_p/lo_n --> lo_buffer -----------------------+           |
sel_high, sel_low, clk, rst_n, enable --> range_ctrl ------+--> settling
                                              bias --> vb_rf, vb_bleed, ib_p, ib_n, vcm
```

## Results

![The drawn mixer_core: the two ladders' units interleaved in one row at the top, the tap switches and drivers beside them, the quad below, and the transconductor with its bleeders at the bottom](doc/layout.png)

![The drawn lo_buffer: the two chains as mirror images, the coupling capacitors at the top, stage 1 with its header beside the centre line, and the light stages and output stages toward each side](doc/lo_buffer_layout.png)

The figures below come from the clean-clone CI run of commit b4401b3: `bash .ci/run` on 2026-12-26 from 10:11 UTC, on 8 cores of an AMD EPYC of family 26 (lscpu's model name is "AMD EPYC"), with nothing else running. Its `make test` runs `signoff run signoff/core.toml` and `signoff run signoff/lo_buffer.toml`, then `signoff run signoff/mixer.toml` with signoff/crossing.toml beside it, in ngspice 45 at the corners tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -40 C, high R and C) and ff_hot (ff, 1.98 V, 85 C, low R and C). In that run every bench simulates mixer_core and lo_buffer as extracted from their drawn layouts by Magic, with the wiring's capacitance (parasitics "c", no wire resistance), and every other cell (rf_match, followers, bias) from its schematic with the estimated wire loads of circuits/top.spice. The Source column says which. A row that misses is listed in signoff/pending. doc/datasheet.md carries the same figures with the curves, the model's parameters and the power of each block.

Verdicts of that run: SIGNOFF PASS for core, lo_buffer and crossing, and SIGNOFF OPEN for mixer, whose only failing row is the project's low_range_compression, which three recorded attempts show out of reach. `make test` took 1224 s of wall time on that host; the time varies from machine to machine (doc/signoff_cost.md).

| Row | Limit | tt | ss_cold | ff_hot | Source | Status |
|---|---|---|---|---|---|---|
| Conversion gain, high range (chain.gain_high_db) | at least 12 dB | 15.74 | 16.73 | 14.39 | extracted core and LO buffer | met |
| Range step, high to low (chain.range_step_db) | 11.5 to 12.5 dB | 11.85 | 11.80 | 11.80 | extracted core and LO buffer | met |
| Range step over 10 mismatch samples at tt, taps held by the bench (range_step_mismatch, own row) | 11.5 to 12.5 dB | 11.79 to 11.93 | | | extracted core and LO buffer | met |
| High-range gain of the frozen quad, gate node to IF, worst of 100 mismatch samples at ss_cold (gain_ac.gain_high_db, gain_high_mismatch_cold, own row) | at least 12 dB | | 14.11 | | extracted core | met |
| Range step of the drawn core alone (core.range_step_db, core_range_step) | 11.5 to 12.5 dB | 11.94 | 11.95 | 11.85 | extracted core | met |
| IF frequency (chain.if_freq_mhz) | 9.9 to 10.1 MHz | 10.00 | 10.01 | 10.00 | extracted core and LO buffer | met |
| Power, LO running (chain.power_mw) | at most 16 mW at tt | 12.51 | | | extracted core and LO buffer | met |
| Supply rejection, worst of 10 mismatch samples (supply.psrr_db) | at least 30 dB | 50.9 | | | extracted core and LO buffer | met |
| S11 at 2.44 GHz (s11.s11_db) | at most -6 dB | -30.0 | -18.9 | -22.9 | extracted core | met |
| IF -3 dB bandwidth, high range (ifbw.bw_high_mhz) | at least 30 MHz | 136.9 | 109.7 | 173.6 | extracted core | met |
| Follower phase margin, each side (stability.pm_pos_deg, pm_neg_deg) | at least 50 deg | 75.5 | 84.5 | 68.5 | extracted core | met |
| vcm buffer phase margin (stability.pm_vcm_deg) | at least 50 deg | 105.7 | 104.3 | 105.9 | extracted core | met |
| Bias loops, worst phase margin (stability.pm_bias_deg) | at least 50 deg | 68.3 | 69.0 | 65.2 | extracted core | met |
| Bias start-up after 1 and 100 us ramps, latest of every bias output (startup.settle_us) | at most 5 us | 1.05 | 1.89 | 0.52 | extracted core | met |
| Supply current with enable low and the LO running (off.off_current_ua, own row) | at most 10 uA | 0.005 | 0.0006 | 1.81 | extracted core and LO buffer | met |
| Wake-up, enable rising to the IF within 0.5 dB of its settled gain (wake.wake_us, own row) | at most 5 us | 1.52 | 2.24 | 0.97 | extracted core and LO buffer | met |
| LO drive, worst duty-cycle error of the quad gate lines at 6 dB above, at and 6 dB below 0 dBm (lo_drive.duty_error_pct, lo_drive_duty, own row in signoff/lo_buffer.toml) | at most 2 % | 0.29 | 1.31 | 0.46 | extracted LO buffer | met |
| LO drive, slowest 10 to 90 % edge of the quad gate lines at the same drives (lo_drive.edge_ps, lo_drive_edge, own row) | at most 60 ps | 46.2 | 59.0 | 43.0 | extracted LO buffer | met |
| Model gain against the chain transient, high range (model.gain_error_db) | at most 1 dB | 0.36 | 0.22 | 0.41 | model and extracted core and LO buffer | met |
| Model conversion gain, high range (model.gain_high_db) | | 16.11 | 16.94 | 14.81 | model | |
| Model conversion gain, low range (model.gain_low_db) | | 4.18 | 4.99 | 2.96 | model | |
| Model gain against the chain, low range (model.gain_error_low_db) | | 0.28 | 0.07 | 0.36 | model and extracted core and LO buffer | |
| IIP3, from the model (model.iip3_dbm, stretch) | at least -15 dBm | -3.1 | -5.1 | -3.8 | model | met |
| DSB noise figure, estimate (noise.nf_dsb_db, stretch) | at most 15 dB | 12.5 | 11.2 | 14.0 | extracted core | met |
| Low-range compression at -15 dBm (compress.compression_low_db, own row) | at most 1 dB | 0.49 | 1.04 | 0.76 | extracted core and LO buffer | missed at ss_cold, out of reach |
| Range control testbench, failed checks (logic.failures) | 0 | 0 | | | RTL in Icarus | met |
| Range control reset test, unknown outputs (logic.unknown_outputs) | 0 | 0 | | | RTL in Icarus | met |
| Setup slack at the slow and fast corners, 5 % derate (flow.setup_slack_slow_ns, _fast_ns) | at least 0 ns | 4.38, 4.80 | | | routed range_ctrl | met |
| Hold slack at the slow and fast corners, 5 % derate (flow.hold_slack_slow_ns, _fast_ns) | at least 0 ns | 0.256, 0.108 | | | routed range_ctrl | met |
| Routing and antenna violations (flow.route_violations) | 0 | 0 | | | routed range_ctrl | met |

The model bench prints each part of the model beside the block figure that it came from (doc/datasheet.md, Model). The product of the block parameters reads 0.37, 0.22 and 0.41 dB above the model bench's own chain transient at tt, ss_cold and ff_hot. The model's wake time is no longer typed in: the model bench runs the wake bench's bias and LO buffer parts at its corner and reads 1.42, 2.12 and 0.87 us (model.wake_blocks_us), after which the model's filters restart from rest. On transistors, one two-tone run at tt (`make two-tone`, 2026-12-25 from 15:49 UTC, extracted core, on the fourth release's circuits) gave an IIP3 of -2.3 dBm against the model's -3.1 dBm; it was not rerun on this release's LO buffer or on the rebuilt beta multiplier. The logic and flow rows have no corners, because the testbench and reset test are RTL simulations and the flow runs its own sky130hd library corners (ss_100C_1v60 and ff_n40C_1v95). The off-current and wake-up rows are the project's own for the power-down pin; doc/power_down.md splits them by block. Power at ss_cold and ff_hot is 8.6 and 20.6 mW, and the limit applies at tt only.

The drawn core measures 7502 um² and carries 431 fF of extracted wiring capacitance, and the drawn LO buffer measures 4136 um² and carries 689 fF (lo_buffer.area_um2 and lo_buffer.wiring_fF of `signoff run signoff/lo_buffer.toml` in the same run). Both pass DRC and LVS against circuits/core.spice and circuits/lo_buffer.spice in the same run, and the planted layout fault (tests/faults/layout_wrong_unit.patch, one ladder unit wired to the wrong node) fails LVS. In the same run the planted circuit faults fail their rows on patched copies: no_startup (bias start-up devices removed), no_miller_cap (follower compensation capacitor left out) and bias_off_switch_missing (the gm reference's pull-up on its loop node left out). The planted logic fault logic_break_before_make fails the range control's testbench.

At the crossing ss, 1.62 V, 85 C, high R and C, signoff/crossing.toml holds the project's own rows for the chain with the extracted core and LO buffer: IF frequency 10.00 MHz, high-range gain 16.25 dB and range step 11.88 dB, all met (`signoff run signoff/crossing.toml` in the same run).

The high-range gain is set by a gm reference loop (circuits/gm_ref.spice), which holds the transconductor's gm at a fixed multiple of 1/R of the ladder's poly. Over the four crossings of process, supply, temperature and passives in doc/crossings.md (schematic, second release) it reads 14.24 to 17.25 dB, against 12.98 to 19.63 dB with the first release's beta multiplier.

### LO drive margin

The LO buffer switches the quad with the LO 6 dB below its 0 dBm nominal at every corner. Each chain has a stage 1 of five 4/10 um units, self-biased through 5.5 kohm behind a 0.5 pF MIM capacitor, then three light 2/5.35 um inverters, a 4.5/15.5 um stage and a 12/43 um output stage, with stage 1's header, foot and gate clamp holding the chain at the rails while enable is low. The lo_drive rows above come from benches/lo_drive.sp, the buffer into its quad and LO lines. The whole chain at ss_cold (`make lo-sweep`, doc/lo_sweep.md, 2026-12-25, both drawn cells extracted, before the beta multiplier was rebuilt) keeps its high-range gain within 0.03 dB of the 0 dBm figure down to 6 dB low and stops switching 8 dB low:

| LO below 0 dBm (dB) | Duty cycle, p line (%) | Rise and fall, p line (ps) | High-range gain (dB) |
|---|---|---|---|
| 0 | 51.74 | 61.45, 51.30 | 16.71 |
| 2 | 51.64 | 61.47, 51.37 | 16.70 |
| 4 | 51.93 | 61.42, 51.30 | 16.72 |
| 6 | 50.93 | 61.17, 51.33 | 16.68 |
| 8 | does not switch | | -63.02 |

Below the lowest specified supply the margin ends at once: at ss, -40 C and 1.60 V the extracted buffer no longer switches 6 dB low. In the chain the rise reads 61.4 ps, over the 60 ps that the lo_drive row holds in the block bench (59.0 ps). About 1.6 ps of that comes from the chain's 7 ps maximum time step, so the two agree within about 1 ps, and the edge margin at ss_cold is thin. The buffer draws 6.28 mW at tt (lo_drive), over its budget of 5.5 mW, which signoff/pending lists. The LO that leaks out of the RF port at tt reads -81.5 dBm differential without mismatch (`signoff sim signoff/mixer.toml step --corner tt --samples 0`), against -81.7 dBm with the fourth release's buffer, and -86.9 to -75.3 dBm over the 10 mismatch samples of the CI run (step.lo_leak_dbm). doc/failures/lo_buffer_drive_margin.md records the failure, each remedy tried, the trim on the extracted layout and where the buffer breaks past its nominal drive and supply.

### Mismatch

The mismatch rows psrr and range_step_mismatch run 10 fixed-seed samples at tt with the kit's mismatch switch (MC_MM_SWITCH = 1) on. In these models that draws mismatch for every nfet_01v8 and pfet_01v8, for the body and the contact heads of every res_high_po unit (its Pelgrom term and end term), and for the MIM capacitors; the matching coil is an ideal inductor with its loss and has no draw. Over the 10 samples the range step reads 11.79 to 11.93 dB and the high-range gain 14.94 to 17.38 dB, and the worst untrimmed DC offset of the differential IF is 12.4 mV (step.if_offset_mv, sample 3, high range, mean over two IF periods). The offset has no limit.

gain_high_mismatch_cold runs 100 fixed-seed samples at ss_cold, where the bias has the least headroom. Its bench (benches/gain_ac.sp) reads the high-range gain from the gate node to the IF with the quad frozen in each LO phase, one operating point and one AC point a phase, so a sample whose bias collapses shows at little cost. The worst of the 100 samples reads 14.11 dB (sample 63), and over 1000 samples outside CI the worst reads 13.57 dB (doc/failures/bias_mismatch.md). `make mismatch-sample SAMPLE=N` runs the step bench and this deck on sample N of the sign-off's draw at ss_cold, so that a sample that fails a row can be looked at on the whole chain.

range_step_mismatch is measured on the step bench (benches/model/chain.sp), the whole chain with its taps held by the bench, each range started from the state that the LO sets up and read over two IF periods (0.5 us of simulated time a sample). The range control still drives the chain bench at every corner. On the same 10 samples the third release's step deck and this one agree within 0.004 dB on every sample, and the frozen quad's AC reads 0.08 to 0.10 dB higher, so the row keeps the transient (doc/signoff_cost.md).

## Running it

You need the tools of this machine kind: ngspice 45 with XSPICE and its Icarus co-simulation (ivlng), Icarus Verilog 13, Magic 8.3 and Netgen 1.5 (layout, extraction and LVS), OpenROAD-flow-scripts with Yosys and OpenROAD in `$FLOW_HOME` (the range control's flow), Python 3 with NumPy (the model bench), KLayout's Python module for the layout picture, GNU make, the SKY130 PDK under `$PDK_ROOT`, and `signoff`, the project's sign-off tool. `signoff` runs every bench at every corner and judges each figure against signoff/mixer.limits.toml, and checks the drawn core (DRC, LVS, extraction and its own bench) against signoff/core.limits.toml and the drawn LO buffer against the rows of signoff/lo_buffer.toml. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

To run the whole chain at the typical corner and print its figures:

```
make chain
```

To run the tests (this is what CI calls):

```
make test
```

`make model` runs the model bench at the typical corner, `make logic` the range control's self-checking testbench and reset test in Icarus, and `make flow` the range control through the stock OpenROAD flow.

`make test` compiles the range control, runs the measurement library's and the noise combination's tests, draws the core and the LO buffer with `make layout`, and then runs `signoff run signoff/core.toml` and `signoff run signoff/lo_buffer.toml`, and `signoff run signoff/mixer.toml` with `signoff run signoff/crossing.toml` beside it, and prints the sign-off runs' wall time. Every other make target draws the layouts that it needs. The mixer run holds the model bench, the range control's testbench and reset test, and its flow. signoff/crossing.toml holds the project's own rows for the chain at the crossing ss, 1.62 V, 85 C, high R and C, where the chain once stopped (doc/failures/chain.md). `make crossings` (outside CI) runs every block's shortest bench and the chain at four crossings of process, supply, temperature and passives, recorded in doc/crossings.md. `make layout-png` redraws doc/layout.png and doc/lo_buffer_layout.png with `$PYTHON_EXE`. `make lo-sweep` runs the chain at ss_cold with the LO 0, 2, 4, 6 and 8 dB below 0 dBm and writes doc/lo_sweep.md. `make preroll` repeats the chain with a 1.5 us pre-roll and one supply sample with a 1.2 us pre-roll, and writes their agreement with the CI runs to doc/preroll.md. `make curves`, `make two-tone` and `make power` make the datasheet's curves, its transistor two-tone intercept and its power per block at tt, outside CI. `make wake-whole` runs one whole wake-up, from enable rising to a settled IF, at each corner (doc/power_down.md), `make step-ac` takes the range step over the 10 mismatch samples from the frozen quad's AC (doc/signoff_cost.md), and `make mismatch-sample SAMPLE=N` (CORNER=ss_cold by default) runs the step bench and the frozen quad's gain on one mismatch sample. `make release` runs `signoff run --release` on each configuration.

## Ports

| Pin | Direction | Description |
|---|---|---|
| rf_p, rf_n | input | RF, 100 ohm differential port, DC-blocked inside rf_match |
| lo_p, lo_n | input | LO, 0 dBm differential sine, 50 ohm a side, AC-coupled inside |
| if_p, if_n | output | IF at vcm, each into a 1 pF ADC load |
| sel_high, sel_low | input | range select, CMOS, asynchronous |
| clk, rst_n | input | control clock (50 MHz at most) and asynchronous reset |
| enable | input | power-down, active high, CMOS, asynchronous; low turns every block off while the LO may keep running |
| settling | output | high for 32 clock cycles after reset and after a range change, and from enable falling to 160 cycles after it rises. A reset ends that count and leaves only its own 32 cycles. |
| vdd, vss | supply | 1.62 to 1.98 V |

## Operation

After reset the range control selects the high range. It synchronises the select pins, takes 10 as the high range and 01 as the low range, and holds the present range on 00 and 11. A change turns the new tap on one clock cycle before the old tap turns off, and the tap drivers turn a switch on faster than off, so even an asynchronous reset never leaves both taps open. A range change steps the ladder's common mode by about 0.2 V, which the coupling capacitors pass to the follower inputs, so settling is held high for 32 cycles (0.64 us at 50 MHz) after reset and after every change. You should ignore the IF while settling is high.

A stopped LO leaves each LO chain at its trip point or at a rail, and the quad may then carry almost no current. After you restart the LO, apply a reset or write the range again, with enable low or after the wake-up, before you use the IF.

To power the mixer down, pull enable low. The LO may keep running. settling rises at once without a clock, the bias, the followers, the core and the LO buffer rest at the rails, and the range control keeps its range. To wake the mixer, raise enable and wait for settling to fall, which takes 160 clock cycles (3.2 us at 50 MHz) after the range control has synchronised the rise. The mixer itself is awake within 2.3 us at every corner, so you can use the IF as soon as settling is low. This holds only when no reset follows the rise of enable. A reset during the wake count ends it, and settling can then fall before the mixer is awake, so release rst_n before you raise enable. At power-up, hold enable low until rst_n is released, because with enable high from power-up no wake count runs and settling falls 34 clock edges after rst_n is released, which can be before the bias has started. doc/power_down.md describes the off state, the wake-up and how both are measured.

## Blocks

| Cell | File | Contents |
|---|---|---|
| rf_match | circuits/rf_match.spice | coil as L with its series loss (Q of 8), 8 pF DC block, MIM trim, R_p to vb_rf |
| mixer_core | circuits/core.spice | transconductor with bleeders, quad, two ladders, four tap switches and their drivers |
| lo_buffer | circuits/lo_buffer.spice | two chains, each a self-biased stage 1 with a header, a foot and a gate clamp that hold the chain at the rails while enable is low, and five inverters into the quad gates |
| follower | circuits/follower.spice | n0 filter capacitor, C_c, R_b, two-stage Miller OTA in unity gain |
| bias | circuits/bias.spice, circuits/gm_ref.spice | beta multiplier with start-up, gm reference loop for vb_rf, replica loop for vb_bleed, follower currents, buffered vcm, and the off switches of every loop |
| range_ctrl | rtl/range_ctrl.sv | synchronisers, decoder, make-before-break, settling and wake counters |
| mixer_top | circuits/top.spice | the cells above with estimated wire loads outside the drawn core |
| mixer_core layout | layout/mixer_core.tcl | Magic script that places the kit's device generators and wires them with the helpers of layout/draw.tcl; `make layout` writes build/layout/mixer_core.gds |
| lo_buffer layout | layout/lo_buffer.tcl | Magic script in the same style, the two chains as mirror images; `make layout` writes build/layout/lo_buffer.gds |
| model | model/mixer.sv | real-number SystemVerilog model of the chain, with parameters from benches/model/run.py |
| range_ctrl flow | flow/ | the kit's stock OpenROAD flow on sky130hd, run by flow/run.sh |

Every circuit is hand-written SPICE on the kit's nfet_01v8, pfet_01v8, res_high_po and cap_mim_m3_1, except the matching coil, which is an inductor with its series loss because the coil is off-chip. The benches are plain ngspice decks in benches/, except the model bench, a Python command (benches/model/run.py) that runs its own decks and an Icarus testbench of the model. Their shared DFT and phase-margin code is benches/lib/measure.inc, tested by tests/measure.sh on the decks in tests/cases/, and the noise estimate's combination is benches/lib/noise.inc, tested by tests/noise.sh. The range control's testbench and reset test are in tests/logic/. Design failures met so far, with their causes and fixes, are in doc/failures/, and doc/design_review.rst keeps the plan review's findings with the run that covers each.

## References

The design follows B. Razavi, "The R-2R and C-2C Ladders", IEEE Solid-State Circuits Magazine, 2019, section "The R-2R Ladder", for the ladder's Norton equivalent and the mixer whose downconverted current is injected into one ladder node.
