Input match from 1.5 to 3.5 GHz, quad frozen
.include circuits/top.spice

vsupply vdd 0 {vdd}

* enable held high
ren vdd enable 100

* port source, 1 V differential EMF behind 50 ohm a side
vrf_p rf_src_p 0 dc 0 ac 0.5
vrf_n rf_src_n 0 dc 0 ac 0.5 180
rrf_p rf_src_p rf_p 50
rrf_n rf_src_n rf_n 50

* quad gates held through the LO buffer's output resistance, high range
rlo_p vdd lo_gate_p 55
rlo_n lo_gate_n 0 55
rtap_h vdd tap_high 100
rtap_l tap_low 0 100

xdut rf_p rf_n lo_gate_p lo_gate_n tap_high tap_low if_p if_n enable vdd 0 mixer_if
cadc_p if_p 0 1p
cadc_n if_n 0 1p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* 5 MHz steps, so 2.44 GHz is a point of the sweep
ac lin 401 1.5e9 3.5e9

* reflection from the port voltage: 2 V/E - 1
let s11_db = db(2*(v(rf_p) - v(rf_n)) - 1)
wrdata s11_sweep.txt s11_db

* value at the carrier and the -10 dB band
unlet at_carrier band_low band_high
meas ac at_carrier find s11_db at=2.44e9
meas ac band_low when s11_db=-10 fall=1
meas ac band_high when s11_db=-10 rise=last
let low_ghz = band_low/1e9
let high_ghz = band_high/1e9
echo "s11_2g44_db = $&at_carrier"
echo "band_low_ghz = $&low_ghz"
echo "band_high_ghz = $&high_ghz"
.endc
.end
