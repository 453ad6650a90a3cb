Chain transient with the taps held by the bench, both ranges
.include circuits/top.spice

* tones and timing
* Each window opens five coupling time constants after the LO starts or the taps change.
.param f_lo=2.43e9 f_rf=2.44e9 f_if=10e6
.param a_lo=0.447 a_rf=4.47m
.param t_high=500n t_change=600n t_low=1120n t_stop=1220n
.csparam t_high={t_high} t_low={t_low} t_stop={t_stop} f_if={f_if} f_rf={f_rf}

vsupply vdd 0 {vdd}

* enable held high
ren vdd enable 100

* RF port, -40 dBm available, 50 ohm a side, grounded at DC
vrf_p rf_src_p 0 dc 0 sin(0 {a_rf} {f_rf})
vrf_n rf_src_n 0 dc 0 sin(0 {-a_rf} {f_rf})
rrf_p rf_src_p rf_p 50
rrf_n rf_src_n rf_n 50

* LO, 0 dBm differential, 50 ohm a side
vlo_p lo_src_p 0 dc 0 sin(0 {a_lo} {f_lo})
vlo_n lo_src_n 0 dc 0 sin(0 {-a_lo} {f_lo})
rlo_p lo_src_p lo_p 50
rlo_n lo_src_n lo_n 50

* taps: the low tap turns on one 50 MHz cycle before the high tap turns off, as range_ctrl does
vtap_h tap_high 0 pwl(0 {vdd} 620n {vdd} 620.1n 0)
vtap_l tap_low 0 pwl(0 0 600n 0 600.1n {vdd})

* mixer and ADC load
xdut rf_p rf_n lo_p lo_n tap_high tap_low if_p if_n enable vdd 0 mixer_top
cadc_p if_p 0 1p
cadc_n if_n 0 1p

* integrate by Gear's method, as the chain bench does
.options method=gear

.control
set num_threads=1
set measure = 1
save v(rf_p) v(rf_n) v(if_p) v(if_n)
tran 5p $&t_stop 0 5p

* conversion gain in each window: IF at 10 MHz over the port voltage at 2.44 GHz
linearize v(rf_p) v(rf_n) v(if_p) v(if_n)
let grid = time[1] - time[0]
let first_high = floor(t_high/grid + 0.5)
let first_low = floor(t_low/grid + 0.5)
let span = floor(100n/grid + 0.5)

let dft_time = time[first_high, first_high + span]
let dft_in = (v(if_p) - v(if_n))[first_high, first_high + span]
let dft_freq = f_if
.include benches/lib/measure.inc
let if_high = dft_amp
let dft_in = (v(rf_p) - v(rf_n))[first_high, first_high + span]
let dft_freq = f_rf
.include benches/lib/measure.inc
let rf_high = dft_amp

let dft_time = time[first_low, first_low + span]
let dft_in = (v(if_p) - v(if_n))[first_low, first_low + span]
let dft_freq = f_if
.include benches/lib/measure.inc
let if_low = dft_amp
let dft_in = (v(rf_p) - v(rf_n))[first_low, first_low + span]
let dft_freq = f_rf
.include benches/lib/measure.inc
let rf_low = dft_amp

let gain_high = 20*log10(if_high/rf_high)
let gain_low = 20*log10(if_low/rf_low)
echo "chain_gain_high_db = $&gain_high"
let step_db = gain_high - gain_low
echo "chain_gain_low_db = $&gain_low"
echo "range_step_db = $&step_db"
.endc
.end
