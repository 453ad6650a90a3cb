* IF follower

.subckt follower n0 out vdd vss vcm ib params: probe=0

* LO and sum filter, 1.0 pF to vdd like the ladder
xcf n0 vdd sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2

* input coupling: C_c 2.0 pF, R_b 50 kohm, 0.1 us at tt
* Put the MIM bottom plate (c1) on n0 to keep its substrate capacitance off the OTA input.
xcc inp n0 sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
* four 12.5 kohm units of one geometry
xrb0 vcm rb0 vss sky130_fd_pr__res_high_po w=1.41 l=53
xrb1 rb0 rb1 vss sky130_fd_pr__res_high_po w=1.41 l=53
xrb2 rb1 rb2 vss sky130_fd_pr__res_high_po w=1.41 l=53
xrb3 rb2 inp vss sky130_fd_pr__res_high_po w=1.41 l=53

* unity-gain feedback through the loop-gain probe
vprobe inn out dc 0 ac {probe}

* bias mirror, 20 uA units
xbias ib ib vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 5 units: 100 uA tail
xtail0 tail ib vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtail1 tail ib vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtail2 tail ib vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtail3 tail ib vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtail4 tail ib vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* input pair and mirror load
* The bias block copies this stage to set vcm, so change both together.
* 4 units of 8 um at L = 1 um a side: the pair's flicker and thermal noise set most of the noise figure,
* and this area and gm lowered it from 16.7 to 12.7 dB at tt against 4 um at L = 0.5 um (noise bench)
xinn0 mirror inn tail vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xinn1 mirror inn tail vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xinn2 mirror inn tail vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xinn3 mirror inn tail vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xinp0 stage1 inp tail vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xinp1 stage1 inp tail vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xinp2 stage1 inp tail vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xinp3 stage1 inp tail vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* L = 0.15 um keeps the mirror node high enough for the input window at ss_cold
xldm mirror mirror vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xldo stage1 mirror vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* output stage, 200 uA
* 16 fingers of 4 um at L = 0.18 um: gm near 2 mS and about twice the stage gain of L = 0.15 um.
* At this count stage1 rests within 20 mV of the mirror node at every corner, which keeps the
* systematic offset under 2 mV. Keep the fingers as wide as the load's to track its threshold.
xdrv0 out stage1 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.18 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdrv1 out stage1 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.18 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdrv2 out stage1 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.18 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdrv3 out stage1 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.18 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdrv4 out stage1 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.18 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdrv5 out stage1 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.18 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdrv6 out stage1 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.18 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdrv7 out stage1 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.18 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdrv8 out stage1 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.18 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdrv9 out stage1 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.18 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdrv10 out stage1 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.18 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdrv11 out stage1 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.18 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdrv12 out stage1 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.18 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdrv13 out stage1 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.18 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdrv14 out stage1 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.18 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdrv15 out stage1 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.18 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 10 units: 200 uA
xsink0 out ib vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsink1 out ib vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsink2 out ib vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsink3 out ib vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsink4 out ib vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsink5 out ib vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsink6 out ib vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsink7 out ib vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsink8 out ib vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsink9 out ib vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Miller compensation, 0.55 pF with 1.2 kohm nulling resistor
* The wider input pair raised the unity-gain frequency, and 0.33 pF left 57 deg of margin at tt.
xrz stage1 comp vss sky130_fd_pr__res_high_po w=1.41 l=4
xcm comp out sky130_fd_pr__cap_mim_m3_1 w=16.6 l=16.6

.ends follower
