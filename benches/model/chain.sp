Chain transient from the LO-running state, taps held, one range a run
.include circuits/top.spice

* Each range starts from the state that the LO sets up. A 20 ns run with the LO alone finds the ladder's
* level, which then sets the coupling capacitors through .ic, so only the tone's own start remains. The
* gain is read over two IF periods from 30 ns after the tone starts with the 1, 2, 1 weighting, which
* agreed within 0.01 dB with the 1.22 us run that started from the operating point (doc/signoff_cost.md).
* The maximum step is 7 ps, the largest tried that moved each gain by less than 0.02 dB against 5 ps at
* tt and ss_cold (0.013 dB at ss_cold); 10 ps moved the high-range gain by 0.05 dB at ss_cold.
.param f_lo=2.43e9 f_rf=2.44e9 f_if=10e6
.param a_lo=0.447 a_rf=4.47m
.param high=1 rf_on=0 n0_p_start={vdd - 0.25} n0_n_start={vdd - 0.25}
.param t_pre=20n t_window=30n t_stop={t_window + 200n} tmax_ps=7
.csparam tmax={tmax_ps*1p} f_lo={f_lo} f_rf={f_rf} f_if={f_if} t_pre={t_pre} t_window={t_window} t_stop={t_stop}
.csparam supply_v={vdd}

vsupply vdd 0 {vdd}

* enable held high
ren vdd enable 100

* RF port, -40 dBm available, 50 ohm a side, grounded at DC
vrf_p rf_src_p 0 dc 0 sin(0 {a_rf*rf_on} {f_rf})
vrf_n rf_src_n 0 dc 0 sin(0 {-a_rf*rf_on} {f_rf})
rrf_p rf_src_p rf_p 50
rrf_n rf_src_n rf_n 50

* LO, 0 dBm differential, 50 ohm a side
vlo_p lo_src_p 0 dc 0 sin(0 {a_lo} {f_lo})
vlo_n lo_src_n 0 dc 0 sin(0 {-a_lo} {f_lo})
rlo_p lo_src_p lo_p 50
rlo_n lo_src_n lo_n 50

* taps held by the bench
vtap_h tap_high 0 {vdd*high}
vtap_l tap_low 0 {vdd*(1 - high)}

* mixer and ADC load
xdut rf_p rf_n lo_p lo_n tap_high tap_low if_p if_n enable vdd 0 mixer_top
cadc_p if_p 0 1p
cadc_n if_n 0 1p

* ladder level with the LO running
.ic v(xdut.xif.xpath.n0_p)={n0_p_start} v(xdut.xif.xpath.n0_n)={n0_n_start}

* integrate by Gear's method, as the chain bench does
.options method=gear

.control
set num_threads=1
save v(rf_p) v(rf_n) v(if_p) v(if_n) v(xdut.xif.xpath.n0_p) v(xdut.xif.xpath.n0_n) v(xdut.lo_gate_p) v(xdut.lo_gate_n)

foreach range 1 0
  * find the ladder level with the LO alone
  alterparam high=$range
  alterparam rf_on=0
  reset
  tran 5p $&t_pre 0 $&tmax
  let t_from = t_pre - 12/f_lo
  meas tran n0_p_level avg v(xdut.xif.xpath.n0_p) from=$&t_from to=$&t_pre
  meas tran n0_n_level avg v(xdut.xif.xpath.n0_n) from=$&t_from to=$&t_pre

  * start from it with the tone on
  alterparam n0_p_start=$&n0_p_level
  alterparam n0_n_start=$&n0_n_level
  alterparam rf_on=1
  reset
  tran 5p $&t_stop 0 $&tmax

  * quad gate lines over the last eight LO periods, and the untrimmed IF offset, in the high range
  if $range = 1
    let duty_period = 1/f_lo
    let duty_supply = supply_v
    let duty_to = t_stop
    let duty_from = t_stop - 8*duty_period
    set measure = 7
    foreach line p n
      let duty_wave = v(xdut.lo_gate_{$line})
      .include benches/lib/measure.inc
      let rise_ps = 1e12*duty_rise
      let fall_ps = 1e12*duty_fall
      echo "lo_duty_{$line}_pct = $&duty_pct"
      echo "lo_rise_{$line}_ps = $&rise_ps"
      echo "lo_fall_{$line}_ps = $&fall_ps"
    end
    let t_end = t_window + 200n
    let if_diff = v(if_p) - v(if_n)
    meas tran if_offset avg if_diff from=$&t_window to=$&t_end
    let offset_mv = 1000*if_offset
    echo "if_offset_mv = $&offset_mv"
  end

  * conversion gain: IF at 10 MHz over the port voltage at 2.44 GHz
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
  set gain_$range = $&gain

  * LO leaking out of the RF port into its 100 ohm, high range
  if $range = 1
    let dft_freq = f_lo
    .include benches/lib/measure.inc
    let leak_dbm = 10*log10(dft_amp^2/200/1m)
    echo "lo_leak_dbm = $&leak_dbm"
  end
end

echo "chain_gain_high_db = $gain_1"
echo "chain_gain_low_db = $gain_0"
let step_db = $gain_1 - $gain_0
echo "range_step_db = $&step_db"
.endc
.end
