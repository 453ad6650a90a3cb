Range step from the frozen quad, both tap states
.include circuits/top.spice

* The range step is a ratio of ladder taps, so it is read at 10 MHz from the port to the IF with the
* quad frozen in each LO phase and the tap states set by the bench. One instance is stepped through the
* four states, so every state keeps the same mismatch sample.
.param high=1 phase_a=1

vsupply vdd 0 {vdd}

* enable held high
ren vdd enable 100

* RF port driven at the IF through 50 ohm a side
* The ratio does not depend on the drive, and driving the port keeps the match ahead of the IF path, so
* each mismatch sample draws the same devices in the same order as the chain transient.
vrf_p rf_src_p 0 dc 0 ac 0.5
vrf_n rf_src_n 0 dc 0 ac 0.5 180
rrf_p rf_src_p rf_p 50
rrf_n rf_src_n rf_n 50

* quad gates held through the LO buffer's output resistance
vlo_p lo_drive_p 0 {vdd*phase_a}
vlo_n lo_drive_n 0 {vdd*(1 - phase_a)}
rlo_p lo_drive_p lo_gate_p 55
rlo_n lo_drive_n lo_gate_n 55

* taps held through the range control's output resistance
vtap_h tap_drive_h 0 {vdd*high}
vtap_l tap_drive_l 0 {vdd*(1 - high)}
rtap_h tap_drive_h tap_high 100
rtap_l tap_drive_l tap_low 100

xdut rf_p rf_n lo_gate_p lo_gate_n tap_high tap_low if_p if_n enable vdd 0 mixer_if
cadc_p if_p 0 1p
cadc_n if_n 0 1p

.control
set num_threads=1

* read each tap state in both LO phases
foreach range 1 0
  foreach phase 1 0
    alterparam high=$range
    alterparam phase_a=$phase
    reset
    ac lin 1 10e6 10e6
    let response_$range$phase = v(if_p) - v(if_n)
    set ac_plot_$range$phase = $curplot
  end
end

* the switching quad passes the difference of its two phases
let high = ({$ac_plot_11}.response_11 - {$ac_plot_10}.response_10)/2
let low = ({$ac_plot_01}.response_01 - {$ac_plot_00}.response_00)/2
let gain_high = db(high)
let gain_low = db(low)
let step_db = gain_high - gain_low
echo "frozen_gain_high_db = $&gain_high"
echo "frozen_gain_low_db = $&gain_low"
echo "range_step_db = $&step_db"
.endc
.end
