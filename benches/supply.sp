Supply rejection, LO running, RF port terminated
.include circuits/top.spice

.param f_lo=2.43e9 f_ripple=10e6 a_lo=0.447 a_ripple=20m ripple_on=1
.param preroll_ns=250
.csparam f_ripple={f_ripple} a_ripple={a_ripple} t_window={preroll_ns*1n} t_stop={preroll_ns*1n+100n}

* supply with 20 mV of 10 MHz ripple
vsupply vdd 0 dc {vdd} sin({vdd} {a_ripple*ripple_on} {f_ripple})

* enable held high
ren vdd enable 100

* RF port terminated, 50 ohm a side
rrf_p rf_p 0 50
rrf_n rf_n 0 50

* LO, 0 dBm differential, 50 ohm a side
vlo_p lo_src_p 0 dc 0 sin(0 {a_lo} {f_lo})
vlo_n lo_src_n 0 dc 0 sin(0 {-a_lo} {f_lo})
rlo_p lo_src_p lo_p 50
rlo_n lo_src_n lo_n 50

* range control outputs held in the high range, as after reset
rtap_h vdd tap_high 100
rtap_l tap_low 0 100

xdut rf_p rf_n lo_p lo_n tap_high tap_low if_p if_n enable vdd 0 mixer_top
cadc_p if_p 0 1p
cadc_n if_n 0 1p

.control
set num_threads=1
set measure = 1
save v(if_p) v(if_n)

* run with ripple, keep the last 100 ns
tran 5p $&t_stop 0 5p
linearize v(if_p) v(if_n)
let grid = time[1] - time[0]
let first = floor(t_window/grid + 0.5)
let span = floor(100n/grid + 0.5)
let with_ripple = (v(if_p) - v(if_n))[first, first + span]
set ripple_plot = $curplot

* run again without ripple; the same mismatch sample is kept
alterparam ripple_on=0
reset
tran 5p $&t_stop 0 5p
linearize v(if_p) v(if_n)
let grid = time[1] - time[0]
let first = floor(t_window/grid + 0.5)
let span = floor(100n/grid + 0.5)

* take the ripple's share from the difference
let dft_time = time[first, first + span]
let dft_in = {$ripple_plot}.with_ripple - (v(if_p) - v(if_n))[first, first + span]
let dft_freq = f_ripple
.include benches/lib/measure.inc
let rejection = 20*log10(a_ripple/dft_amp)
let residue = 1e6*dft_amp
echo "if_ripple_uv = $&residue"
echo "psrr_db = $&rejection"
.endc
.end
