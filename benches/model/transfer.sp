Static transfer for the model, gate to n0, quad frozen
.include circuits/top.spice

vsupply vdd 0 {vdd}

* symmetric gate drive about vb_rf through R_p, high range
vdiff diff 0 dc 0
edrive_p drive_p vb_rf diff 0 0.5
edrive_n drive_n vb_rf diff 0 -0.5
xrp_p drive_p g_p 0 sky130_fd_pr__res_high_po w=5 l=1.8
xrp_n drive_n g_n 0 sky130_fd_pr__res_high_po w=5 l=1.8
rlo_p vdd lo_p 55
rlo_n lo_n 0 55
rtap_h vdd tap_h 100
rtap_l tap_l 0 100
xdut g_p g_n lo_p lo_n tap_h tap_l if_p if_n vb_rf vdd 0 mixer_ifpath
cadc_p if_p 0 1p
cadc_n if_n 0 1p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
dc vdiff -0.5 0.5 0.01
let n0_difference = v(xdut.n0_p) - v(xdut.n0_n)
wrdata transfer.dat n0_difference
.endc
.end
