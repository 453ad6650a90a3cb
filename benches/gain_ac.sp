High-range gain from the frozen quad
.include circuits/top.spice

* The gain is read at 10 MHz from the gate node to the IF with the quad frozen in each LO phase. A
* mismatch sample that collapses the bias then shows in one operating point and one AC point a phase.
* The port is driven through the match, and the gain is taken against the gate voltage itself.
* The instances keep the chain's order, so each sample draws the same devices as the chain transient.
.param phase_a=1

vsupply vdd 0 {vdd}

* enable held high
ren vdd enable 100

* RF port driven through 50 ohm a side
vrf_p rf_src_p 0 dc 0 ac 0.5
vrf_n rf_src_n 0 dc 0 ac 0.5 180
rrf_p rf_src_p rf_p 50
rrf_n rf_src_n rf_n 50

* quad gates held through the LO buffer's output resistance
vlo_p lo_drive_p 0 {vdd*phase_a}
vlo_n lo_drive_n 0 {vdd*(1 - phase_a)}
rlo_p lo_drive_p lo_gate_p 55
rlo_n lo_drive_n lo_gate_n 55

* high range held through the range control's output resistance
vtap_h tap_drive_h 0 {vdd}
vtap_l tap_drive_l 0 0
rtap_h tap_drive_h tap_high 100
rtap_l tap_drive_l tap_low 100

xdut rf_p rf_n lo_gate_p lo_gate_n tap_high tap_low if_p if_n enable vdd 0 mixer_if
cadc_p if_p 0 1p
cadc_n if_n 0 1p

.control
set num_threads=1

* gate to IF in each LO phase
foreach phase 1 0
  alterparam phase_a=$phase
  reset
  ac lin 1 10e6 10e6
  let response_$phase = (v(if_p) - v(if_n))/(v(xdut.g_p) - v(xdut.g_n))
  set ac_plot_$phase = $curplot
end

* the switching quad passes the difference of its two phases
let high = ({$ac_plot_1}.response_1 - {$ac_plot_0}.response_0)/2
let gain_high = db(high)
echo "gain_high_db = $&gain_high"
.endc
.end
