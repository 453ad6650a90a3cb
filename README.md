# fumarole-ladder

fumarole-ladder is a 2.44 GHz double-balanced downconversion mixer IP for SKY130 radio receivers. A pseudo-differential common-source transconductor, matched to a 100 ohm port through a lumped L-match, drives an NMOS switching quad. The quad's downconverted current is injected into an R-2R ladder that returns to the supply and acts as a programmable transresistance. In the high range the current enters the ladder output node n0, and in the low range it enters the node two sections deeper, where the resistor ratio alone lowers the gain by 12.04 dB. Two unity-gain Miller followers, AC-coupled to the ladder outputs, drive the IF into a 1 pF ADC load on each side. A synthesisable range control selects the tap without ever leaving the quad without a load.

```
rf_p/rf_n --> rf_match --> transconductor --> quad --> tap switches --> R-2R ladders --> followers --> if_p/if_n
 (100 ohm)    (coil, DC     (+ bleeders)       ^           ^             (to vdd)       (AC-coupled)   (1 pF each)
              block, R_p)                      |           |
lo_p/lo_n --> lo_buffer -----------------------+           |
sel_high, sel_low, clk, rst_n --> range_ctrl --------------+--> settling
                                              bias --> vb_rf, vb_bleed, ib_p, ib_n, vcm
```

## Results

![The drawn mixer_core: the two ladders' units interleaved in one row at the top, the tap switches and drivers beside them, the quad below, and the transconductor with its bleeders at the bottom](doc/layout.png)

The figures below come from one run of `make release` (`signoff run --release` on signoff/core.toml, then on signoff/mixer.toml with signoff/crossing.toml beside it), on 2026-12-25 from 06:11 to 06:52 UTC, in ngspice 45 at the corners tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -40 C, high R and C) and ff_hot (ff, 1.98 V, 85 C, low R and C). In that run every bench simulates mixer_core as extracted from its drawn layout by Magic, with the wiring's capacitance (parasitics "c", no wire resistance), and every other cell (rf_match, lo_buffer, followers, bias) from its schematic with the estimated wire loads of circuits/top.spice. The Source column says which. A row that misses is listed in signoff/pending. doc/datasheet.md carries the same figures with the curves, the model's parameters and the power of each block.

Verdicts of that run: SIGNOFF PASS for core and crossing, and SIGNOFF OPEN for mixer, whose only failing row is the project's low_range_compression, which three recorded attempts show out of reach. `make release` exited 0.

| Row | Limit | tt | ss_cold | ff_hot | Source | Status |
|---|---|---|---|---|---|---|
| Conversion gain, high range (chain.gain_high_db) | at least 12 dB | 15.81 | 16.81 | 14.43 | extracted core | met |
| Range step, high to low (chain.range_step_db) | 11.5 to 12.5 dB | 11.85 | 11.80 | 11.79 | extracted core | met |
| Range step over 10 mismatch samples at tt (range_step_mismatch, own row) | 11.5 to 12.5 dB | 11.80 to 11.91 | | | extracted core | met |
| Range step of the drawn core alone (core.range_step_db, core_range_step) | 11.5 to 12.5 dB | 11.94 | 11.95 | 11.85 | extracted core | met |
| IF frequency (chain.if_freq_mhz) | 9.9 to 10.1 MHz | 10.00 | 10.00 | 10.00 | extracted core | met |
| Power, LO running (chain.power_mw) | at most 16 mW at tt | 10.77 | | | extracted core | met |
| Supply rejection, worst of 10 mismatch samples (supply.psrr_db) | at least 30 dB | 50.4 | | | extracted core | met |
| S11 at 2.44 GHz (s11.s11_db) | at most -6 dB | -30.1 | -18.9 | -22.9 | extracted core | met |
| IF -3 dB bandwidth, high range (ifbw.bw_high_mhz) | at least 30 MHz | 136.9 | 109.7 | 173.5 | extracted core | met |
| Follower phase margin, each side (stability.pm_pos_deg, pm_neg_deg) | at least 50 deg | 75.5 | 84.4 | 68.4 | extracted core | met |
| vcm buffer phase margin (stability.pm_vcm_deg) | at least 50 deg | 105.7 | 104.4 | 105.9 | extracted core | met |
| Bias loops, worst phase margin (stability.pm_bias_deg) | at least 50 deg | 68.3 | 71.6 | 66.1 | extracted core | met |
| Bias start-up after 1 and 100 us ramps, latest of every bias output (startup.settle_us) | at most 5 us | 1.09 | 2.06 | 0.56 | extracted core | met |
| Model gain against the chain transient, high range (model.gain_error_db) | at most 1 dB | 0.29 | 0.11 | 0.35 | model and extracted core | met |
| Model conversion gain, high range (model.gain_high_db) | | 16.11 | 16.92 | 14.79 | model | |
| Model conversion gain, low range (model.gain_low_db) | | 4.17 | 4.97 | 2.94 | model | |
| Model gain against the chain, low range (model.gain_error_low_db) | | 0.20 | 0.05 | 0.29 | model and extracted core | |
| IIP3, from the model (model.iip3_dbm, stretch) | at least -15 dBm | -3.1 | -5.0 | -3.9 | model | met |
| DSB noise figure, estimate (noise.nf_dsb_db, stretch) | at most 15 dB | 12.7 | 11.2 | 14.2 | extracted core | met |
| Low-range compression at -15 dBm (compress.compression_low_db, own row) | at most 1 dB | 0.52 | 1.11 | 0.79 | extracted core | missed at ss_cold, out of reach |
| Range control testbench, failed checks (logic.failures) | 0 | 0 of 1515 | | | RTL in Icarus | met |
| Range control reset test, unknown outputs (logic.unknown_outputs) | 0 | 0 | | | RTL in Icarus | met |
| Setup slack at the slow and fast corners, 5 % derate (flow.setup_slack_slow_ns, _fast_ns) | at least 0 ns | 4.38, 4.81 | | | routed range_ctrl | met |
| Hold slack at the slow and fast corners, 5 % derate (flow.hold_slack_slow_ns, _fast_ns) | at least 0 ns | 0.148, 0.085 | | | routed range_ctrl | met |
| Routing and antenna violations (flow.route_violations) | 0 | 0 | | | routed range_ctrl | met |

The model bench prints each part of the model beside the block figure that it came from (doc/datasheet.md, Model). The product of the block parameters reads 0.30, 0.12 and 0.36 dB above the chain transient at tt, ss_cold and ff_hot. On transistors, one two-tone run at tt (`signoff sim benches/datasheet.toml two_tone --corner tt`, the command of `make two-tone`, 2026-12-25, extracted core) gives an IIP3 of -2.3 dBm against the model's -3.1 dBm. The logic and flow rows have no corners, because the testbench and reset test are RTL simulations and the flow runs its own sky130hd library corners (ss_100C_1v60 and ff_n40C_1v95).

The drawn core measures 7502 um² and carries 431 fF of extracted wiring capacitance; it passes DRC and LVS against circuits/core.spice in the same run, and the planted layout fault (tests/faults/layout_wrong_unit.patch, one ladder unit wired to the wrong node) fails LVS. The planted circuit faults no_startup (bias start-up devices removed) and no_miller_cap (follower compensation capacitor left out, which moves the model's upper IF pole from 134 to 595 MHz and the followers' phase margin from 75.5 to -17 deg at tt, in a model bench block run and a stability run of a patched copy) fail the startup and stability rows, and the planted logic fault logic_break_before_make fails the logic testbench (568 failed checks). Power at ss_cold and ff_hot is 7.4 and 15.9 mW, and the limit applies at tt only.

In CI (`bash .ci/run` on a clean clone of commit 86286e9, 8 cores, nothing else running, 2026-12-25) `make test` took 1434 s of wall time (1384 s on fd50f7c, which differs only in the model bench's unused diagnostics), with core and crossing SIGNOFF PASS and mixer SIGNOFF OPEN (only low_range_compression failing, out of reach). Its figures equal the release run's except for the two benches changed after it: the range step over the 10 mismatch samples on the step bench reads 11.81 to 11.91 dB, and the noise estimate with the frozen conversion gain 12.5, 11.2 and 14.0 dB. An earlier CI run of this work, before those two changes, took 2080 s.

At the crossing ss, 1.62 V, 85 C, high R and C, signoff/crossing.toml holds the project's own rows for the chain with the extracted core: IF frequency 10.00 MHz, high-range gain 16.34 dB and range step 11.88 dB, all met (`signoff run signoff/crossing.toml --release` in the same run).

The high-range gain is set by a gm reference loop (circuits/gm_ref.spice), which holds the transconductor's gm at a fixed multiple of 1/R of the ladder's poly. Over the four crossings of process, supply, temperature and passives in doc/crossings.md (schematic, second release) it reads 14.24 to 17.25 dB, against 12.98 to 19.63 dB with the first release's beta multiplier.

### Mismatch

The mismatch rows (psrr and range_step_mismatch) run 10 fixed-seed samples at tt with the kit's mismatch switch (MC_MM_SWITCH = 1) on. In these models that draws mismatch for every nfet_01v8 and pfet_01v8, for the body and the contact heads of every res_high_po unit (its Pelgrom term and end term), and for the MIM capacitors; the matching coil is an ideal inductor with its loss and has no draw. Over the 10 samples the range step reads 11.80 to 11.91 dB and the high-range gain 15.02 to 17.29 dB. The differential IF carries an untrimmed DC offset; its worst over the same 10 samples is 12.1 mV (chain.if_offset_mv, sample 4, high range). It has no limit.

The release run measured range_step_mismatch on the chain bench, with the range control. It is now measured on the step bench (benches/model/chain.sp, taps held by the bench, 1.22 us against 1.64 us), to keep CI inside 30 minutes; the range control still drives the chain bench at every corner. Samples 1 and 2 read 11.879 and 11.821 dB on the step bench (`signoff sim signoff/mixer.toml step --corner tt --samples 2`), against 11.878 and 11.821 dB on the chain bench in the release run.

## Running it

You need the tools of this machine kind: ngspice 45 with XSPICE and its Icarus co-simulation (ivlng), Icarus Verilog 13, Magic 8.3 and Netgen 1.5 (layout, extraction and LVS), OpenROAD-flow-scripts with Yosys and OpenROAD in `$FLOW_HOME` (the range control's flow), Python 3 with NumPy (the model bench), KLayout's Python module for the layout picture, GNU make, the SKY130 PDK under `$PDK_ROOT`, and `signoff`, the project's sign-off tool. `signoff` runs every bench at every corner and judges each figure against signoff/mixer.limits.toml, and checks the drawn core (DRC, LVS, extraction and its own bench) against signoff/core.limits.toml. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

To run the whole chain at the typical corner and print its figures:

```
make chain
```

To run the tests (this is what CI calls):

```
make test
```

`make model` runs the model bench at the typical corner, `make logic` the range control's self-checking testbench and reset test in Icarus, and `make flow` the range control through the stock OpenROAD flow.

`make test` compiles the range control, runs the measurement library's and the noise combination's tests, draws the core with `make layout`, and then runs `signoff run signoff/core.toml`, and `signoff run signoff/mixer.toml` with `signoff run signoff/crossing.toml` beside it, and prints the sign-off runs' wall time. The mixer run holds the model bench, the range control's testbench and reset test, and its flow. signoff/crossing.toml holds the project's own rows for the chain at the crossing ss, 1.62 V, 85 C, high R and C, where the chain once stopped (doc/failures/chain.md). `make crossings` (outside CI) runs every block's shortest bench and the chain at four crossings of process, supply, temperature and passives, recorded in doc/crossings.md. `make layout-png` redraws doc/layout.png with `$PYTHON_EXE`. `make preroll` repeats the chain with a 1.5 us pre-roll and one supply sample with a 1.2 us pre-roll, and writes their agreement with the CI runs to doc/preroll.md. `make curves`, `make two-tone` and `make power` make the datasheet's curves, its transistor two-tone intercept and its power per block at tt, outside CI. `make release` runs `signoff run --release` on each configuration.

## Ports

| Pin | Direction | Description |
|---|---|---|
| rf_p, rf_n | input | RF, 100 ohm differential port, DC-blocked inside rf_match |
| lo_p, lo_n | input | LO, 0 dBm differential sine, 50 ohm a side, AC-coupled inside |
| if_p, if_n | output | IF at vcm, each into a 1 pF ADC load |
| sel_high, sel_low | input | range select, CMOS, asynchronous |
| clk, rst_n | input | control clock (50 MHz at most) and asynchronous reset |
| settling | output | high for 32 clock cycles after reset and after a range change |
| vdd, vss | supply | 1.62 to 1.98 V |

## Operation

After reset the range control selects the high range. It synchronises the select pins, takes 10 as the high range and 01 as the low range, and holds the present range on 00 and 11. A change turns the new tap on one clock cycle before the old tap turns off, and the tap drivers turn a switch on faster than off, so even an asynchronous reset never leaves both taps open. A range change steps the ladder's common mode by about 0.2 V, which the coupling capacitors pass to the follower inputs, so settling is held high for 32 cycles (0.64 us at 50 MHz) after reset and after every change. You should ignore the IF while settling is high.

A stopped LO leaves each LO chain at its trip point or at a rail, and the quad may then carry almost no current. After you restart the LO, apply a reset or write the range again before you use the IF.

## Blocks

| Cell | File | Contents |
|---|---|---|
| rf_match | circuits/rf_match.spice | coil as L with its series loss (Q of 8), 8 pF DC block, MIM trim, R_p to vb_rf |
| mixer_core | circuits/core.spice | transconductor with bleeders, quad, two ladders, four tap switches and their drivers |
| lo_buffer | circuits/lo_buffer.spice | two self-biased inverter chains |
| follower | circuits/follower.spice | n0 filter capacitor, C_c, R_b, two-stage Miller OTA in unity gain |
| bias | circuits/bias.spice, circuits/gm_ref.spice | beta multiplier with start-up, gm reference loop for vb_rf, replica loop for vb_bleed, follower currents, buffered vcm |
| range_ctrl | rtl/range_ctrl.sv | synchronisers, decoder, make-before-break, settling counter |
| mixer_top | circuits/top.spice | the cells above with estimated wire loads outside the drawn core |
| mixer_core layout | layout/mixer_core.tcl | Magic script that places the kit's device generators and wires them; `make layout` writes build/layout/mixer_core.gds |
| model | model/mixer.sv | real-number SystemVerilog model of the chain, with parameters from benches/model/run.py |
| range_ctrl flow | flow/ | the kit's stock OpenROAD flow on sky130hd, run by flow/run.sh |

Every circuit is hand-written SPICE on the kit's nfet_01v8, pfet_01v8, res_high_po and cap_mim_m3_1, except the matching coil, which is an inductor with its series loss because the coil is off-chip. The benches are plain ngspice decks in benches/, except the model bench, a Python command (benches/model/run.py) that runs its own decks and an Icarus testbench of the model. Their shared DFT and phase-margin code is benches/lib/measure.inc, tested by tests/measure.sh on the decks in tests/cases/, and the noise estimate's combination is benches/lib/noise.inc, tested by tests/noise.sh. The range control's testbench and reset test are in tests/logic/. Design failures met so far, with their causes and fixes, are in doc/failures/, and doc/design_review.rst keeps the plan review's findings with the run that covers each.

## References

The design follows B. Razavi, "The R-2R and C-2C Ladders", IEEE Solid-State Circuits Magazine, 2019, section "The R-2R Ladder", for the ladder's Norton equivalent and the mixer whose downconverted current is injected into one ladder node.
