* R-2R ladders, tap switches and drivers

* one side: every R is one unit and every 2R two units of one geometry
.subckt ladder_side n0 n2 vdd
* unit w = 2.85 um, l = 4.92 um: 707 ohm at tt and 27 C with 0.1 V across it (op run of one unit), of which the model's contact head rcon is 130 ohm
xr0a n0 r0 vdd sky130_fd_pr__res_high_po_2p85 l=4.92
xr0b r0 vdd vdd sky130_fd_pr__res_high_po_2p85 l=4.92
xr01 n0 n1 vdd sky130_fd_pr__res_high_po_2p85 l=4.92
xr1a n1 r1 vdd sky130_fd_pr__res_high_po_2p85 l=4.92
xr1b r1 vdd vdd sky130_fd_pr__res_high_po_2p85 l=4.92
xr12 n1 n2 vdd sky130_fd_pr__res_high_po_2p85 l=4.92
xr2a n2 r2 vdd sky130_fd_pr__res_high_po_2p85 l=4.92
xr2b r2 vdd vdd sky130_fd_pr__res_high_po_2p85 l=4.92
xrta n2 rt vdd sky130_fd_pr__res_high_po_2p85 l=4.92
xrtb rt vdd vdd sky130_fd_pr__res_high_po_2p85 l=4.92

* end dummies, shorted to vdd
xdum0 vdd vdd vdd sky130_fd_pr__res_high_po_2p85 l=4.92
xdum1 vdd vdd vdd sky130_fd_pr__res_high_po_2p85 l=4.92
.ends ladder_side

* tap driver: strong pull-down, weak pull-up, so a tap turns on faster than off
.subckt tap_driver on gate vdd vss
* pull-down turns two 60 um taps on in 0.12 ns at tt
xdn gate on vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* pull-up at L = 1 um turns them off in 11 ns at tt, after the new tap is on
xup gate on vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends tap_driver

.subckt ladder out_p out_n tap_high tap_low n0_p n0_n vdd vss

* resistor bodies sit in an n-well at vdd, so their capacitance follows the supply
xlad_p n0_p n2_p vdd ladder_side
xlad_n n0_n n2_n vdd ladder_side

* tap switches, L = 0.15 um for the lowest threshold, 60 um for about 130 ohm on at ss_cold
* the two switches of a side share one out stripe between them
xtap_hp n0_p gh out_p vdd sky130_fd_pr__pfet_01v8 w=60 l=0.15 nf=6 ad=8.7 as=10.15 pd=1.74 ps=12.03
xtap_lp n2_p gl out_p vdd sky130_fd_pr__pfet_01v8 w=60 l=0.15 nf=6 ad=8.7 as=10.15 pd=1.74 ps=12.03
xtap_hn n0_n gh out_n vdd sky130_fd_pr__pfet_01v8 w=60 l=0.15 nf=6 ad=8.7 as=10.15 pd=1.74 ps=12.03
xtap_ln n2_n gl out_n vdd sky130_fd_pr__pfet_01v8 w=60 l=0.15 nf=6 ad=8.7 as=10.15 pd=1.74 ps=12.03

xdrv_h tap_high gh vdd vss tap_driver
xdrv_l tap_low gl vdd vss tap_driver

.ends ladder
