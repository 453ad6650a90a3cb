* RF transconductor with bleeders

.subckt transconductor g_p g_n cs_p cs_n vb_bleed vdd vss

* common-source pair, 6 fingers of 10 um: 1.0 mA and gm near 12 mS at tt
* drawn in two rows of a single, a paired and a single finger, so each side has two outer drains
xgm_p cs_p g_p vss vss sky130_fd_pr__nfet_01v8 w=60 l=0.15 nf=6 ad=11.6 as=8.7 pd=22.32 ps=1.74
xgm_n cs_n g_n vss vss sky130_fd_pr__nfet_01v8 w=60 l=0.15 nf=6 ad=11.6 as=8.7 pd=22.32 ps=1.74

* bleeders, 4 fingers of 10 um at L = 0.5 um: 0.65 mA each, so the quad carries 0.35 mA a side
xbl_p cs_p vb_bleed vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=0.5 nf=4 ad=5.8 as=8.7 pd=1.16 ps=21.74
xbl_n cs_n vb_bleed vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=0.5 nf=4 ad=5.8 as=8.7 pd=1.16 ps=21.74

.ends transconductor
