Written by scripts/lo_sweep.sh (make lo-sweep) on 2026-12-25 from `signoff sim benches/lo_sweep.toml step --corner ss_cold --samples 0 --at a_lo=0.447,0.3551,0.282,0.224,0.178`.
ss_cold (ss, 1.62 V, -40 C, high R and C), drawn cells extracted with their wiring capacitance, the others from their schematics.

| LO below 0 dBm (dB) | Source EMF a side (V) | Duty p / n (%) | Rise p / n (ps) | Fall p / n (ps) | High-range gain (dB) | Against 0 dBm (dB) |
|---|---|---|---|---|---|---|
| 0 | 0.447 | 51.74 / 51.74 | 61.45 / 61.48 | 51.30 / 51.28 | 16.71 | +0.00 |
| 2 | 0.3551 | 51.64 / 51.64 | 61.47 / 61.43 | 51.37 / 51.30 | 16.70 | -0.01 |
| 4 | 0.282 | 51.93 / 51.94 | 61.42 / 61.38 | 51.30 / 51.20 | 16.72 | +0.01 |
| 6 | 0.224 | 50.93 / 50.93 | 61.17 / 61.08 | 51.33 / 51.30 | 16.68 | -0.03 |
| 8 | 0.178 | - / - | - / - | - / - | -63.02 | -79.73 |

A dash marks a figure that its run did not print, because the gate lines did not switch through 10 and 90 % of the supply or the run failed (logs under build/lo_sweep).
