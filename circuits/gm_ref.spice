* Transconductance reference

.subckt gm_ref vdd vss en pbias vb_rf params: probe=0

* reference current, two copies of the beta multiplier's current
* The loop sets gm from the ratio m = 4.5 alone, so this current need not follow R (32 uA at tt).
xsrc vhi pbias vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xref nref pbias vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58

* sink units, 2 um at L = 1 um for ratio accuracy
xnref1 nref nref vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnref2 nref nref vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* split string of four ladder units, vb_rf at its middle: dV = 4 R_unit I_r, 90 mV at tt
* Keep the unit equal to the ladder's, because gm R_ladder is then a ratio of one poly.
xr1 vhi r1 vss sky130_fd_pr__res_high_po_2p85 l=4.92
xr2 r1 vb_rf vss sky130_fd_pr__res_high_po_2p85 l=4.92
xr3 vb_rf r3 vss sky130_fd_pr__res_high_po_2p85 l=4.92
xr4 r3 vlo vss sky130_fd_pr__res_high_po_2p85 l=4.92
xsink1 vlo nref vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsink2 vlo nref vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* replica pair, one 10 um finger of the transconductor each
* I_A - I_B is gm(vb_rf) dV for a square-law device, so the loop holds gm at m I_r / dV = m / (4 R_unit).
xma da vhi vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmb y vlo vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58

* current comparison at y: I_A mirrored in, I_B and m I_r out
* 80 um loads keep the replica drains within about 0.3 V of the core's cs at every corner.
xda da da vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=0.5 ad=23.2 as=23.2 pd=160.58 ps=160.58
xdy y da vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=0.5 ad=23.2 as=23.2 pd=160.58 ps=160.58
* m = 9 units over the 2 units of I_r, 144 uA at tt
xm1 y nref vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm2 y nref vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm3 y nref vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm4 y nref vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm5 y nref vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm6 y nref vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm7 y nref vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm8 y nref vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm9 y nref vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* dominant pole of the loop, 12 pF
* vb_rf carries 3.2 pF and, through R_p, both gates with their 8 pF DC blocks, so the crossover must stay
* well below the diode's pole.
xcy y vdd sky130_fd_pr__cap_mim_m3_1 w=78 l=78

* off switch
* y holds its voltage on xcy after pbias is pulled up, and xpo would go on driving the vb_rf diode, so y is
* pulled to vdd while en is low. A minimum device brings it within 50 mV of vdd in 0.8 us (schematic, ss_cold).
xoff_y y en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* loop-gain probe, driver gate to comparison node
vprobe ydrv y dc 0 ac {probe}

* vb_rf driver into the diode
* The diode is the transconductor's mirror reference at 1/5 of a side, 0.2 mA at tt, so that its low impedance
* keeps the vb_rf pole above the loop's crossover. A PMOS drives it, because a follower from y to vb_rf leaves
* no headroom at 1.62 V and -40 C. Its 60 um keeps the current density of xda, so y rests near da.
xpo vb_rf ydrv vdd vdd sky130_fd_pr__pfet_01v8 w=60 l=0.5 ad=17.4 as=17.4 pd=120.58 ps=120.58
xdio1 vb_rf vb_rf vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xdio2 vb_rf vb_rf vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xdio3 vb_rf vb_rf vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xdio4 vb_rf vb_rf vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xdio5 vb_rf vb_rf vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xdio6 vb_rf vb_rf vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xdio7 vb_rf vb_rf vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xdio8 vb_rf vb_rf vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
.ends gm_ref
