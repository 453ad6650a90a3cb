Core range step, quad frozen
.include circuits/follower.spice
.include circuits/bias.spice
.include circuits/top.spice

vsupply vdd 0 {vdd}

* enable held high
ren vdd enable 100

* gate drive from vb_rf through 200 ohm, as R_p feeds the gates at IF
vdrive vb_rf drive_n dc 0 ac 1
xrp_p vb_rf g_p 0 sky130_fd_pr__res_high_po_5p73 l=2.25
xrp_n drive_n g_n 0 sky130_fd_pr__res_high_po_5p73 l=2.25

* quad gates held through the LO buffer's output resistance
rlo_p vdd lo_gate_p 55
rlo_n lo_gate_n 0 55

* tap controls through 100 ohm, high range first
vtap_h tap_high_src 0 dc {vdd}
vtap_l tap_low_src 0 dc 0
rtap_h tap_high_src tap_high 100
rtap_l tap_low_src tap_low 100

* drawn core with the followers and the bias block, wired as in the chain
xpath g_p g_n lo_gate_p lo_gate_n tap_high tap_low if_p if_n vb_rf enable vdd 0 mixer_ifpath
cadc_p if_p 0 1p
cadc_n if_n 0 1p

.control
set num_threads=1
let supply = @vsupply[dc]

* high range
ac dec 10 1e6 100e6
let response = db(v(xpath.n0_p) - v(xpath.n0_n))
meas ac gain_high_db find response at=10e6
set high = $&gain_high_db

* low range, taps swapped
* The meas vector dies with the high-range plot, so its value is kept in a variable.
alter vtap_h dc = 0
alter vtap_l dc = $&supply
ac dec 10 1e6 100e6
let response = db(v(xpath.n0_p) - v(xpath.n0_n))
meas ac gain_low_db find response at=10e6

let step = $high - gain_low_db
echo "range_step_db = $&step"
.endc
.end
