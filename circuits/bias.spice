* Bias: beta multiplier, gm reference for vb_rf, replica loop for vb_bleed, follower currents and vcm
.include gm_ref.spice

.subckt bias vdd vss en vb_rf vb_bleed ib_p ib_n vcm
+ params: probe_beta=0 probe_dref=0 probe_bleed=0 probe_vcm=0 probe_gm=0

* replica of one core side
* Keep these sizes equal to the transconductor, bleeder and quad switch in the core. The quad current is the
* difference of two mirrored currents, so a ratio error here is multiplied by about 3 at the quad. The replica
* fingers stay as wide as the core's (10 um), because narrower fingers carry up to 10 % more current per um at ff_hot.
.param replica_ratio=6
.param gm_w=60 gm_l=0.15 bleed_w=40 bleed_l=0.5 quad_w=20 quad_l=0.15

* beta multiplier, diode
* 2 units of 2/2 um: 32 uA at tt
* Long units and 153 mV on the resistor (99 mV at ss_cold) hold the current's mismatch spread to 5 % sigma
* at ss_cold. Minimum-length units with 37 mV there spread it by 23 % and halved it on about one sample in
* 300, and the gm reference then ran away and starved the quad.
xm1a vbeta vbeta vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm1b vbeta vbeta vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* beta multiplier, K = 4
xm2a pbias vbeta deg vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm2b pbias vbeta deg vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm2c pbias vbeta deg vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm2d pbias vbeta deg vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm2e pbias vbeta deg vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm2f pbias vbeta deg vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm2g pbias vbeta deg vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm2h pbias vbeta deg vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 4.8 kohm, 32 uA at tt
xrdeg deg vss vss sky130_fd_pr__res_high_po w=1.41 l=19.6

* pmos mirror
xm3 pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xm4 vbeta pbias_probe vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
* loop-gain probe, diode side to mirror gate
vprobe_beta pbias_probe pbias dc 0 ac {probe_beta}

* decoupling
xcpbias pbias vdd sky130_fd_pr__cap_mim_m3_1 w=16 l=16
* 3.2 pF
xcvbrf vb_rf vss sky130_fd_pr__cap_mim_m3_1 w=40 l=40

* start-up
* The sense device is a unit of the beta multiplier's diode, so the pull-down on pbias is released only once
* the loop carries several times the pull-up current. Do not move the injector between pbias and vbeta,
* because it would tie the two nodes together and can hold the loop near zero current at ss_cold.
xsu1 su enb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsu2 su vbeta vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsu3 pbias su vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* transconductor bias, gm held at 4.5 / (4 R_unit) of the ladder's poly
xgmref vdd vss en pbias vb_rf gm_ref probe={probe_gm}

* threshold-referenced current, 13.4 uA at tt
* The quad current is taken from here, not from the beta multiplier, because it must stay within 0.3 to 0.4 mA
* while the transconductor current moves with gm over the corners.
xm5 dref pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xma dref gref vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmc pflat dref vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp pflat pflat vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmb gref pflat_probe vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
* loop-gain probe, diode side to mirror gate
vprobe_dref pflat_probe pflat dc 0 ac {probe_dref}
* 39.9 kohm, sized by simulation at tt for 0.35 mA in the quad
xrref gref vss vss sky130_fd_pr__res_high_po w=1.41 l=172
* 4 pF makes dref the dominant pole of this loop. With 0.5 pF the loop oscillates near 35 MHz.
xcdref dref vss sky130_fd_pr__cap_mim_m3_1 w=45 l=45

* follower bias outputs, 20 uA each
xib_p ib_p pflat vdd vdd sky130_fd_pr__pfet_01v8 w=8.9 l=0.5 ad=2.581 as=2.581 pd=18.38 ps=18.38
xib_n ib_n pflat vdd vdd sky130_fd_pr__pfet_01v8 w=8.9 l=0.5 ad=2.581 as=2.581 pd=18.38 ps=18.38

* replica of transconductor, bleeder and quad switch
xrgm rs vb_rf vss vss sky130_fd_pr__nfet_01v8 w={gm_w/replica_ratio} l={gm_l} ad={0.29*gm_w/replica_ratio} as={0.29*gm_w/replica_ratio} pd={2*gm_w/replica_ratio+0.58} ps={2*gm_w/replica_ratio+0.58}
xrbleed rs vb_bleed_probe vdd vdd sky130_fd_pr__pfet_01v8 w={bleed_w/replica_ratio} l={bleed_l} ad={0.29*bleed_w/replica_ratio} as={0.29*bleed_w/replica_ratio} pd={2*bleed_w/replica_ratio+0.58} ps={2*bleed_w/replica_ratio+0.58}
* loop-gain probe, decoupled side to replica gate
vprobe_bleed vb_bleed_probe vb_bleed dc 0 ac {probe_bleed}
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
xvtn vt vt va vss sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xvtsink va dref vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=1 ad=0.348 as=0.348 pd=2.98 ps=2.98

* vcm, bottom of the window
* Vgs_n + Vdsat: one unit of the OTA's input pair at its current over 8.3 kohm for the tail
xvbsrc vbot pflat vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xvbn vbot vbot vtail vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xvbtail vtail vss vss sky130_fd_pr__res_high_po w=1.41 l=35

* vcm, midpoint of the window
* 150 kohm each, so the divider takes at most 3 uA from the two replicas
xvavg_t vt vcm_ref vss sky130_fd_pr__res_high_po w=1.41 l=650
xvavg_b vcm_ref vbot vss sky130_fd_pr__res_high_po w=1.41 l=650
xcvcm vcm_ref vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* vcm buffer
* The followers' R_b currents after an n0 step flow into vcm. Behind the 75 kohm divider they
* took about 0.5 us to settle, so a unity-gain OTA drives vcm.
xbuf_in vbuf_d vcm_ref vbuf_t vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbuf_fb vcm vcm_probe vbuf_t vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* loop-gain probe, output to inverting gate
vprobe_vcm vcm_probe vcm dc 0 ac {probe_vcm}
xbuf_ld vbuf_d vbuf_d vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbuf_lo vcm vbuf_d vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* about 40 uA, so vcm sees a few kohm
xbuf_tail vbuf_t dref vss vss sky130_fd_pr__nfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58

* enable inverter, near-minimum devices: enb drives only the off switches and xsu1
xenb_n enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xenb_p enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* off switches
* Minimum devices: the bias current falls below 1 uA within 0.5 us of en falling (schematic, ss_cold), and
* from then on each switch carries only leakage.
xoff_pbias pbias en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xoff_vbeta vbeta enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xoff_vbrf vb_rf enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xoff_dref dref enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xoff_pflat pflat en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xoff_bleed vb_bleed en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* The start-up pull-up xsu1 is turned off at its gate by enb and su is held low here, so that the injector
* cannot pull pbias down against xoff_pbias.
xoff_su su enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* vcm rests at vdd like n0, so the coupling capacitors hold no charge and xbuf_lo has no drain voltage.
xoff_vcm vcm en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

.ends bias
