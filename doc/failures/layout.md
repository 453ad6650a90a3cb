# Drawn core

## Transconductor drawn with 5 um fingers lost gain

The first cut drew each side of the transconductor as 12 fingers of 5 um (nf = 12, same 60 um), because 12 fingers in drain-sharing pairs give a one-row common centroid (ABBAABBAABBA) and 6 fingers of 10 um do not. The extracted core lost 0.45 dB of high-range gain against the schematic at tt. The schematic with nf = 12 gave the same figure as the extraction, so the cause was the narrower finger, which falls in another bin of the nfet_01v8 model, and not the wiring.

The transconductor is now drawn with 10 um fingers in two rows of a single, a paired and a single finger (A BB AA B), the upper row mirrored. Each side then has three fingers per row and both sides share one centroid in x and y.

## End dummies on the drains loaded the common-source nodes

In that arrangement every row ends on a drain. A dummy finger that shares the end drain is kept by LVS unless its gate is on the same drain, and with its gate there it adds its channel capacitance to cs_p and cs_n. A 2.44 GHz AC run of the core testbench (quad frozen, extracted netlist at tt, not committed) showed the differential common-source voltage 0.5 dB lower with these dummies in place. The dummies are now separate single-finger devices against the shared guard ring, with every terminal on vss, so LVS drops them and they load nothing.

| Attempt | Transconductor | High-range gain at tt, extracted | Run |
|---|---|---|---|
| 1 | 12 fingers of 5 um, one row | 16.10 dB against 16.55 dB on the schematic | `signoff sim signoff/core.toml core --corner tt`, with and without `--schematic` |
| 2 | 6 fingers of 10 um, two rows, dummies on the end drains | 16.22 dB against 16.22 dB | same, after the bias block changed |
| 3 | as 2, dummies as separate devices | 16.22 dB against 16.22 dB | same |

The schematic figure moved between attempts 1 and 2 because the bias block was changed in the meantime, so compare each row within itself.

## Tap driver pull-downs tied through the substrate

The pull-down devices of the tap drivers first reached vss only through their guard rings and the substrate, which LVS refuses. Their rings are now joined to the transconductor's vss strap through metal3 and metal4.

## What the extraction still costs

With the final layout, the chain at tt gives 16.00 dB of high-range gain with the extracted core against 16.39 dB with the schematic core, and a range step of 11.85 dB against 11.89 dB. Both runs were `signoff sim ... chain --corner tt` on scratch copies of signoff/mixer.toml, one with the core's GDS and `parasitics = "c"`, made from the same sources. Most of the 0.39 dB is the 37 fF of wiring on each common-source node, about a third of it the kit generator's full-length metal1 and li stripes beside the source stripes. You can get some of it back by stacking the bleeders, transconductor rows and quad more tightly, because the common-source risers are 40 um long.
