# gm reference ran away on a mismatch sample at ss_cold

With the kit's mismatch on, about one sample in 300 at ss_cold left the mixer without conversion. The frozen quad's high-range gain from the gate node to the IF fell to about 1 dB, against at least 12 dB, and the whole chain did not convert.

## Symptom

benches/gain_ac.sp reads the high-range gain at 10 MHz from the gate node to the IF with the quad frozen in each LO phase, extracted core, the bias from its schematic. Over 1000 fixed-seed samples at ss_cold (`signoff sim signoff/mixer.toml gain_ac --corner ss_cold --samples 1000`) three samples read 0.95 to 1.55 dB, and the next worst read 13.02 dB. Sample 81 is one of the three, and it is inside the 100 samples of the row gain_high_mismatch_cold. On that sample the step bench, the whole chain with its taps held, read -2.34 dB in the high range (`make mismatch-sample SAMPLE=81`). Over the same 100 samples the worst reads 14.7 dB at tt and at ff_hot.

## Cause

The operating point of sample 81 at ss_cold, against the nominal circuit:

| Quantity | Nominal | Sample 81 |
|---|---|---|
| Beta multiplier's resistor voltage, deg | 37.4 mV | 19.7 mV |
| gm reference split, vhi - vlo | 51.9 mV | 27.3 mV |
| vb_rf | 0.830 V | 0.901 V |
| vb_bleed | 0.220 V | 0.000 V |
| Replica quad drain, rd | 1.343 V | 0.401 V |

The beta multiplier was built from 1.5/0.15 um units with only 37 mV across its 2.0 kohm resistor at ss_cold. A few millivolts of threshold difference between its diode and its K = 4 side therefore moved its current by tens of percent, and over 1000 samples at ss_cold the current spread by 23 % (one sigma).

The gm reference holds I_A - I_B = m I_r across a split dV = 4 R I_r, so a halved I_r halves dV, and the loop's own errors (the replica pair's offset, the xda and xdy mirror, the m ratio) weigh twice as much against it. At ss_cold the gm of the 0.15 um replica hardly grows with overdrive, so the loop raised vb_rf by 70 mV and the transconductor's current with it. The replica loop cannot bleed that much, so vb_bleed rails at 0 V, and the quad's sources and drains collapse.

No mismatch sample had run at ss_cold before: supply rejection and the range step over mismatch run 10 samples each at tt.

## Fix

The beta multiplier's units are now 2/2 um, with the same count (two in the diode, eight on the K side, one in the start-up sense), and its resistor is 4.8 kohm (res_high_po, w = 1.41 um, l = 19.6 um), which keeps 32 uA at tt. The resistor then carries 153 mV at tt and 99 mV at ss_cold, and each unit has about 18 times the gate area. Over the 1000 samples at ss_cold the beta multiplier's current now spreads by 4.8 % and the gm reference's split by 6.4 % (one sigma), against 23 % for both before (operating points of a scratch deck with the chain's instances, not committed). The nominal current at ss_cold rose from 17.0 to 18.8 uA, and the split from 51.9 to 57.7 mV. The gm reference, its replica loop and the start-up circuit are unchanged, apart from the start-up's sense unit, which keeps the diode's geometry.

After the fix the frozen quad's gain over the 1000 samples at ss_cold reads 13.57 dB or more (sample 946, which read 13.55 dB before the fix too), and over the 100 samples of the row 14.11 dB or more. On sample 81 the frozen quad reads 17.92 dB, and the step bench 18.41 dB in the high range and a range step of 11.58 dB (`make mismatch-sample SAMPLE=81`). Over the row's 100 samples the worst reads 14.55 dB at tt and 14.67 dB at ff_hot.

In the clean-clone CI run of b4401b3 every row that held before still holds at every corner. Against the CI run of debeaa7 on the same host, the low-range compression at ss_cold, already out of reach, moved from 1.01 to 1.04 dB, and the bias loops' worst phase margin at ss_cold from 71.6 to 69.0 deg (doc/signoff_cost.md has both runs).

The startup and stability benches read the reference current on the resistor at its new value (4792 ohm at tt) and hold it to half the new lowest design current (9.4 uA, from 18.8 uA at ss_cold). The planted fault no_startup was rewritten for the new start-up lines, and the startup row still fails on it (20 us at every corner, `signoff sim` of the patched copy).

## Past the nominal supply

At ss, -40 C, high R and C and without mismatch, the frozen quad's gain holds within 0.4 dB of its 1.62 V figure down to 1.50 V and falls to 14.65 dB at 1.46 V and 11.99 dB at 1.42 V (`signoff sim signoff/mixer.toml gain_ac --corner ss_cold --samples 0 --at vdd=1.62,1.58,1.54,1.50,1.46,1.42`). The old beta multiplier fell a little later (14.94 and 12.91 dB at 1.46 and 1.42 V). Over 300 samples at 1.54 V (`--samples 300 --at vdd=1.54`) the new bias reads 13.77 dB or more, where the old one had four samples below 12 dB (down to -16.1 dB).

At the four crossings of doc/crossings.md (schematic, 100 samples each) the worst sample of each crossing reads 14.01 to 14.66 dB on the frozen quad after the fix, where sample 30 at ss_cold_low read 11.21 dB before it.
