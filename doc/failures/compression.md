# Low-range compression

The compress bench (benches/compress.sp, schematic) holds the low range and compares the chain's gain at -15 dBm available with its gain at -40 dBm. With the present circuits it reads 0.70 dB at tt, 0.61 dB at ss_cold and 1.23 dB at ff_hot, against at most 1 dB.

| Attempt | Change | tt | ss_cold | ff_hot | Run |
|---|---|---|---|---|---|
| 1 | quad target raised by bleeding less: replica target device 31.3 to 42 um, quad 0.47 / 0.54 / 0.41 mA at tt / ss_cold / ff_hot in an operating-point run of the schematic | not run | 2.38 dB | 0.78 dB | `signoff sim signoff/mixer.toml compress --corner ff_hot,ss_cold` on a copy |

Bleeding less fixed ff_hot but made ss_cold worse, because the constant-gm bias leaves the transconductor only about 0.55 mA at ss_cold, and with the bleeders nearly off the RF current there approaches the transconductor's own current. The change was not kept. A fix must raise the transconductor's current at ss_cold as well as the quad's, which changes the bias and the power budget, so the row stays open.
