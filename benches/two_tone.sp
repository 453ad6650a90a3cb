Two-tone intermodulation, high range, whole chain
.include circuits/top.spice

* tones 1 MHz apart at -30 dBm available each; IF products at 10 and 11 MHz, third order at 9 and 12 MHz
.param f_lo=2.43e9 f_one=2.44e9 f_two=2.441e9
.param a_lo=0.447 a_tone=14.1m p_tone_dbm=-30
.param t_window=500n t_stop=1500n
.csparam t_window={t_window} t_stop={t_stop} p_tone_dbm={p_tone_dbm}

vsupply vdd 0 {vdd}

* enable held high
ren vdd enable 100

* RF port, two tones, 50 ohm a side, grounded at DC
vrf_p rf_src_p rf_mid_p dc 0 sin(0 {a_tone} {f_one})
vrf2_p rf_mid_p 0 dc 0 sin(0 {a_tone} {f_two})
vrf_n rf_src_n rf_mid_n dc 0 sin(0 {-a_tone} {f_one})
vrf2_n rf_mid_n 0 dc 0 sin(0 {-a_tone} {f_two})
rrf_p rf_src_p rf_p 50
rrf_n rf_src_n rf_n 50

* LO, 0 dBm differential, 50 ohm a side
vlo_p lo_src_p 0 dc 0 sin(0 {a_lo} {f_lo})
vlo_n lo_src_n 0 dc 0 sin(0 {-a_lo} {f_lo})
rlo_p lo_src_p lo_p 50
rlo_n lo_src_n lo_n 50

* range control outputs held in the high range
rtap_h vdd tap_high 100
rtap_l tap_low 0 100

xdut rf_p rf_n lo_p lo_n tap_high tap_low if_p if_n enable vdd 0 mixer_top
cadc_p if_p 0 1p
cadc_n if_n 0 1p

.options method=gear

.control
set num_threads=1
set measure = 1
save v(rf_p) v(rf_n) v(if_p) v(if_n)
tran 5p $&t_stop 0 5p
linearize v(if_p) v(if_n)
let grid = time[1] - time[0]
let first = floor(t_window/grid + 0.5)
let span = floor(1u/grid + 0.5)
let dft_time = time[first, first + span]
let dft_in = (v(if_p) - v(if_n))[first, first + span]

* wanted products and third-order products over one 1 us window
let dft_freq = 10e6
.include benches/lib/measure.inc
let wanted_one = dft_amp
let dft_freq = 11e6
.include benches/lib/measure.inc
let wanted_two = dft_amp
let dft_freq = 9e6
.include benches/lib/measure.inc
let third_low = dft_amp
let dft_freq = 12e6
.include benches/lib/measure.inc
let third_high = dft_amp

* intercept referred to the available power of one tone
let wanted = (wanted_one + wanted_two)/2
let third = (third_low + third_high)/2
let iip3 = p_tone_dbm + 10*log10(wanted/third)
let suppression = 20*log10(wanted/third)
echo "im3_suppression_db = $&suppression"
echo "iip3_dbm = $&iip3"
.endc
.end
