Whole wake-up from enable low, LO and RF running
.include circuits/top.spice

* The mixer starts in its off state with the LO and the -40 dBm tone applied, and enable rises at 20 ns.
* The IF is awake from the end of the first one-period window after which every window's gain is within
* 0.5 dB of the last one's. This run takes about 4 us of 2.43 GHz switching, so it is make wake-whole and
* not a sign-off bench. It takes the wake bench's maximum step of 10 ps, so that the two agree in method.
.param f_lo=2.43e9 f_rf=2.44e9 f_if=10e6
.param a_lo=0.447 a_rf=4.47m
.param t_enable=20n t_stop=4u tmax_ps=10
.csparam f_lo={f_lo} f_rf={f_rf} f_if={f_if} t_enable={t_enable} t_stop={t_stop} tmax={tmax_ps*1p}

vsupply vdd 0 {vdd}

* enable rises at t_enable
venable enable 0 pwl(0 0 {t_enable} 0 {t_enable+100p} {vdd})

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

* range control outputs holding the high range
rtap_h vdd tap_high 100
rtap_l tap_low 0 100

xdut rf_p rf_n lo_p lo_n tap_high tap_low if_p if_n enable vdd 0 mixer_top
cadc_p if_p 0 1p
cadc_n if_n 0 1p

.options method=gear

.control
set num_threads=1
save v(rf_p) v(rf_n) v(if_p) v(if_n) v(xdut.xif.vb_rf) v(xdut.xif.xpath.vcm) v(xdut.xif.xpath.n0_p)
tran 5p $&t_stop 0 $&tmax
linearize v(rf_p) v(rf_n) v(if_p) v(if_n)
let wake_from = t_enable
.include benches/lib/wake.inc
echo "whole_settled_gain_db = $&wake_gain_db"
echo "whole_reference_us = $&wake_reference_us"
echo "whole_wake_us = $&wake_time_us"
.endc
.end
