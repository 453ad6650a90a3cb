# Bias design failures

Figures in these notes come from block-level runs of the schematic at the named corners, in scratch decks outside the committed benches.

## Narrow replica fingers did not track the core

The first vb_bleed replica was built at 1/20 of a core side, with a 3 um transconductor, a 2 um bleeder and a 1 um quad switch. The core devices use 10 um fingers, and at L = 0.15 um the current per um of a 3 um nfet differs from a 10 um finger by 25 % at tt and 38 % at ff_hot. Because the quad current is the difference of the transconductor and bleeder currents, the quad carried 0.55 mA at tt instead of 0.35 mA. The replica now keeps the core's 10 um fingers at 1/6 of a core side. This costs about 0.17 mA of replica current at tt, and the core to replica ratio then stays within 2 % over the corners.

## Quad current followed the beta multiplier

With the quad target taken as a fixed share of the beta multiplier current, the quad current followed the transconductor from 0.5 mA (ss_cold) to 2 mA (ff_hot) and left the 0.3 to 0.4 mA window at both extremes. The target now comes from a threshold-referenced current (Vgs over a res_high_po resistor), whose threshold and resistor corners partly cancel. The quad current is 0.35 mA at tt and ss_cold and 0.37 mA at ff_hot.

## Start-up injector locked at ss_cold

An injector between pbias and vb_rf tied the two nodes together once it turned on. At ss_cold, where the nfet and pfet thresholds add up to about the supply, both mirrors then sat in deep subthreshold near 0.6 V and the loop stayed near zero current. The injector now pulls pbias toward vss, and its sense device is a unit of the vb_rf diode, so it is released only once the loop carries real current.

## Threshold-referenced loop oscillated

With 0.5 pF on dref the reference loop (gref, dref, pflat) oscillated near 35 MHz at every corner, and the vb_bleed replica loop swung with it. The loop gain was lowered (a narrower mirror device and half the bias current in the threshold device) and dref now carries 4 pF to vss as the dominant pole. A current kick on vb_bleed then settles without ringing at tt, ss_cold and ff_hot.
