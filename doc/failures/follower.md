# Follower design failures

Figures in these notes come from block-level runs of the schematic at the named corners, in scratch decks outside the committed benches.

## Low loop gain and a narrow window with an L = 0.15 um output stage

The first output stage used PMOS devices at L = 0.15 um to match the mirror load's threshold. Both stages then had a gain of only 7 to 9, so the DC loop gain was 31 to 35 dB. At ss_cold the mirror node sits near 0.5 V while the output sits near 1.1 V. The load and the output device therefore ran at very different drain voltages, and the systematic offset moved by several millivolts between corners. The ss_cold window for 10 mV tracking ended at 1.23 to 1.25 V, which is no margin above vcm + 0.15 V. When stage1 was rebalanced for ss_cold, the ff_hot window lost its lower half. The fix is an output stage of 16 fingers of 4 um at L = 0.18 um. Its lower output conductance roughly doubles the second-stage gain (DC loop gain 39 to 46 dB). At this finger count stage1 rests within 20 mV of the mirror node at every corner, so the offset stays under 2 mV and the ss_cold window reaches 0.75 to 1.49 V.
