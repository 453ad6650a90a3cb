Input match at 2.44 GHz, quad frozen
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
ac lin 1 2.44e9 2.44e9

* reflection from the port voltage: 2 V/E - 1
let reflection = 2*(v(rf_p) - v(rf_n)) - 1
let s11 = db(reflection)
echo "s11_db = $&s11"
.endc
.end
