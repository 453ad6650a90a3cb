# Low-range compression against the quad current

This is the third attempt on the project row low_range_compression (at most 1 dB), made on top of the gm reference (compression_gm_reference.md).

The quad target was raised by widening the replica's target device xriq from 31.3 to 40 um, which moves the quad current from about 0.36 to 0.45 mA a side at every corner. As a side run, the quad switches were widened from 20 to 30 um (with the replica's quad device scaled to match) at the original target, which lifts cs by about 30 mV.

| Change | tt | ss_cold | ff_hot | Run |
|---|---|---|---|---|
| gm reference alone | 0.58 dB | 1.35 dB | 0.89 dB | `signoff sim signoff/mixer.toml compress` |
| quad target raised to 0.45 mA | 0.27 dB | 2.75 dB | 0.49 dB | the same bench on a copy of the bias cell |
| quad switches 30 um | 0.60 dB | 1.45 dB | 0.91 dB | the same bench on copies of the core and bias cells |

All come from the schematic. A larger quad current helps tt and ff_hot and makes ss_cold much worse, and wider switches change nothing, so ss_cold is not limited by the quad's clip at its DC current or by the switches' overdrive. At ss_cold the supply is 1.62 V, cs rests near 0.65 V and the transconductor runs at the smallest overdrive of any corner (2I/gm near 0.13 V), while the gate swings about 0.1 V at -15 dBm. Raising the quad current takes current from the bleeders and lowers cs further. Neither change was kept.

With three attempts recorded, the row keeps its best figure in signoff/pending as out of reach for this architecture. A fix would need more headroom under the quad at 1.62 V, for example a lower LO common mode or a transconductor with a larger overdrive at the same gm, which changes the match and the power budget.

With the core drawn, the CI run of make test (extracted core with wiring capacitance, other cells from the schematic) reads 0.52 dB at tt, 1.11 dB at ss_cold and 0.79 dB at ff_hot. ss_cold still misses.
