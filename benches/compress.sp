Low-range compression with a strong tone
.include circuits/top.spice

.param f_lo=2.43e9 f_rf=2.44e9 f_if=10e6 a_lo=0.447
* -40 dBm and -15 dBm available: 4.47 mV and 79.5 mV EMF amplitude a side
.param a_weak=4.47m a_strong=79.5m strong=0
.param a_rf={strong ? a_strong : a_weak}
* Both tones start from the state that the LO sets up. A 20 ns run with the LO alone finds the ladder's
* level, which then sets the coupling capacitors through .ic. The IF is read over two IF periods from
* preroll_ns with the 1, 2, 1 weighting, which held the compression within 0.001 dB for starts from 30 to
* 100 ns (doc/signoff_cost.md). The maximum step is 8 ps, which moved each gain by less than 0.012 dB against
* 5 ps at tt and ss_cold; 10 ps moved the strong tone's gain by 0.022 dB at ss_cold.
.param preroll_ns=30 tmax_ps=8 rf_on=1 n0_p_start={vdd - 0.25} n0_n_start={vdd - 0.25}
.csparam f_lo={f_lo} f_if={f_if} f_rf={f_rf} tmax={tmax_ps*1p}
.csparam t_pre=20n t_window={preroll_ns*1n} t_stop={preroll_ns*1n+200n}

vsupply vdd 0 {vdd}

* enable held high
ren vdd enable 100

* RF port, 50 ohm a side, grounded at DC
vrf_p rf_src_p 0 dc 0 sin(0 {a_rf*rf_on} {f_rf})
vrf_n rf_src_n 0 dc 0 sin(0 {-a_rf*rf_on} {f_rf})
rrf_p rf_src_p rf_p 50
rrf_n rf_src_n rf_n 50

* LO, 0 dBm differential, 50 ohm a side
vlo_p lo_src_p 0 dc 0 sin(0 {a_lo} {f_lo})
vlo_n lo_src_n 0 dc 0 sin(0 {-a_lo} {f_lo})
rlo_p lo_src_p lo_p 50
rlo_n lo_src_n lo_n 50

* range control outputs held in the low range
rtap_h tap_high 0 100
rtap_l vdd tap_low 100

xdut rf_p rf_n lo_p lo_n tap_high tap_low if_p if_n enable vdd 0 mixer_top
cadc_p if_p 0 1p
cadc_n if_n 0 1p

* ladder level with the LO running
.ic v(xdut.xif.xpath.n0_p)={n0_p_start} v(xdut.xif.xpath.n0_n)={n0_n_start}

.control
set num_threads=1
save v(rf_p) v(rf_n) v(if_p) v(if_n) v(xdut.xif.xpath.n0_p) v(xdut.xif.xpath.n0_n)

* find the ladder level with the LO alone
alterparam rf_on=0
reset
tran 5p $&t_pre 0 $&tmax
let t_from = t_pre - 12/f_lo
meas tran n0_p_level avg v(xdut.xif.xpath.n0_p) from=$&t_from to=$&t_pre
meas tran n0_n_level avg v(xdut.xif.xpath.n0_n) from=$&t_from to=$&t_pre
alterparam n0_p_start=$&n0_p_level
alterparam n0_n_start=$&n0_n_level
alterparam rf_on=1

* weak tone, then strong tone on the same circuit
foreach level 0 1
  alterparam strong=$level
  reset
  tran 5p $&t_stop 0 $&tmax
  linearize v(rf_p) v(rf_n) v(if_p) v(if_n)
  let grid = time[1] - time[0]
  let first = floor(t_window/grid + 0.5)
  let span = floor(200n/grid + 0.5)
  let dft_time = time[first, first + span]
  let dft_in = (v(if_p) - v(if_n))[first, first + span]
  let dft_freq = f_if
  set measure = 6
  .include benches/lib/measure.inc
  let if_amp = dft_amp
  let dft_in = (v(rf_p) - v(rf_n))[first, first + span]
  let dft_freq = f_rf
  set measure = 1
  .include benches/lib/measure.inc
  let gain = 20*log10(if_amp/dft_amp)
  set gain_$level = $&gain
end

echo "gain_low_weak_db = $gain_0"
echo "gain_low_strong_db = $gain_1"
let compression = $gain_0 - $gain_1
echo "compression_low_db = $&compression"
.endc
.end
