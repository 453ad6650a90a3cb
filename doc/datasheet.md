# fumarole-ladder datasheet

fumarole-ladder is a 2.44 GHz double-balanced downconversion mixer for SKY130 receivers. It takes a 100 ohm differential RF port and a 0 dBm differential LO, and it drives a 10 MHz differential IF into an ADC with 1 pF on each input. The quad's downconverted current is injected into an R-2R ladder that returns to the supply, and the node at which it enters sets the gain: the ladder output in the high range, or the node two sections deeper in the low range, 12.04 dB down by the resistor ratio alone. Two pins select the range through a small synchronous controller, which never leaves the quad without a load.

![The drawn mixer_core](layout.png)

```
rf_p/rf_n --> rf_match --> transconductor --> quad --> tap switches --> R-2R ladders --> followers --> if_p/if_n
 (100 ohm)    (coil, DC     (+ bleeders)       ^           ^             (to vdd)       (AC-coupled)   (1 pF each)
              block, R_p)                      |           |
lo_p/lo_n --> lo_buffer -----------------------+           |
sel_high, sel_low, clk, rst_n --> range_ctrl --------------+--> settling
                                              bias --> vb_rf, vb_bleed, ib_p, ib_n, vcm
```

The transconductor, quad, ladders and tap switches form mixer_core, which is drawn (7502 um², common-centroid) and signed off from its extracted layout. The matching coil is off-chip and is modelled as an inductor with its series loss (Q of 8).

## Pins

| Pin | Direction | Description |
|---|---|---|
| rf_p, rf_n | input | RF, 100 ohm differential port, DC-blocked inside rf_match |
| lo_p, lo_n | input | LO, 0 dBm differential sine, 50 ohm a side, AC-coupled inside |
| if_p, if_n | output | IF at vcm, each into a 1 pF ADC load |
| sel_high, sel_low | input | range select, CMOS, asynchronous |
| clk, rst_n | input | control clock (50 MHz at most) and asynchronous reset, active low |
| settling | output | high for 32 clock cycles after reset and after a range change |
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
| select pin change to the new tap on | 3 rising edges of clk when the pins change between edges |
| new tap on to old tap off | 1 clock cycle |
| settling after reset or a change | exactly 32 rising edges of clk, restarted by a further change |
| coupling time constant | 0.1 us, so 32 cycles at 50 MHz hold settling for about six time constants |

The logic testbench (tests/logic/range_ctrl_tb.sv, `make logic`) checks each of these rows and that neither tap is ever off together with the other, with the model's IF stepping 12.04 dB between the ranges. If the LO is stopped and restarted, apply a reset or write the range again before you use the IF, because a stopped LO buffer rests at its trip point or at a rail and the quad then carries almost no current.

## Characteristics

The corners are tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -40 C, high R and C) and ff_hot (ff, 1.98 V, 85 C, low R and C). Unless a row says otherwise, a figure comes from RELEASE_RUN, in which every bench simulates mixer_core as extracted from its layout (wiring capacitance, no wire resistance) and the other cells from their schematics with estimated wire loads. Gain is the differential IF at the ADC load over the differential RF voltage at the port.

TABLE

## IF response

![Gain against IF frequency, both ranges](curves/if_response.png)

The coupling capacitors set the lower -3 dB edge and the ladder node and the followers the upper one. The gain at 5 MHz is 0.29 dB below the gain at 10 MHz in both ranges, so a 5 MHz IF costs very little. The curve is an AC run of the IF path with the quad frozen at tt (`make curves`, scripts/curves/if_response.sp, 2026-12-25, extracted core). It gives 1.52 and 134.6 MHz in the high range and 1.52 and 141.1 MHz in the low range, referred to the 10 MHz gain.

| Edge | Range | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| lower -3 dB | high | EDGE | | |

## Gain against input power

![Gain against available input power, both ranges, transistors and model](curves/gain_vs_power.png)

The solid curves are the whole chain on transistors with the taps held, one 100 ns window after a 500 ns pre-roll at each power (`make curves`, scripts/curves/power_sweep.sp, 2026-12-25, tt, extracted core). The 1 dB compression point is -14.2 dBm available in the high range and -12.5 dBm in the low range, read by linear interpolation between -15 and -10 dBm. The dashed curves are the model at tt (model bench, the gain_vs_power.csv of its tt run). The model holds the compression of the quad current, which is the same in both ranges, but not the headroom that the IF swing takes from the high range's ladder node, so it reads the high range 0.8 dB high and the low range 0.9 dB low at -10 dBm.

The two-tone intercept on transistors (`make two-tone`, benches/two_tone.sp, tones at 2.440 and 2.441 GHz and -30 dBm available each, high range, tt, extracted core, 2026-12-25) is -2.3 dBm, with the third-order products 55.5 dB below the wanted ones. The model's two-tone run at the same corner gives MODEL_IIP3_TT dBm.

## Input match

![S11 against frequency](curves/s11.png)

S11 is -30.1 dB at 2.44 GHz and stays below -10 dB from 1.83 to 2.88 GHz at tt (`make curves`, scripts/curves/s11_sweep.sp, quad frozen, extracted core). The match is a series coil of 5.7 nH with a Q of 8, an 8 pF DC block and a shunt MIM trim against R_p of 200 ohm at each gate.

## Supply rejection

![Supply rejection against ripple frequency](curves/supply_rejection.png)

With 20 mV of ripple on vdd, the LO running and no RF, the rejection to the differential IF is 60.6, 56.4, 56.1, 54.5 and 54.2 dB at 1, 3, 10, 30 and 100 MHz at tt without mismatch (`make curves`, scripts/curves/ripple.sp, high range, extracted core). The ripple reaches each IF side almost whole (the model bench reads each side's gain within 0.8 dB of 0 dB), so the rejection rests on matching, and the row is held by the worst of 10 fixed-seed mismatch samples at 10 MHz. No mismatch sample was run at the other ripple frequencies.

## Mismatch

Over 10 fixed-seed mismatch samples at tt (RELEASE_RUN), the range step reads MISMATCH_STEP dB and the untrimmed differential IF offset is at most MISMATCH_OFFSET mV (chain.if_offset_mv, high range). The offset has no limit. Gain error and offset are untrimmed.

## Power

| Block | Power at tt |
|---|---|
| LO buffer | 4.56 mW |
| mixer_core (transconductor, bleeders, quad, ladders, tap drivers) | 3.35 mW |
| bias (beta multiplier, gm reference, replica, follower currents, vcm) | 1.77 mW |
| followers | 1.10 mW |
| Total | 10.77 mW |

The powers come from supply ammeters in circuits/top.spice, averaged over 100 ns with the LO running and a -40 dBm tone in the high range (`make power`, benches/power.sp, tt, extracted core, 2026-12-25). The bias row holds the follower bias currents, which the bias block draws from vdd.

## Noise

NOISE

## Model

model/mixer.sv is a real-number SystemVerilog model of the chain, evaluated every 5 ps. It carries the match gain, the effective transconductance into the quad at 2.44 GHz with its cubic term, a clip on each quad side, commutation by the sign of the LO, the ladder transresistance of the tap that is on, one IF pole per range, the coupling high-pass and each side's supply gain. Its inputs are the differential port voltage (rf), the differential LO (lo), the supply (vdd) and the two tap controls, and its outputs are each IF side about its common mode and unloaded, which is high while both taps are off.

The model bench (benches/model/run.py, `make model` at tt) derives the parameters at each corner from block simulations on the extracted core, runs the model, and compares it with one chain transient at the same corner. Each model figure is printed beside the block figure that it came from.

PARAMS
