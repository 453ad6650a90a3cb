# Range step at ss_cold

## First build missed the range step at ss_cold

The first whole sign-off run on the schematic gave a range step of 11.39 dB at ss_cold, against at least 11.5 dB (11.86 dB at tt, 11.78 dB at ff_hot). A frozen-quad AC run of the IF path at ss_cold gave 11.84 dB, and the compress bench, which holds the low range from the start, gave the same low-range gain as the chain (5.11 dB against 5.10 dB). So the low-range window was settled, and the shortfall came from the switching quad.

The quad's output resistance is finite and falls while both switches of a pair conduct near each LO crossing. At ss_cold the switches run close to threshold, so that resistance is only a few kohm. It divides the IF current against the load that the quad sees, and that load is larger in the high range (R plus the on-resistance of the high tap, about 370 ohm at ss_cold) than in the low range (0.69 R plus a lower on-resistance, because n2 sits nearer the supply). The high range therefore loses more current and the step shrinks.

| Attempt | Change | Range step, ss_cold | Run |
|---|---|---|---|
| 1 | 0.5 pF LO filter at n2, to match the 1 pF at n0 | 11.34 dB | `signoff sim signoff/mixer.toml chain --corner ss_cold` |
| 2 | tap switches 30 to 60 um, ladder unit 802 to 703 ohm (l = 3.7 to 3.1 um) | 11.81 to 11.89 dB over the three corners | `signoff sim signoff/mixer.toml chain` |

The first attempt did not help and was removed. The second lowers both loads, so the division matters less. Lowering R also follows the gain budget's rule, because every corner had more than 3 dB of gain margin (16.4 to 17.7 dB before, 16.1 to 16.8 dB after).
