Supply rejection, LO running, RF port terminated
.include circuits/top.spice

.param f_lo=2.43e9 f_ripple=10e6 a_lo=0.447 a_ripple=20m ripple_on=1
* The run starts from the state that the LO sets up. A 20 ns run with the LO alone finds the ladder's level,
* which then sets the coupling capacitors through .ic. The ripple's share is read over two ripple periods
* from preroll_ns with the 1, 2, 1 weighting, which also rejects the IF's offset and its remaining slow
* settling, so no second run without ripple is needed. From 100 ns it agreed within 0.09 dB with the old
* 0.7 us form on each of the 10 mismatch samples at tt, and from 30 ns only within 0.23 dB
* (doc/signoff_cost.md). The maximum step is 10 ps, which moved the rejection by 0.11 dB at most against
* 5 ps at tt and ss_cold, inside the 0.2 dB allowed for it; 20 ps moved it by 2 dB.
.param preroll_ns=100 tmax_ps=10 n0_p_start={vdd - 0.25} n0_n_start={vdd - 0.25}
.csparam f_lo={f_lo} f_ripple={f_ripple} a_ripple={a_ripple} tmax={tmax_ps*1p}
.csparam t_pre=20n t_window={preroll_ns*1n} t_stop={preroll_ns*1n+200n}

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

* ladder level with the LO running
.ic v(xdut.xif.xpath.n0_p)={n0_p_start} v(xdut.xif.xpath.n0_n)={n0_n_start}

.control
set num_threads=1
save v(if_p) v(if_n) v(xdut.xif.xpath.n0_p) v(xdut.xif.xpath.n0_n)

* find the ladder level with the LO alone
alterparam ripple_on=0
reset
tran 5p $&t_pre 0 $&tmax
let t_from = t_pre - 12/f_lo
meas tran n0_p_level avg v(xdut.xif.xpath.n0_p) from=$&t_from to=$&t_pre
meas tran n0_n_level avg v(xdut.xif.xpath.n0_n) from=$&t_from to=$&t_pre
alterparam n0_p_start=$&n0_p_level
alterparam n0_n_start=$&n0_n_level

* run with ripple
alterparam ripple_on=1
reset
tran 5p $&t_stop 0 $&tmax
linearize v(if_p) v(if_n)
let grid = time[1] - time[0]
let first = floor(t_window/grid + 0.5)
let span = floor(200n/grid + 0.5)

* ripple's share of the IF
let dft_time = time[first, first + span]
let dft_in = (v(if_p) - v(if_n))[first, first + span]
let dft_freq = f_ripple
set measure = 6
.include benches/lib/measure.inc
let rejection = 20*log10(a_ripple/dft_amp)
let residue = 1e6*dft_amp
echo "if_ripple_uv = $&residue"
echo "psrr_db = $&rejection"
.endc
.end
