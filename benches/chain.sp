Whole chain conversion, high and low range
.include circuits/top.spice

* tones and timing
.param f_lo=2.43e9 f_rf=2.44e9 f_if=10e6
.param a_lo=0.447 a_rf=4.47m
* The windows follow the range control's two 32-cycle counts, so this run keeps its length. The maximum step
* is 7 ps, which moved each gain by 0.01 dB at most against 5 ps at tt and ss_cold. It saved only 2 to 4 %
* of this run's time, against about 25 % on the step bench.
.param preroll_ns=720 settle_ns=720 tmax_ps=7
.param t_high={preroll_ns*1n} t_change={t_high+100n} t_low={t_change+settle_ns*1n} t_stop={t_low+100n}
.csparam t_high={t_high} t_low={t_low} t_stop={t_stop} f_if={f_if} f_rf={f_rf} supply_v={vdd} tmax={tmax_ps*1p}

* supply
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

* control pins: 50 MHz clock, reset released at 25 ns, range request moved to low at t_change
* Each window opens after settling falls: two synchroniser cycles and 32 settling cycles take 700 ns at 50 MHz.
vclk clk 0 pulse(0 {vdd} 1n 100p 100p 9.9n 20n)
vrst rst_n 0 pwl(0 0 25n 0 25.1n {vdd})
vsel_h sel_high 0 pwl(0 {vdd} {t_change} {vdd} {t_change+100p} 0)
vsel_l sel_low 0 pwl(0 0 {t_change} 0 {t_change+100p} {vdd})

* range control, co-simulated in Icarus
ain [clk rst_n sel_high sel_low enable] [clk_d rst_n_d sel_high_d sel_low_d enable_d] to_logic
.model to_logic adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
actl [clk_d rst_n_d sel_high_d sel_low_d enable_d] [tap_high_d tap_low_d settling_d] null range_logic
.model range_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/range_ctrl.vvp"] delay=10p
aout [tap_high_d tap_low_d settling_d] [tap_high tap_low settling] to_analog
.model to_analog dac_bridge out_low=0 out_high={vdd} t_rise=100p t_fall=100p

* mixer and ADC load
xdut rf_p rf_n lo_p lo_n tap_high tap_low if_p if_n enable vdd 0 mixer_top
cadc_p if_p 0 1p
cadc_n if_n 0 1p

* integrate by Gear's method
* With the default trapezoidal rule the run at ss, 1.62 V, 85 C with high R and C stopped at 1.511 us on a
* time step too small at a clock edge. Gear's method finished it, and its high-range gain agreed within 0.01 dB.
.options method=gear

.control
set num_threads=1
set measure = 1
save v(rf_p) v(rf_n) v(if_p) v(if_n) i(vsupply) v(vdd)
save v(xdut.xif.g_p) v(xdut.xif.vb_rf) v(xdut.xif.xpath.n0_p) v(xdut.xif.xpath.n0_n)
save v(xdut.xif.xpath.xcore.cs_p) v(xdut.xif.xpath.xcore.cs_n) v(xdut.xif.xpath.xcore.out_p) v(xdut.xif.xpath.xcore.out_n)
save v(xdut.xif.xpath.xfollow_p.inp) v(xdut.xif.xpath.xfollow_n.inp) v(settling) v(tap_high) v(tap_low)

tran 5p $&t_stop 0 $&tmax

* gate bias from the operating point
let gate_offset = 1000*(v(xdut.xif.g_p)[0] - v(xdut.xif.vb_rf)[0])
echo "gate_offset_mv = $&gate_offset"

* IF frequency from rising crossings two periods apart, settled in the low range
* The crossings are taken at the mean over two periods, because a mismatch sample's offset can exceed the
* low range's IF amplitude.
let if_diff = v(if_p) - v(if_n)
let t_from = t_low - 200n
meas tran if_mean avg if_diff from=$&t_from to=$&t_low
meas tran t_first when if_diff=$&if_mean rise=1 from=$&t_from
let t_next = t_first + 50n
meas tran t_second when if_diff=$&if_mean rise=1 from=$&t_next
let t_next = t_second + 50n
meas tran t_third when if_diff=$&if_mean rise=1 from=$&t_next
let if_freq = 2/(t_third - t_first)/1e6
echo "if_freq_mhz = $&if_freq"

* power over the high window
let t_end_high = t_high + 100n
meas tran supply_current avg i(vsupply) from=$&t_high to=$&t_end_high
let power = -1000*supply_current*supply_v
echo "power_mw = $&power"

* headroom and bias points in each window
let t_end_low = t_low + 100n
meas tran n0_high avg v(xdut.xif.xpath.n0_p) from=$&t_high to=$&t_end_high
meas tran n0_low avg v(xdut.xif.xpath.n0_p) from=$&t_low to=$&t_end_low
meas tran out_high avg v(xdut.xif.xpath.xcore.out_p) from=$&t_high to=$&t_end_high
meas tran out_low avg v(xdut.xif.xpath.xcore.out_p) from=$&t_low to=$&t_end_low
meas tran cs_high avg v(xdut.xif.xpath.xcore.cs_p) from=$&t_high to=$&t_end_high
meas tran cs_low avg v(xdut.xif.xpath.xcore.cs_p) from=$&t_low to=$&t_end_low
meas tran cs_min_high min v(xdut.xif.xpath.xcore.cs_p) from=$&t_high to=$&t_end_high
meas tran cs_min_low min v(xdut.xif.xpath.xcore.cs_p) from=$&t_low to=$&t_end_low
let drop_high = supply_v - n0_high
let drop_low = supply_v - n0_low
let vds_high = out_high - cs_high
let vds_low = out_low - cs_low
echo "n0_drop_high_v = $&drop_high"
echo "n0_drop_low_v = $&drop_low"
echo "quad_vds_high_v = $&vds_high"
echo "quad_vds_low_v = $&vds_low"
echo "cs_min_high_v = $&cs_min_high"
echo "cs_min_low_v = $&cs_min_low"

* follower input common-mode drift across each window
let follower_cm = (v(xdut.xif.xpath.xfollow_p.inp) + v(xdut.xif.xpath.xfollow_n.inp))/2
let t_head_high = t_high + 10n
let t_tail_high = t_end_high - 10n
let t_head_low = t_low + 10n
let t_tail_low = t_end_low - 10n
meas tran cm_head_high avg follower_cm from=$&t_high to=$&t_head_high
meas tran cm_tail_high avg follower_cm from=$&t_tail_high to=$&t_end_high
meas tran cm_head_low avg follower_cm from=$&t_low to=$&t_head_low
meas tran cm_tail_low avg follower_cm from=$&t_tail_low to=$&t_end_low
let drift_high = 1000*abs(cm_tail_high - cm_head_high)
let drift_low = 1000*abs(cm_tail_low - cm_head_low)
echo "cm_drift_high_mv = $&drift_high"
echo "cm_drift_low_mv = $&drift_low"

* range state in each window
meas tran tap_low_in_high avg v(tap_low) from=$&t_high to=$&t_end_high
meas tran tap_high_in_low avg v(tap_high) from=$&t_low to=$&t_end_low
echo "tap_low_in_high_v = $&tap_low_in_high"
echo "tap_high_in_low_v = $&tap_high_in_low"

* untrimmed differential IF offset, mean over one IF period of the high window
meas tran if_offset avg if_diff from=$&t_high to=$&t_end_high
let offset_mv = 1000*if_offset
echo "if_offset_mv = $&offset_mv"

* check settling in each window
* The README tells you to ignore the IF while settling is high, so no gain is printed from a window that it
* overlaps, and the rows then fail for want of a figure.
meas tran settling_in_high max v(settling) from=$&t_high to=$&t_end_high
meas tran settling_in_low max v(settling) from=$&t_low to=$&t_end_low
echo "settling_in_high_v = $&settling_in_high"
echo "settling_in_low_v = $&settling_in_low"
let settled = (settling_in_high lt 0.1*supply_v) & (settling_in_low lt 0.1*supply_v)
set window_settled = $&settled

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
let step_db = gain_high - gain_low
if $window_settled
  echo "gain_high_db = $&gain_high"
  echo "gain_low_db = $&gain_low"
  echo "range_step_db = $&step_db"
else
  echo "chain: settling is high inside a measurement window, so no gain is printed"
end
.endc
.end
