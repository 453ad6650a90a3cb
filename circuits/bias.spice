* Constant-gm bias

.subckt bias vdd vss vb_rf vb_bleed ib_p ib_n vcm

* replica of one core side
* Keep these sizes equal to the transconductor, bleeder and quad switch in the core. The quad current is the
* difference of two mirrored currents, so a ratio error here is multiplied by about 3 at the quad. The replica
* fingers stay as wide as the core's (10 um), because narrower fingers carry up to 10 % more current per um at ff_hot.
.param replica_ratio=6
.param gm_w=60 gm_l=0.15 bleed_w=40 bleed_l=0.5 quad_w=20 quad_l=0.15

* beta multiplier, vb_rf diode
* 2 units of 1.5 um: 32 uA at tt, 1.0 mA in each transconductor
xm1a vb_rf vb_rf vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xm1b vb_rf vb_rf vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58

* beta multiplier, K = 4
xm2a pbias vb_rf deg vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xm2b pbias vb_rf deg vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xm2c pbias vb_rf deg vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xm2d pbias vb_rf deg vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xm2e pbias vb_rf deg vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xm2f pbias vb_rf deg vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xm2g pbias vb_rf deg vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xm2h pbias vb_rf deg vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
* 2.0 kohm, sized by simulation at tt for 1.0 mA in the transconductor
xrdeg deg vss vss sky130_fd_pr__res_high_po w=1.41 l=7.5

* pmos mirror
xm3 pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xm4 vb_rf pbias vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58

* decoupling
xcpbias pbias vdd sky130_fd_pr__cap_mim_m3_1 w=16 l=16
* 3.2 pF
xcvbrf vb_rf vss sky130_fd_pr__cap_mim_m3_1 w=40 l=40

* start-up
* The sense device is a unit of the vb_rf diode, so the pull-down on pbias is released only once the loop carries
* several times the pull-up current. Do not move the injector between pbias and vb_rf, because it would tie the two
* nodes together and can hold the loop near zero current at ss_cold.
xsu1 su vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsu2 su vb_rf vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xsu3 pbias su vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* threshold-referenced current, 13.4 uA at tt
* The quad current is taken from here, not from the beta multiplier, because it must stay within 0.3 to 0.4 mA
* while the transconductor current moves from 0.5 to 2 mA over the corners.
xm5 dref pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xma dref gref vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmc pflat dref vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp pflat pflat vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmb gref pflat vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
* 39.9 kohm, sized by simulation at tt for 0.35 mA in the quad
xrref gref vss vss sky130_fd_pr__res_high_po w=1.41 l=172
* 4 pF makes dref the dominant pole of this loop. With 0.5 pF the loop oscillates near 35 MHz.
xcdref dref vss sky130_fd_pr__cap_mim_m3_1 w=45 l=45

* follower bias outputs, 20 uA each
xib_p ib_p pflat vdd vdd sky130_fd_pr__pfet_01v8 w=8.9 l=0.5 ad=2.581 as=2.581 pd=18.38 ps=18.38
xib_n ib_n pflat vdd vdd sky130_fd_pr__pfet_01v8 w=8.9 l=0.5 ad=2.581 as=2.581 pd=18.38 ps=18.38

* replica of transconductor, bleeder and quad switch
xrgm rs vb_rf vss vss sky130_fd_pr__nfet_01v8 w={gm_w/replica_ratio} l={gm_l} ad={0.29*gm_w/replica_ratio} as={0.29*gm_w/replica_ratio} pd={2*gm_w/replica_ratio+0.58} ps={2*gm_w/replica_ratio+0.58}
xrbleed rs vb_bleed vdd vdd sky130_fd_pr__pfet_01v8 w={bleed_w/replica_ratio} l={bleed_l} ad={0.29*bleed_w/replica_ratio} as={0.29*bleed_w/replica_ratio} pd={2*bleed_w/replica_ratio+0.58} ps={2*bleed_w/replica_ratio+0.58}
xrquad rd vdd rs vss sky130_fd_pr__nfet_01v8 w={quad_w/replica_ratio} l={quad_l} ad={0.29*quad_w/replica_ratio} as={0.29*quad_w/replica_ratio} pd={2*quad_w/replica_ratio+0.58} ps={2*quad_w/replica_ratio+0.58}

* quad target plus cascode current
* 63 uA at tt, sized by simulation: 56 uA in the quad replica, 0.35 mA at the core
xriq rd pflat vdd vdd sky130_fd_pr__pfet_01v8 w=31.3 l=0.5 ad=9.077 as=9.077 pd=63.18 ps=63.18

* cascode into vb_bleed, 6.7 uA
xcas vb_bleed vcas rd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcassink vb_bleed dref vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* vb_bleed is the only high-impedance node of this loop, so its capacitor to vdd also compensates it.
xcbleed vb_bleed vdd sky130_fd_pr__cap_mim_m3_1 w=39 l=39

* cascode gate
* 41 kohm at 6.7 uA holds the quad replica drain about 0.3 V below vdd, like the core's.
xrcas vdd vcas_top vss sky130_fd_pr__res_high_po w=1.41 l=177
xcasdiode vcas vcas vcas_top vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcasbias vcas dref vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* vcm, top of the follower input window
* vdd - Vsg_p + Vt_n: the load diode at the OTA's current density, then an input device near threshold
xvtp va va vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xvtsrc vt pflat vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xvtn vt vt va vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xvtsink va dref vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=1 ad=0.348 as=0.348 pd=2.98 ps=2.98

* vcm, bottom of the window
* Vgs_n + Vdsat: the input device at the OTA's current density over 8.3 kohm for the tail
xvbsrc vbot pflat vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xvbn vbot vbot vtail vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xvbtail vtail vss vss sky130_fd_pr__res_high_po w=1.41 l=35

* vcm, midpoint of the window
* 150 kohm each, so the divider takes at most 3 uA from the two replicas
xvavg_t vt vcm_ref vss sky130_fd_pr__res_high_po w=1.41 l=650
xvavg_b vcm_ref vbot vss sky130_fd_pr__res_high_po w=1.41 l=650
xcvcm vcm_ref vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* vcm buffer
* The followers' R_b currents after an n0 step flow into vcm. Behind the 75 kohm divider they
* took about 0.5 us to settle, so a unity-gain OTA with the followers' own input stage drives vcm.
xbuf_in vbuf_d vcm_ref vbuf_t vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbuf_fb vcm vcm vbuf_t vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbuf_ld vbuf_d vbuf_d vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbuf_lo vcm vbuf_d vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* about 40 uA, so vcm sees a few kohm
xbuf_tail vbuf_t dref vss vss sky130_fd_pr__nfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58

.ends bias
