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

Every figure below comes from the schematic (no layout is drawn yet), simulated by `signoff run signoff/mixer.toml` in ngspice at the corners tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -40 C, high R and C) and ff_hot (ff, 1.98 V, 85 C, low R and C). The run is the one that `make test` makes. A row that misses is listed in signoff/pending.

| Row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| Conversion gain, high range (chain.gain_high_db) | at least 12 dB | 16.76 | 16.06 | 16.12 | met |
| Range step, high to low (chain.range_step_db) | 11.5 to 12.5 dB | 11.89 | 11.88 | 11.81 | met |
| IF frequency (chain.if_freq_mhz) | 9.9 to 10.1 MHz | 10.01 | 10.02 | 10.00 | met |
| Power, LO running (chain.power_mw) | at most 16 mW at tt | 9.83 | | | met |
| Supply rejection, worst of 10 mismatch samples (supply.psrr_db) | at least 30 dB | 54.2 | | | met |
| S11 at 2.44 GHz (s11.s11_db) | at most -6 dB | -36.0 | -20.5 | -22.5 | met |
| IF -3 dB bandwidth, high range (ifbw.bw_high_mhz) | at least 30 MHz | 137 | 113 | 168 | met |
| Follower phase margin, each side (stability.pm_pos_deg, pm_neg_deg) | at least 50 deg | 74.0 | 80.5 | 69.4 | met |
| Bias start-up after 1 and 100 us ramps, worst (startup.settle_us) | at most 5 us | 0 | 0.105 | 0 | met |
| DSB noise figure, estimate (noise.nf_dsb_db, stretch) | at most 15 dB | 20.1 | 19.4 | 21.1 | missed |
| IIP3, from the model (stretch) | at least -15 dBm | | | | model not built |
| Low-range compression at -15 dBm (compress.compression_low_db, own row) | at most 1 dB | 0.70 | 0.61 | 1.23 | missed at ff_hot |

The sign-off run that made these figures took 693 s of wall time on 8 cores while another simulation shared the machine, and inside a CI run of `make test` on a clean clone, with nothing else running, it took 554 s. Power at ss_cold and ff_hot is 6.2 and 16.6 mW, and the limit applies at tt only.

## Running it

You need the tools of this machine kind: ngspice 45 with XSPICE and its Icarus co-simulation (ivlng), Icarus Verilog 13, GNU make, the SKY130 PDK under `$PDK_ROOT`, and `signoff`, the project's sign-off tool. `signoff` runs every bench at every corner and judges each figure against signoff/mixer.limits.toml. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

To run the whole chain at the typical corner and print its figures:

```
make chain
```

To run the tests (this is what CI calls):

```
make test
```

`make test` compiles the range control, runs the measurement library's tests and then `signoff run signoff/mixer.toml`, and prints the sign-off run's wall time. `make preroll` repeats the chain with a 1.5 us pre-roll and one supply sample with a 1.2 us pre-roll, and writes their agreement with the CI runs to doc/preroll.md.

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
| mixer_top | circuits/top.spice | the cells above with estimated wire loads |

Every circuit is hand-written SPICE on the kit's nfet_01v8, pfet_01v8, res_high_po and cap_mim_m3_1, except the matching coil, which is an inductor with its series loss because the coil is off-chip. The benches are plain ngspice decks in benches/. Their shared DFT and phase-margin code is benches/lib/measure.inc, tested by tests/measure.sh on the decks in tests/cases/. Design failures met so far, with their causes and fixes, are in doc/failures/, and doc/design_review.rst keeps the plan review's findings with the run that covers each.

## Not done yet

The real-number model, the range control's self-checking bench, reset test and ORFS flow, the drawn and extracted core, the model and layout faults, the crossing runs and the datasheet belong to later releases. signoff/pending lists each of them, together with every row that is not met.

The design follows B. Razavi, "The R-2R and C-2C Ladders", IEEE Solid-State Circuits Magazine, 2019, section "The R-2R Ladder", for the ladder's Norton equivalent and the mixer whose downconverted current is injected into one ladder node.
