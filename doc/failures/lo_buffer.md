# LO buffer design failures

Figures in these notes come from block-level runs of the schematic at the named corners, in scratch decks outside the committed benches.

## First stage too weak for its feedback resistor

With a 1 um nfet and 2.5 um pfet in the self-biased stage, the 10 kohm feedback resistor and the second stage loaded it so much that at tt its output swung only from 0.44 V to 1.26 V, no more than its input. The output duty cycle was 58 % and out_p crossed out_n at 1.27 V. The first stage was widened to 4 um and the second stage made smaller than it, so the first stage now swings from 0.05 V to 1.73 V at tt.

## Three inverters lose the swing at ss_cold

At ss_cold the threshold sum nearly equals the supply, so the stages that follow the coupled input run close to subthreshold and have little gain at 2.43 GHz. With three inverters (4, 6 and 20 um nfets) the second inverter swung only from 0.17 V to 1.06 V, the output low level stayed 0.17 V above vss, its edges took about 90 ps and the duty cycle was 61 %. Widening all three stages (6, 8 and 24 um) reached 61 ps rise and 54 ps fall, still over the 60 ps limit. A fourth inverter was added instead, with a light second stage (2 um) so that the first stage swings wide, and it gives 50 ps rise and 43 ps fall at ss_cold with less total width. The even number of inversions also puts out_p in phase with in_p.
