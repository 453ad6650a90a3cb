IF bandwidth, high range, quad frozen
.include circuits/top.spice

vsupply vdd 0 {vdd}

* enable held high
ren vdd enable 100

* gate drive from vb_rf through 200 ohm, as R_p feeds the gates at IF
vdrive vb_rf drive_n dc 0 ac 1
xrp_p vb_rf g_p 0 sky130_fd_pr__res_high_po_5p73 l=2.25
xrp_n drive_n g_n 0 sky130_fd_pr__res_high_po_5p73 l=2.25

* quad gates held through the LO buffer's output resistance, high range
rlo_p vdd lo_gate_p 55
rlo_n lo_gate_n 0 55
rtap_h vdd tap_high 100
rtap_l tap_low 0 100

xdut g_p g_n lo_gate_p lo_gate_n tap_high tap_low if_p if_n vb_rf enable vdd 0 mixer_ifpath
cadc_p if_p 0 1p
cadc_n if_n 0 1p

.control
set num_threads=1
ac dec 100 1e6 3e9

* -3 dB point referred to the 10 MHz gain
let response = db(v(if_p) - v(if_n))
meas ac reference find response at=10e6
let threshold = reference - 3
meas ac corner when response=$&threshold fall=1 from=10e6
let bandwidth = corner/1e6
echo "gain_10mhz_db = $&reference"
echo "bw_high_mhz = $&bandwidth"
.endc
.end
