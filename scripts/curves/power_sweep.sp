Conversion gain at one available power, taps held
.include circuits/top.spice

.param f_lo=2.43e9 f_rf=2.44e9 f_if=10e6 a_lo=0.447
.param high_range=1 p_avail_dbm=-40

* EMF amplitude a side for the available power of the 100 ohm differential port: P = a^2/(200 ohm)
.param a_rf={sqrt(200*pow(10, (p_avail_dbm - 30)/10))}
.param preroll_ns=500
.csparam t_window={preroll_ns*1n} t_stop={preroll_ns*1n + 100n} f_if={f_if} f_rf={f_rf} a_rf={a_rf}
.csparam p_avail_dbm={p_avail_dbm} high_range={high_range}

vsupply vdd 0 {vdd}

* enable held high
ren vdd enable 100

* RF port, 50 ohm a side, grounded at DC
vrf_p rf_src_p 0 dc 0 sin(0 {a_rf} {f_rf})
vrf_n rf_src_n 0 dc 0 sin(0 {-a_rf} {f_rf})
rrf_p rf_src_p rf_p 50
rrf_n rf_src_n rf_n 50

* LO, 0 dBm differential, 50 ohm a side
vlo_p lo_src_p 0 dc 0 sin(0 {a_lo} {f_lo})
vlo_n lo_src_n 0 dc 0 sin(0 {-a_lo} {f_lo})
rlo_p lo_src_p lo_p 50
rlo_n lo_src_n lo_n 50

* range control outputs held, 100 ohm drive
vtap_h tap_drive_h 0 {high_range ? vdd : 0}
vtap_l tap_drive_l 0 {high_range ? 0 : vdd}
rtap_h tap_drive_h tap_high 100
rtap_l tap_drive_l tap_low 100

xdut rf_p rf_n lo_p lo_n tap_high tap_low if_p if_n enable vdd 0 mixer_top
cadc_p if_p 0 1p
cadc_n if_n 0 1p

.control
set num_threads=1
set measure = 1
save v(rf_p) v(rf_n) v(if_p) v(if_n)
tran 5p $&t_stop 0 5p

* gain by the DFT: IF at 10 MHz over the port voltage at 2.44 GHz
linearize v(rf_p) v(rf_n) v(if_p) v(if_n)
let grid = time[1] - time[0]
let first = floor(t_window/grid + 0.5)
let span = floor(100n/grid + 0.5)
let dft_time = time[first, first + span]
let dft_in = (v(if_p) - v(if_n))[first, first + span]
let dft_freq = f_if
.include benches/lib/measure.inc
let if_amp = dft_amp
let dft_in = (v(rf_p) - v(rf_n))[first, first + span]
let dft_freq = f_rf
.include benches/lib/measure.inc
let rf_amp = dft_amp
let gain = 20*log10(if_amp/rf_amp)
let emf_mv = 1000*a_rf
let if_mv = 1000*if_amp
echo "p_avail_dbm = $&p_avail_dbm"
echo "high_range = $&high_range"
echo "emf_mv = $&emf_mv"
echo "if_amp_mv = $&if_mv"
echo "gain_db = $&gain"
.endc
.end
