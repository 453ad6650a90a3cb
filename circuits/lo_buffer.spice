* LO buffer

.subckt lo_buffer_chain in out en en_b vdd vss

* Couple the LO in
* 15.9 um, about 0.5 pF: the gate gets 87 % of the pin's LO amplitude (ss_cold, 0 dBm)
xcc in gate sky130_fd_pr__cap_mim_m3_1 w=15.9 l=15.9

* Bias stage 1 at its trip point
* 5.5 kohm, because the larger capacitor slows the bias: at 10 kohm the p line had not settled 7 ns into
* the run at ss_cold 6 dB above 0 dBm (48.32 % against 48.82 %, schematic).
xrf gate stage1 vss sky130_fd_pr__res_high_po_1p41 l=21.5

* Hold the gate at vss when disabled
* 40 um, five times the first clamp for five times the capacitor: with the 0 dBm LO running the gate stays
* within 0.07 V of vss and stage 1 within 25 mV (schematic, every corner)
xclamp gate en_b vss vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=4 ad=5.8 as=8.7 pd=1.16 ps=21.74

* Amplify the LO
* At ss_cold the thresholds nearly fill the supply, so stage 1 runs near subthreshold and its gain comes
* from its own width against a light load. Five 4/10 um units give 9.2 dB at 2.43 GHz with the LO 6 dB low
* (ss_cold, block deck), where one unit gave 0.1 dB and the duty cycle read 57.8 % 2 dB low.
xn1 stage1 gate return1 vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=1.16 ps=11.74
* 2.5 times the nfet: trip point near mid-supply at tt
xp1 stage1 gate supply1 vdd sky130_fd_pr__pfet_01v8 w=50 l=0.15 nf=4 ad=7.25 as=10.875 pd=1.16 ps=26.74

* Cut stage 1 from both rails when disabled
* Stage 1 is cut off rather than its bias resistor. A switch in the resistor moved the bias point or
* stopped the buffer at ss_cold, and with the gate at vss it left out low, where the output pfet leaks
* 2.1 uA a chain at ff_hot. Here the resistor pulls stage 1 down to the clamped gate, so out rests high.
* The runs are in doc/failures/lo_buffer_off_state.md.
* 500 um at L = 0.18 and 90 um: 100 um and 18 um a unit, half the first ratio, because the edges keep
* 14 ps of their 60 ps at ss_cold on the schematic. The buffer leaks 1.81 uA at ff_hot with the 0 dBm LO
* (off bench, extracted).
* 25 um and 15 um fingers keep the drawn buffer's netlist small: with 10 um and 9 um fingers its 186 devices
* made the step bench 31 % slower at tt than these 106 (extracted).
xhead supply1 en_b vdd vdd sky130_fd_pr__pfet_01v8 w=500 l=0.18 nf=20 ad=72.5 as=79.75 pd=5.8 ps=56.38
xfoot return1 en vss vss sky130_fd_pr__nfet_01v8 w=90 l=0.15 nf=6 ad=13.05 as=17.4 pd=1.74 ps=32.32

* Add gain in light stages
* Three light stages near stage 1's ratio keep their trip points close to its bias, and stage 3 reaches
* both rails with the LO 6 dB low at ss_cold. Stages come in pairs, so out stays in phase with in and rests
* high when disabled.
* 5.35 um pfets centre the duty cycle with the LO 6 dB low at ss_cold on the drawn buffer, where it moves
* about 3 % for each 0.1 um: 5 um read 42.45 % and 5.5 um 56.92 % (lo_drive, extracted).
xn2 stage2 stage1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp2 stage2 stage1 vdd vdd sky130_fd_pr__pfet_01v8 w=5.35 l=0.15 ad=1.5515 as=1.5515 pd=11.28 ps=11.28
xn3 stage3 stage2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp3 stage3 stage2 vdd vdd sky130_fd_pr__pfet_01v8 w=5.35 l=0.15 ad=1.5515 as=1.5515 pd=11.28 ps=11.28
xn4 stage4 stage3 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp4 stage4 stage3 vdd vdd sky130_fd_pr__pfet_01v8 w=5.35 l=0.15 ad=1.5515 as=1.5515 pd=11.28 ps=11.28

* Sharpen the edges
* 4.5 um, fanout 3 into the output stage
xn5 stage5 stage4 vss vss sky130_fd_pr__nfet_01v8 w=4.5 l=0.15 ad=1.305 as=1.305 pd=9.58 ps=9.58
* 15.5 um sets the 0 dBm duty cycle at ss_cold to 51.31 %, against 52.74 % with 14.4 um here and 5.25 um
* light pfets (extracted)
xp5 stage5 stage4 vdd vdd sky130_fd_pr__pfet_01v8 w=15.5 l=0.15 ad=4.495 as=4.495 pd=31.58 ps=31.58

* Drive the quad gates
* 12 um: 59.0 ps rise and 50.6 ps fall at ss_cold with the 0 dBm LO, 10 to 90 % (lo_drive, extracted). A
* 14/50 um stage gained only 1.6 ps for 0.2 mW.
* The first 15/51 um stage was trimmed to pay for the larger stage 1.
xn6 out stage5 vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=2 ad=1.74 as=3.48 pd=0.58 ps=13.16
* 43 um centres the duty cycle: at 40 um the p line read 48.16 % at ss_cold 6 dB above 0 dBm (schematic)
xp6 out stage5 vdd vdd sky130_fd_pr__pfet_01v8 w=43 l=0.15 nf=2 ad=6.235 as=12.47 pd=0.58 ps=44.16

.ends lo_buffer_chain

.subckt lo_buffer in_p in_n out_p out_n en vdd vss

* Invert the enable
* 2 um and 4 um: en_b falls to 10 % of the supply 2.7 ns after enable rises, with both 500 um headers on
* it (schematic, every corner)
xinvn en_b en vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xinvp en_b en vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

xchain_p in_p out_p en en_b vdd vss lo_buffer_chain
xchain_n in_n out_n en en_b vdd vss lo_buffer_chain
.ends lo_buffer
