IF response of both ranges, quad frozen
.include circuits/top.spice

.param high_range=1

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

* range control outputs, 100 ohm drive, high or low range
vtap_h tap_drive_h 0 {high_range ? vdd : 0}
vtap_l tap_drive_l 0 {high_range ? 0 : vdd}
rtap_h tap_drive_h tap_high 100
rtap_l tap_drive_l tap_low 100

xdut g_p g_n lo_gate_p lo_gate_n tap_high tap_low if_p if_n vb_rf enable vdd 0 mixer_ifpath
cadc_p if_p 0 1p
cadc_n if_n 0 1p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* sweep each range, low first
foreach high_range 0 1
  alterparam high_range=$high_range
  set range = low
  if $high_range = 1
    set range = high
  end
  reset
  ac dec 100 1e5 1e9

  * refer the response to its 10 MHz gain
  let gain_db = db(v(if_p) - v(if_n))
  unlet reference corner_low corner_high at_5mhz
  meas ac reference find gain_db at=10e6
  let relative_db = gain_db - reference
  wrdata if_response_{$range}.txt relative_db

  * both -3 dB edges and the 5 MHz point
  meas ac corner_low when relative_db=-3 rise=last from=1e5 to=10e6
  meas ac corner_high when relative_db=-3 fall=1 from=10e6
  meas ac at_5mhz find relative_db at=5e6
  let edge_low = corner_low/1e6
  let edge_high = corner_high/1e6
  echo "gain_10mhz_{$range}_db = $&reference"
  echo "edge_low_{$range}_mhz = $&edge_low"
  echo "edge_high_{$range}_mhz = $&edge_high"
  echo "gain_5mhz_{$range}_rel_db = $&at_5mhz"
end
.endc
.end
