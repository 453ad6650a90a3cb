* LO buffer

.subckt lo_buffer_chain in out en en_b vdd vss

* Couple the LO in
* 101 fF: six times the gate node, so 86 % of the LO swing reaches stage 1
xcc in gate sky130_fd_pr__cap_mim_m3_1 w=7.1 l=7.1

* Bias stage 1 at its trip point
* 10 kohm: settles within 2 ns and feeds back about 5 % of stage 1 at 2.43 GHz
xrf gate stage1 vss sky130_fd_pr__res_high_po w=1.41 l=43

* Hold the gate at vss when disabled
* 8 um: about 100 ohm, a sixth of the coupling capacitor's 650 ohm, so the 0 dBm LO moves the gate by
* 0.08 V and stage 1 by 22 mV at most (schematic, ss_cold)
xclamp gate en_b vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=0.58 ps=9.16

* Amplify the LO
* Four inverters are used because three lose their swing at ss_cold (85 ps edges,
* 61 % duty cycle). The even count also keeps out_p in phase with in_p.
* 4 um: at 3 um the duty cycle falls to 45 % at ss_cold with the LO 1 dB low
xn1 stage1 gate return1 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 2.5 times the nfet: trip point near mid-supply at tt
xp1 stage1 gate supply1 vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58

* Cut stage 1 from both rails when disabled
* Stage 1 is cut off rather than its bias resistor. A switch in the resistor moved the bias point or
* stopped the buffer at ss_cold, and with the gate at vss it left out low, where xp4 leaks 2.1 uA a chain
* at ff_hot. Here the resistor pulls stage 1 down to the clamped gate, so out rests high. The runs are
* in doc/failures/lo_buffer_off_state.md.
* 200 um at L = 0.18: 24 ohm at ss_cold, 18 nA of leakage at ff_hot (schematic). At 100 um the enabled
* rise at the quad gates was 3.1 ps slower than without the header, at ss_cold with the LO 1 dB low.
xhead supply1 en_b vdd vdd sky130_fd_pr__pfet_01v8 w=200 l=0.18 nf=20 ad=29 as=31.9 pd=5.8 ps=26.38
* 36 um: 21 ohm, close to the header, so stage 1's trip point stays put
xfoot return1 en vss vss sky130_fd_pr__nfet_01v8 w=36 l=0.15 nf=4 ad=5.22 as=7.83 pd=1.16 ps=19.74

* Load stage 1 lightly
* 2 um: a light load lets stage 1 swing wide at ss_cold
xn2 stage2 stage1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp2 stage2 stage1 vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58

* Sharpen the edges
* 5.5 um, fanout 3 into the output stage
xn3 stage3 stage2 vss vss sky130_fd_pr__nfet_01v8 w=5.5 l=0.15 ad=1.595 as=1.595 pd=11.58 ps=11.58
* 3.2 times the nfet: centers the duty cycle within 0.5 % at every corner
xp3 stage3 stage2 vdd vdd sky130_fd_pr__pfet_01v8 w=17.6 l=0.15 ad=5.104 as=5.104 pd=35.78 ps=35.78

* Drive the quad gates
* 15 um: 50 ps rise and 43 ps fall at ss_cold into two quad gates and 50 fF
xn4 out stage3 vss vss sky130_fd_pr__nfet_01v8 w=15 l=0.15 ad=4.35 as=4.35 pd=30.58 ps=30.58
* 3.4 times the nfet: rise within 4 ps of fall at tt
xp4 out stage3 vdd vdd sky130_fd_pr__pfet_01v8 w=51 l=0.15 ad=14.79 as=14.79 pd=102.58 ps=102.58

* Wire estimates
cw1 gate vss 2f
cw2 stage1 vss 2f
cw3 stage2 vss 2f
cw4 stage3 vss 5f

.ends lo_buffer_chain

.subckt lo_buffer in_p in_n out_p out_n en vdd vss

* Invert the enable
* 2 um and 4 um: en_b falls to 10 % of the supply 1.1 ns after enable rises, with both headers on it
* (schematic, every corner)
xinvn en_b en vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xinvp en_b en vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

xchain_p in_p out_p en en_b vdd vss lo_buffer_chain
xchain_n in_n out_n en en_b vdd vss lo_buffer_chain
.ends lo_buffer
