# Low-range compression with the gm reference

This is the second attempt on the project row low_range_compression (at most 1 dB). The first is in compression.md.

The transconductor bias now comes from a gm reference loop (circuits/gm_ref.spice), which holds the transconductor's gm at a fixed multiple of 1/R of the ladder's poly. Its transconductor current is 0.94 mA at tt, 0.66 mA at ss_cold and 1.36 mA at ff_hot, against 1.01, 0.51 and 1.98 mA with the beta multiplier. The quad current is still set by the vb_bleed replica loop (about 0.36 mA a side at every corner).

| Bias | tt | ss_cold | ff_hot | Run |
|---|---|---|---|---|
| beta multiplier (first release) | 0.70 dB | 0.61 dB | 1.23 dB | `signoff run signoff/mixer.toml`, first release |
| gm reference | 0.58 dB | 1.35 dB | 0.89 dB | `signoff sim signoff/mixer.toml compress` |

Both come from the schematic. ff_hot now passes, because the quad no longer faces 2 mA of transconductor current there. ss_cold now fails, because the gm reference raises the gm at ss_cold by about 20 % (8.1 to 9.8 mS). The low-range gain at -40 dBm rises from 4.5 dB at tt to 5.7 dB at ss_cold, so the quad's output node n2 swings further at -15 dBm while the quad current and the quad's headroom stay as they were. The gm reference was kept for its gain tracking over the corners, the crossings and mismatch (doc/crossings.md and the README), and the row stays open.
